divider bench
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vdiv vdiv vdd 0

* osc through 50 ohm and two kit inverters, as from the ring's osc buffer
vosc oscsrc 0 pulse(0 {vdd} 0 50p 50p 575p 1.25n)
rsrc oscsrc osc1 50
xi1 osc1 0 0 vdd vdd osc2 sky130_fd_sc_hd__inv_1
xi2 osc2 0 0 vdd vdd osc sky130_fd_sc_hd__inv_2

* reload from the logic through kit inverters
vrel relsrc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xi3 relsrc 0 0 vdd vdd relb sky130_fd_sc_hd__inv_1
xi4 relb 0 0 vdd vdd reload sky130_fd_sc_hd__inv_1

vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 0
vext ext 0 0

xdut osc p0 p1 p2 p3 ext reload fb vdiv 0 divider

* fb load: pfd flip-flop clock, three sampler inputs, route
xl1 fb 0 0 vdd vdd fbq sky130_fd_sc_hd__inv_1
xl2 fb 0 0 vdd vdd fbq sky130_fd_sc_hd__inv_2
xl3 fb 0 0 vdd vdd fbq sky130_fd_sc_hd__inv_2
xl4 fb 0 0 vdd vdd fbq sky130_fd_sc_hd__inv_2
cw_fb fb 0 10f

* the pll's buffer toward its fb pin, with the pin's rated load
xfb_tap fb 0 0 vdd vdd fb_pin sky130_fd_sc_hd__clkbuf_4
cfb_pin fb_pin 0 100f

.control
set num_threads=1
save v(vdd) v(fb) v(reload) v(osc) i(vdiv)
op
let vsup = v(vdd)
setplot const
let vs = op1.vsup
let vh = vs/2
set vhalf = "$&vh"

* cases: frequency, p, ext, n
compose cf values 800e6 800e6 800e6 800e6 1265e6 1265e6 300e6 300e6
compose cp values 0 0 15 7 0 7 0 0
compose ce values 0 1 0 1 0 1 0 1
compose cn values 16 8 31 15 16 15 16 8
let nc = length(cf)
let i = 0
while i < nc
  let f = cf[i]
  let per = 1/f
  let pw = per/2 - 50p
  let pv = cp[i]
  let nn = cn[i]
  let b0 = vs*(pv%2)
  let b1 = vs*(floor(pv/2)%2)
  let b2 = vs*(floor(pv/4)%2)
  let b3 = vs*(floor(pv/8)%2)
  let bx = vs*ce[i]
  alter @vosc[pulse] = [ 0 $&vs 0 50p 50p $&pw $&per ]
  alter @vp0[dc] = $&b0
  alter @vp1[dc] = $&b1
  alter @vp2[dc] = $&b2
  alter @vp3[dc] = $&b3
  alter @vext[dc] = $&bx
  let tr0 = 6.3*per
  let tr1 = tr0 + 0.1e-9
  alter @vrel[pwl] = [ 0 $&vs $&tr0 $&vs $&tr1 0 ]
  let tstop = tr0 + (2.5*nn + 4)*per
  let tmax = per/50
  tran 5p $&tstop 0 $&tmax
  let trel = -1
  let t1 = -1
  let t3 = -1
  let tf1 = -1
  meas tran trel when v(reload)=$vhalf fall=1
  meas tran t1 when v(fb)=$vhalf rise=1 from=$&trel
  meas tran t3 when v(fb)=$vhalf rise=3 from=$&trel
  meas tran tf1 when v(fb)=$vhalf fall=1 from=$&t1
  let fmhz = f/1e6
  let ncount = (t3 - t1)/per/2
  let high = (tf1 - t1)*1e9
  let lat = (t1 - trel)*1e9
  let latc = (t1 - trel)/per
  echo "case f_mhz = $&fmhz n_set = $&nn"
  echo "fb_period_cycles = $&ncount"
  echo "fb_high_ns = $&high"
  echo "reload_latency_ns = $&lat"
  echo "reload_latency_cycles = $&latc"
  if i = 0
    meas tran idiv avg i(vdiv) from=$&t1 to=$&t3
    let pmw = -idiv*vs*1e3
    echo "power_800mhz_mw = $&pmw"
  end
  setplot const
  let i = i + 1
end

* reload falling at four phases of the osc cycle, 800 MHz, n = 16
setplot const
let f = 800e6
let per = 1/f
let pw = per/2 - 50p
alter @vosc[pulse] = [ 0 $&vs 0 50p 50p $&pw $&per ]
alter @vp0[dc] = 0
alter @vp1[dc] = 0
alter @vp2[dc] = 0
alter @vp3[dc] = 0
alter @vext[dc] = 0
let k = 0
while k < 4
  let tr0 = 8e-9 + 0.25*k*per
  let tr1 = tr0 + 0.1e-9
  alter @vrel[pwl] = [ 0 $&vs $&tr0 $&vs $&tr1 0 ]
  let tstop = tr0 + 5e-9
  let tmax = per/50
  tran 5p $&tstop 0 $&tmax
  let trel = -1
  let t1 = -1
  let tck = -1
  meas tran trel when v(reload)=$vhalf fall=1
  meas tran t1 when v(fb)=$vhalf rise=1 from=$&trel
  meas tran tck when v(osc)=$vhalf rise=1 from=$&trel
  let edges = floor((t1 - tck)/per) + 1
  let lat = (t1 - trel)*1e9
  let lastedge = (t1 - tck - (edges - 1)*per)*1e9
  let ph = 0.25*k
  echo "reload phase = $&ph"
  echo "reload_latency_ns = $&lat"
  echo "reload_osc_edges_to_fb = $&edges"
  echo "fb_after_osc_edge_ns = $&lastedge"
  setplot const
  let k = k + 1
end

* highest count-right frequency, stepped up from 1.3 GHz until the first miscount, at n = 15
* with ext, where cells 0 to 2 all swallow; a bisection would be fooled, because the count comes
* right again where the modulus loop slips by a whole cycle
setplot const
let flast = 0
let f = 1.3e9
let it = 0
while it < 18
  let per = 1/f
  let pw = per/2 - 20p
  alter @vosc[pulse] = [ 0 $&vs 0 20p 20p $&pw $&per ]
  alter @vp0[dc] = $&vs
  alter @vp1[dc] = $&vs
  alter @vp2[dc] = $&vs
  alter @vp3[dc] = 0
  alter @vext[dc] = $&vs
  let tr0 = 5e-9
  let tr1 = tr0 + 0.1e-9
  alter @vrel[pwl] = [ 0 $&vs $&tr0 $&vs $&tr1 0 ]
  let tstop = tr0 + 40*per
  let tmax = per/40
  tran 5p $&tstop 0 $&tmax
  let t1 = -1
  let t3 = -1
  meas tran t1 when v(fb)=$vhalf rise=1 from=$&tr0
  meas tran t3 when v(fb)=$vhalf rise=3 from=$&tr0
  let ncount = (t3 - t1)/per/2
  set ncs = "$&ncount"
  setplot const
  let ncc = $ncs
  if abs(ncc - 15) > 0.05
    break
  end
  let flast = f
  let f = f + 0.1e9
  let it = it + 1
end
let fmax = flast/1e6
echo "fmax_count_right_mhz = $&fmax"
.endc
.end
