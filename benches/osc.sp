oscillator bench: ring, idac and vtoi on one control node, from the bias
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
* the ring alone on its own meter
vring vdd vddring 0

* bias as in the pll, vp held at vref plus an offset
ven_bias en_bias 0 {vdd}
xbias en_bias ngm nflat pflat ncas pcas vref vdd 0 bias
vp vp vref 0

* unit copies of the bias lines into 0.9 v
vflat_copy flat_copy 0 0.9
xflat_copy flat_copy nflat 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vgm_copy gm_copy 0 0.9
xgm_copy gm_copy ngm 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop filter resistor at the corner, 10 mv across it
vr_top r_top 0 0.91
vr_bottom r_bottom 0 0.9
xlpf r_top r_bottom vdd 0 lpf

* band and code from two numbers
vband band 0 0
vcode code 0 128
bb0 band0 0 v = {vdd}*(floor(v(band)+1e-3) - 2*floor(v(band)/2+1e-3))
bb1 band1 0 v = {vdd}*(floor(v(band)/2+1e-3) - 2*floor(v(band)/4+1e-3))
bb2 band2 0 v = {vdd}*(floor(v(band)/4+1e-3) - 2*floor(v(band)/8+1e-3))
bb3 band3 0 v = {vdd}*(floor(v(band)/8+1e-3) - 2*floor(v(band)/16+1e-3))
bb4 band4 0 v = {vdd}*(floor(v(band)/16+1e-3) - 2*floor(v(band)/32+1e-3))
bc0 code0 0 v = {vdd}*(floor(v(code)+1e-3) - 2*floor(v(code)/2+1e-3))
bc1 code1 0 v = {vdd}*(floor(v(code)/2+1e-3) - 2*floor(v(code)/4+1e-3))
bc2 code2 0 v = {vdd}*(floor(v(code)/4+1e-3) - 2*floor(v(code)/8+1e-3))
bc3 code3 0 v = {vdd}*(floor(v(code)/8+1e-3) - 2*floor(v(code)/16+1e-3))
bc4 code4 0 v = {vdd}*(floor(v(code)/16+1e-3) - 2*floor(v(code)/32+1e-3))
bc5 code5 0 v = {vdd}*(floor(v(code)/32+1e-3) - 2*floor(v(code)/64+1e-3))
bc6 code6 0 v = {vdd}*(floor(v(code)/64+1e-3) - 2*floor(v(code)/128+1e-3))
bc7 code7 0 v = {vdd}*(floor(v(code)/128+1e-3) - 2*floor(v(code)/256+1e-3))
* en rises at 1 ns, the ring starts on its own
ven en 0 pwl(0 0 1n 0 1.05n {vdd})

* oscillator as in the pll
xring ictl band0 band1 band2 band3 band4 en osc vddring 0 ring
xidac code0 code1 code2 code3 code4 code5 code6 code7 ictl nflat vdd 0 idac
xvtoi vp vref ictl ngm vdd 0 vtoi

* a second dac on the same lines into a fixed level, for its dc steps
xidac_steps code0 code1 code2 code3 code4 code5 code6 code7 steps_out nflat vdd 0 idac
vsteps steps_out 0 0.85

* loads on osc: outbuf input and divider input buffer
xoutbuf osc 0 0 vdd vdd obuf sky130_fd_sc_hd__inv_2
cobuf obuf 0 10f
xdivin osc 0 0 vdd vdd dbuf sky130_fd_sc_hd__inv_2
cdbuf dbuf 0 10f

.control
set num_threads=1
let vdd0 = @vdd[dc]
let target = 800
let fres = vector(2)
let ires = vector(2)
let biasres = vector(3)

* bias lines and loop filter resistor
op
let biasres[0] = -i(vflat_copy) * 1e6
let biasres[1] = -i(vgm_copy) * 1e6
let biasres[2] = 0.01 / (-i(vr_top)) / 1e3
destroy all
let i_flat_ua = biasres[0]
let i_gm_ua = biasres[1]
let r_lpf_kohm = biasres[2]
print i_flat_ua i_gm_ua r_lpf_kohm

