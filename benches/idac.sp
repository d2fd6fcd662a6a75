idac bench: code steps through kit inverters into the ring's control node, current and ring phase
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}

* bias as in the pll, vp held at vref
ven_bias en_bias 0 {vdd}
xbias en_bias ngm nflat pflat ncas pcas vref vdd 0 bias
vp vp vref 0

* mid band
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vband4 band4 0 {vdd}

* code as a number, each bit's complement through 1 kohm and 30 ff into a kit inverter
vcode code 0 dc 0 pwl(0 0 1 0)
bc0 code0_s 0 v = {vdd}*(1 - floor(v(code)+1e-3) + 2*floor(v(code)/2+1e-3))
bc1 code1_s 0 v = {vdd}*(1 - floor(v(code)/2+1e-3) + 2*floor(v(code)/4+1e-3))
bc2 code2_s 0 v = {vdd}*(1 - floor(v(code)/4+1e-3) + 2*floor(v(code)/8+1e-3))
bc3 code3_s 0 v = {vdd}*(1 - floor(v(code)/8+1e-3) + 2*floor(v(code)/16+1e-3))
bc4 code4_s 0 v = {vdd}*(1 - floor(v(code)/16+1e-3) + 2*floor(v(code)/32+1e-3))
bc5 code5_s 0 v = {vdd}*(1 - floor(v(code)/32+1e-3) + 2*floor(v(code)/64+1e-3))
bc6 code6_s 0 v = {vdd}*(1 - floor(v(code)/64+1e-3) + 2*floor(v(code)/128+1e-3))
bc7 code7_s 0 v = {vdd}*(1 - floor(v(code)/128+1e-3) + 2*floor(v(code)/256+1e-3))
rc0 code0_s code0_i 1k
rc1 code1_s code1_i 1k
rc2 code2_s code2_i 1k
rc3 code3_s code3_i 1k
rc4 code4_s code4_i 1k
rc5 code5_s code5_i 1k
rc6 code6_s code6_i 1k
rc7 code7_s code7_i 1k
cc0 code0_i 0 30f
cc1 code1_i 0 30f
cc2 code2_i 0 30f
cc3 code3_i 0 30f
cc4 code4_i 0 30f
cc5 code5_i 0 30f
cc6 code6_i 0 30f
cc7 code7_i 0 30f
xdrive0 code0_i 0 0 vdd vdd code0 sky130_fd_sc_hd__inv_1
xdrive1 code1_i 0 0 vdd vdd code1 sky130_fd_sc_hd__inv_1
xdrive2 code2_i 0 0 vdd vdd code2 sky130_fd_sc_hd__inv_1
xdrive3 code3_i 0 0 vdd vdd code3 sky130_fd_sc_hd__inv_1
xdrive4 code4_i 0 0 vdd vdd code4 sky130_fd_sc_hd__inv_1
xdrive5 code5_i 0 0 vdd vdd code5 sky130_fd_sc_hd__inv_1
xdrive6 code6_i 0 0 vdd vdd code6 sky130_fd_sc_hd__inv_1
xdrive7 code7_i 0 0 vdd vdd code7 sky130_fd_sc_hd__inv_1

* oscillator as in the pll, the dac's current on a meter
ven en 0 pwl(0 0 1n 0 1.05n {vdd})
xring ictl band0 band1 band2 band3 band4 en osc vdd 0 ring
vmeter ictl idac_out 0
xidac code0 code1 code2 code3 code4 code5 code6 code7 idac_out nflat vdd 0 idac
xvtoi vp vref ictl ngm vdd 0 vtoi

* loads on osc: the spine driver, disabled, and the divider
xoutbuf osc 0 clk_out vdd 0 outbuf
cspine clk_out 0 1p
xdivider osc 0 0 0 0 0 0 fb vdd 0 divider

.control
set num_threads=1
let vdd0 = @vdd[dc]
let vmid = vdd0/2

* dc: the dac's current into the control node with the ring stopped, every code
let dacres = vector(5)
alter @ven[pwl] = [ 0 0 1 0 ]
option reltol=1e-7
dc vcode 0 255 1
let icode = i(vmeter)
let steps = icode[1,255] - icode[0,254]
let mean_step = (icode[255] - icode[0])/255
let dacres[0] = 1e6*mean_step
let dacres[1] = vecmin(steps)/mean_step
let dacres[2] = vecmax(steps)/mean_step
let dacres[3] = 1e6*icode[0]
let dacres[4] = 1e6*(icode[255] - icode[0])
destroy all
let dac_lsb_ua = dacres[0]
let dac_step_min_ratio = dacres[1]
let dac_step_max_ratio = dacres[2]
let dac_code0_ua = dacres[3]
let dac_full_scale_ua = dacres[4]
let dac_monotonic = 0
if dac_step_min_ratio > 0
  let dac_monotonic = 1
end
print dac_lsb_ua dac_code0_ua dac_full_scale_ua dac_step_min_ratio dac_step_max_ratio dac_monotonic