* dac steps at dc, tight tolerance since a step is 1/1000 of the output
let dacres = vector(3)
option reltol=1e-7
dc vcode 0 255 1
let icode = -i(vsteps)
let steps = icode[1,255] - icode[0,254]
let mean_step = (icode[255] - icode[0])/255
let dacres[0] = vecmax(steps)/mean_step
let dacres[1] = vecmin(steps)/mean_step
let dacres[2] = 1e6*(icode[255] - icode[0])
destroy all
option reltol=1e-3
let dac_full_scale_ua = dacres[2]
let dac_step_ratio = dacres[0]
let dac_step_min_ratio = dacres[1]
let dac_steps_rise = 0
if dac_step_min_ratio > 0
  let dac_steps_rise = 1
end
print dac_full_scale_ua dac_step_ratio dac_step_min_ratio

* tuning grid: bands 0, 8, 16, 24, 31 at codes 0, 16, 32, 128, 223, 239, 255
let blist = vector(35)
let clist = vector(35)
let flist = vector(35)
let codes = vector(7)
compose codes values 0 16 32 128 223 239 255
let bands = vector(5)
compose bands values 0 8 16 24 31
let n = 0
while n < 35
  let blist[n] = bands[floor(n/7)]
  let clist[n] = codes[n - 7*floor(n/7)]
  let n = n + 1
end
let n = 0
while n < 35
  let band = blist[n]
  let code = clist[n]
* one time step cap for all codes of a band, since trap's frequency error follows the step
  let fest = 1400e6/(1+0.1*band)
  alter vband dc = $&band
  alter vcode dc = $&code
  let tmax = 1/(50*fest)
  let tstop = 1e-9 + 42/(0.6*fest)
  tran $&tmax $&tstop 0 $&tmax
  let vmid = vdd0/2
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(osc)=$&vmid rise=6
  meas tran t2 when v(osc)=$&vmid rise=38
  let fres[0] = 0
  if t1 > 0 and t2 > t1
    let fres[0] = 32/(t2-t1)/1e6
  end
  destroy all
  let f = fres[0]
  let flist[n] = f
  let n = n + 1
end

* per band: span, and the lsb near both ends of the tracking codes 16 to 239 times the largest dac step
let span_pct = vector(5)
let lsb_pct = vector(5)
let k = 0
let monotonic = 1
while k < 5
  let j = 7*k
  let span_pct[k] = 100*(flist[j+6]-flist[j])/flist[j+3]
  let lsb_low = 100*dac_step_ratio*(flist[j+2]-flist[j+1])/(16*flist[j+1])
  let lsb_high = 100*dac_step_ratio*(flist[j+5]-flist[j+4])/(16*flist[j+4])
  let lsb_pct[k] = lsb_low
  if lsb_high > lsb_pct[k]
    let lsb_pct[k] = lsb_high
  end
  let m = 0
  while m < 6
    if flist[j+m+1] <= flist[j+m]
      let monotonic = 0
    end
    let m = m + 1
  end
  let bandk = bands[k]
  let f_c0_mhz = flist[j]
  let f_c128_mhz = flist[j+3]
  let f_c255_mhz = flist[j+6]
  let span_band_pct = span_pct[k]
  print bandk f_c0_mhz f_c128_mhz f_c255_mhz span_band_pct lsb_low lsb_high
  let k = k + 1
end
let f_b0_c128_mhz = flist[3]
let f_b31_c128_mhz = flist[31]
let dac_lsb_worst_pct = vecmax(lsb_pct)
let dac_span_min_pct = vecmin(span_pct)
let dac_span_max_pct = vecmax(span_pct)
let dac_monotonic = monotonic*dac_steps_rise
print f_b0_c128_mhz f_b31_c128_mhz
print dac_lsb_worst_pct dac_span_min_pct dac_span_max_pct dac_monotonic