* steps at 20 ns, each from its own operating point
let starts = vector(5)
let ends = vector(5)
compose starts values 127 128 103 0 255
compose ends values 128 127 104 255 0
let tstep = 20e-9
let tread = tstep + 20e-9
let kicks = vector(5)
let settles = vector(5)
let phases = vector(5)
let fres = vector(4)
let window = vector(160)
let edges = vector(81)
let ref_edges = vector(81)
let s = 0
while s < 5
  let ca = starts[s]
  let cb = ends[s]

* dac current at both codes, ring stopped
  alter @ven[pwl] = [ 0 0 1 0 ]
  option reltol=1e-6
  alter vcode dc = $&cb
  alter @vcode[pwl] = [ 0 $&cb 1 $&cb ]
  op
  let fres[0] = i(vmeter)
  destroy all
  alter vcode dc = $&ca
  alter @vcode[pwl] = [ 0 $&ca 1 $&ca ]
  op
  let fres[1] = i(vmeter)
  destroy all
  let ia = fres[1]
  let ib = fres[0]

* dac current in 1 ns windows after the code edge, ring stopped so that no ring ripple rides on it
  let tcode = tstep + 1e-12
  alter @vcode[pwl] = [ 0 $&ca $&tstep $&ca $&tcode $&cb ]
  let tstop = tstep + 41e-9
  tran 5p $&tstop 0 20p
  meas tran tedge when v(code0)=$&vmid cross=1
  let w = 0
  while w < 160
    let wfrom = tedge + 0.25e-9*w
    let wto = wfrom + 1e-9
    meas tran iwin avg i(vmeter) from=$&wfrom to=$&wto
    let window[w] = (iwin - ib)/(ib - ia)
    let w = w + 1
  end
  let fres[2] = vecmax(abs(window))
  let off = abs(window) gt 0.01
  let last = 0
  let w = 0
  while w < 160
    if off[w] > 0
      let last = w
    end
    let w = w + 1
  end
  let fres[3] = tedge + 0.25e-9*last + 1e-9 - tstep
  destroy all
  let kicks[s] = 100*fres[2]
  let settles[s] = 1e9*fres[3]

* ring phase: the step against a run held at the new code, both timed from the same start
  alter @ven[pwl] = [ 0 0 1e-9 0 1.05e-9 $&vdd0 ]
  let tstop = tread + 4e-9
  let run = 0
  while run < 2
    if run = 0
      alter @vcode[pwl] = [ 0 $&cb 1 $&cb ]
    else
      alter @vcode[pwl] = [ 0 $&ca $&tstep $&ca $&tcode $&cb ]
    end
    tran 5p $&tstop 0 10p
    let n = 1
    while n <= 80
      let tedge = -1
      meas tran tedge when v(osc)=$&vmid rise=$&n
      if run = 0
        let ref_edges[n] = tedge
      else
        let edges[n] = tedge
      end
      let n = n + 1
    end
    destroy all
    let run = run + 1
  end

* phase at the step and 20 ns later, in cycles from the edges
  let phase_ref = vector(2)
  let phase_step = vector(2)
  let m = 0
  while m < 2
    let tat = tstep
    if m = 1
      let tat = tread
    end
    let n = 1
    let kr = 0
    let ks = 0
    while n <= 79
      if ref_edges[n] > 0 and ref_edges[n] <= tat
        let kr = n
      end
      if edges[n] > 0 and edges[n] <= tat
        let ks = n
      end
      let n = n + 1
    end
    let phase_ref[m] = kr + (tat - ref_edges[kr])/(ref_edges[kr+1] - ref_edges[kr])
    let phase_step[m] = ks + (tat - edges[ks])/(edges[ks+1] - edges[ks])
    let period = ref_edges[kr+1] - ref_edges[kr]
    let m = m + 1
  end
  let gained = (phase_step[1] - phase_step[0]) - (phase_ref[1] - phase_ref[0])
  let phases[s] = 1e12*gained*period
  let idac_step_a = ca
  let idac_step_b = cb
  let idac_step_ua = 1e6*(ib - ia)
  let idac_step_kick_pct = kicks[s]
  let idac_step_settle_ns = settles[s]
  let idac_step_phase_ps = phases[s]
  print idac_step_a idac_step_b idac_step_ua idac_step_kick_pct idac_step_settle_ns idac_step_phase_ps
  let s = s + 1
end

* worst over the steps; the phase worst over the single-code steps, the full-scale steps printed beside
let idac_kick_pct = vecmax(kicks)
let idac_settle_ns = vecmax(settles)
let idac_phase_kick_ps = vecmax(abs(phases[0,2]))
let idac_phase_full_scale_ps = vecmax(abs(phases[3,4]))
print idac_kick_pct idac_settle_ns idac_phase_kick_ps idac_phase_full_scale_ps dac_lsb_ua dac_monotonic
rusage time
.endc
.end