* bands nearest 800 and 400 mhz at code 128, by bisection between the grid bands
let targets = vector(2)
compose targets values 800 400
let near_band = vector(2)
let near_f = vector(2)
let t = 0
while t < 2
  let goal = targets[t]
  let lo = 0
  let hi = 31
  let flo = flist[3]
  let fhi = flist[31]
  let k = 1
  while k < 5
    if flist[7*k+3] >= goal
      let lo = bands[k]
      let flo = flist[7*k+3]
    end
    let k = k + 1
  end
  let k = 3
  while k >= 0
    if flist[7*k+3] < goal
      let hi = bands[k]
      let fhi = flist[7*k+3]
    end
    let k = k - 1
  end
  let code = 128
  let s = 0
  while hi - lo > 1 and s < 4
    let band = floor((lo+hi)/2)
    let fest = 1e6*(flo+fhi)/2
    alter vband dc = $&band
    alter vcode dc = $&code
    let tmax = 1/(50*fest)
    let tstop = 1e-9 + 42/(0.6*fest)
    tran $&tmax $&tstop 0 $&tmax
    let vmid = vdd0/2
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(osc)=$&vmid rise=6
    meas tran t2 when v(osc)=$&vmid rise=38
    let fres[0] = 0
    if t1 > 0 and t2 > t1
      let fres[0] = 32/(t2-t1)/1e6
    end
    destroy all
    let f = fres[0]
    if f >= goal
      let lo = band
      let flo = f
    else
      let hi = band
      let fhi = f
    end
    let s = s + 1
  end
  let near_band[t] = hi
  let near_f[t] = fhi
  if flo - goal < goal - fhi
    let near_band[t] = lo
    let near_f[t] = flo
  end
  let t = t + 1
end
let band_800 = near_band[0]
let f_band_800_c128_mhz = near_f[0]
let band_400 = near_band[1]
let f_band_400_c128_mhz = near_f[1]
print band_800 f_band_800_c128_mhz band_400 f_band_400_c128_mhz

* in both bands at code 128: vp at vref -0.3 and +0.3 v, vdd at -5% and +5%
let pband = vector(8)
let pvp = 0*vector(8)
let pvdd = vector(8)
let pf = vector(8)
let pcur = vector(8)
* one vector a setting, since compose reads "0 -0.3" as a difference
let n = 0
while n < 8
  let pband[n] = near_band[floor(n/4)]
  let pvdd[n] = 1
  let m = n - 4*floor(n/4)
  if m = 0
    let pvp[n] = -0.3
  end
  if m = 1
    let pvp[n] = 0.3
  end
  if m = 2
    let pvdd[n] = 0.95
  end
  if m = 3
    let pvdd[n] = 1.05
  end
  let n = n + 1
end
let code = 128
let n = 0
while n < 8
  let band = pband[n]
  let dvp = pvp[n]
  let vnow = vdd0*pvdd[n]
  let fest = 1e6*near_f[floor(n/4)]
  alter vband dc = $&band
  alter vcode dc = $&code
  alter vp dc = $&dvp
  alter vdd dc = $&vnow
  alter ven_bias dc = $&vnow
  let tmax = 1/(50*fest)
  let tstop = 1e-9 + 42/(0.6*fest)
  tran $&tmax $&tstop 0 $&tmax
  let vmid = vnow/2
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(osc)=$&vmid rise=6
  meas tran t2 when v(osc)=$&vmid rise=38
  meas tran iavg avg i(vring) from=t1 to=t2
  let fres[0] = 0
  if t1 > 0 and t2 > t1
    let fres[0] = 32/(t2-t1)/1e6
    let ires[0] = 1e6*iavg
  end
  destroy all
  let pf[n] = fres[0]
  let pcur[n] = ires[0]
  let n = n + 1
end
alter vp dc = 0
alter vdd dc = $&vdd0
alter ven_bias dc = $&vdd0
let kp_800_per_v = (pf[1]-pf[0])/(0.6*f_band_800_c128_mhz)
let kp_800_low_per_v = (f_band_800_c128_mhz-pf[0])/(0.3*f_band_800_c128_mhz)
let kp_800_high_per_v = (pf[1]-f_band_800_c128_mhz)/(0.3*f_band_800_c128_mhz)
let kp_400_per_v = (pf[5]-pf[4])/(0.6*f_band_400_c128_mhz)
let kp_400_low_per_v = (f_band_400_c128_mhz-pf[4])/(0.3*f_band_400_c128_mhz)
let kp_400_high_per_v = (pf[5]-f_band_400_c128_mhz)/(0.3*f_band_400_c128_mhz)
print kp_800_per_v kp_800_low_per_v kp_800_high_per_v
print kp_400_per_v kp_400_low_per_v kp_400_high_per_v
let supply_800_per_v = (pf[3]-pf[2])/(0.1*vdd0*f_band_800_c128_mhz)
let supply_400_per_v = (pf[7]-pf[6])/(0.1*vdd0*f_band_400_c128_mhz)
let supply_per_v = supply_800_per_v
if abs(supply_400_per_v) > abs(supply_800_per_v)
  let supply_per_v = supply_400_per_v
end
print supply_800_per_v supply_400_per_v supply_per_v

* loop gain at trim 8, the pump's 80 ua following i_flat from 10 ua
let icp_r_kp_800 = 80e-6*(i_flat_ua/10)*r_lpf_kohm*1e3*kp_800_per_v
let icp_r_kp_400 = 80e-6*(i_flat_ua/10)*r_lpf_kohm*1e3*kp_400_per_v
print icp_r_kp_800 icp_r_kp_400

* ring power at 800 mhz: the code from the band's tuning, by secant from code 128
let band = band_800
let fa = f_band_800_c128_mhz
let ca = 128
let code = 128
let cb = 160
if fa > target
  let cb = 96
end
let s = 0
let fpower = vector(3)
while s < 3
  if s = 0
    let code = cb
  end
  let fest = 1e6*target
  alter vband dc = $&band
  alter vcode dc = $&code
  let tmax = 1/(50*fest)
  let tstop = 1e-9 + 42/(0.6*fest)
  tran $&tmax $&tstop 0 $&tmax
  let vmid = vdd0/2
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(osc)=$&vmid rise=6
  meas tran t2 when v(osc)=$&vmid rise=38
  meas tran iavg avg i(vring) from=t1 to=t2
  let fres[0] = 0
  if t1 > 0 and t2 > t1
    let fres[0] = 32/(t2-t1)/1e6
    let ires[0] = 1e6*iavg
  end
  destroy all
  let fpower[0] = fres[0]
  let fpower[1] = ires[0]
  let fpower[2] = code
  let fb = fpower[0]
  let cnext = code + (target-fb)*(code-ca)/(fb-fa)
  let ca = code
  let fa = fb
  let code = floor(cnext+0.5)
  if code < 0
    let code = 0
  end
  if code > 255
    let code = 255
  end
  if code = ca
    let s = 3
  end
  let s = s + 1
end
let code_800 = fpower[2]
let f_800_mhz = fpower[0]
let ring_current_ua = fpower[1]
let ring_power_mw = vdd0*ring_current_ua/1000
print code_800 f_800_mhz ring_current_ua ring_power_mw

* en low from 8 ns to 12 ns stops the ring, en high restarts it
let stop = vector(3)
alter vband dc = $&band_800
alter vcode dc = 128
alter @ven[pwl] = [ 0 0 1e-9 0 1.05e-9 $&vdd0 8e-9 $&vdd0 8.05e-9 0 12e-9 0 12.05e-9 $&vdd0 ]
tran 25p 20n 0 25p
let vmid = vdd0/2
meas tran smax max v(osc) from=9e-9 to=12e-9
meas tran smin min v(osc) from=9e-9 to=12e-9
meas tran restart when v(osc)=$&vmid rise=3 from=12e-9
let stop[0] = smax - smin
let stop[1] = smin
let stop[2] = 1e9*(restart - 12e-9)
destroy all
let en_stop_swing_v = stop[0]
let en_stop_level_v = stop[1]
let en_restart_ns = stop[2]
print en_stop_swing_v en_stop_level_v en_restart_ns
rusage time
.endc
.end
