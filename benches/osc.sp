oscillator bench: ring, idac and vtoi on one control node
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
* the ring alone on its own meter
vring vdd vddring 0

* bias lines from fixed references
ibflat vdd nflat 10u
xmflat nflat nflat 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibgm vdd ngm 10u
xmgm ngm ngm 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vref vref 0 0.9
vp vp 0 0.9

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

* loads on osc: outbuf input and divider input buffer
xoutbuf osc 0 0 vdd vdd obuf sky130_fd_sc_hd__inv_2
cobuf obuf 0 10f
xdivin osc 0 0 vdd vdd dbuf sky130_fd_sc_hd__inv_2
cdbuf dbuf 0 10f

.control
set num_threads=1
let vdd0 = @vdd[dc]
let vmid = vdd0/2
let target = 800
let fres = vector(2)
let ires = vector(2)

* tuning points: bands 0, 1, 15, 31 at codes 0, 128, 255
let blist = vector(12)
let clist = vector(12)
compose blist values 0 0 0 1 1 1 15 15 15 31 31 31
compose clist values 0 128 255 0 128 255 0 128 255 0 128 255
let flist = vector(12)
let n = 0
while n < 12
  let band = blist[n]
  let code = clist[n]
  let fest = 1200e6/(1+0.1*band)*(0.8+0.4*code/255)
  alter vband dc = $&band
  alter vcode dc = $&code
  let tmax = 1/(50*fest)
  let tstop = 1e-9 + 20/(0.6*fest)
  tran $&tmax $&tstop 0 $&tmax
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(osc)=$&vmid rise=5
  meas tran t2 when v(osc)=$&vmid rise=13
  meas tran iavg avg i(vring) from=t1 to=t2
  let fres[0] = 0
  if t1 > 0 and t2 > t1
    let fres[0] = 8/(t2-t1)/1e6
    let ires[0] = 1e6*iavg
  end
  destroy all
  let f = fres[0]
  let flist[n] = f
  let n = n + 1
end
let f_b0_c0_mhz = flist[0]
let f_b0_c128_mhz = flist[1]
let f_b0_c255_mhz = flist[2]
let f_b1_c128_mhz = flist[4]
let f_b15_c0_mhz = flist[6]
let f_b15_c128_mhz = flist[7]
let f_b15_c255_mhz = flist[8]
let f_b31_c0_mhz = flist[9]
let f_b31_c128_mhz = flist[10]
let f_b31_c255_mhz = flist[11]
print f_b0_c0_mhz f_b0_c128_mhz f_b0_c255_mhz f_b1_c128_mhz
print f_b15_c0_mhz f_b15_c128_mhz f_b15_c255_mhz
print f_b31_c0_mhz f_b31_c128_mhz f_b31_c255_mhz
let span_b0_pct = 100*(flist[2]-flist[0])/flist[1]
let span_b1_pct = 100*(flist[5]-flist[3])/flist[4]
let span_b15_pct = 100*(flist[8]-flist[6])/flist[7]
let span_b31_pct = 100*(flist[11]-flist[9])/flist[10]
let step_b0_pct = 100*(flist[1]-flist[4])/flist[1]
print span_b0_pct span_b1_pct span_b15_pct span_b31_pct step_b0_pct

* band nearest 800 mhz at code 128, by bisection
let code = 128
let lo = 0
let hi = 31
let flo = flist[1]
let fhi = flist[10]
let k = 0
while hi - lo > 1 and k < 6
  let band = floor((lo+hi)/2)
  let fest = 1e6*(flo+fhi)/2
  alter vband dc = $&band
  alter vcode dc = $&code
  let tmax = 1/(50*fest)
  let tstop = 1e-9 + 20/(0.6*fest)
  tran $&tmax $&tstop 0 $&tmax
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(osc)=$&vmid rise=5
  meas tran t2 when v(osc)=$&vmid rise=13
  meas tran iavg avg i(vring) from=t1 to=t2
  let fres[0] = 0
  if t1 > 0 and t2 > t1
    let fres[0] = 8/(t2-t1)/1e6
    let ires[0] = 1e6*iavg
  end
  destroy all
  let f = fres[0]
  if f >= target
    let lo = band
    let flo = f
  else
    let hi = band
    let fhi = f
  end
  let k = k + 1
end
let band_800 = hi
let f_band_800_c128_mhz = fhi
if flo - target < target - fhi
  let band_800 = lo
  let f_band_800_c128_mhz = flo
end
print band_800 f_band_800_c128_mhz

* code for 800 mhz in that band, by bisection
let band = band_800
let code = 0
let fest = 0.85e6*f_band_800_c128_mhz
  alter vband dc = $&band
  alter vcode dc = $&code
  let tmax = 1/(50*fest)
  let tstop = 1e-9 + 20/(0.6*fest)
  tran $&tmax $&tstop 0 $&tmax
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(osc)=$&vmid rise=5
  meas tran t2 when v(osc)=$&vmid rise=13
  meas tran iavg avg i(vring) from=t1 to=t2
  let fres[0] = 0
  if t1 > 0 and t2 > t1
    let fres[0] = 8/(t2-t1)/1e6
    let ires[0] = 1e6*iavg
  end
  destroy all
  let f = fres[0]
let lo = 0
let flo = f
let code = 255
let fest = 1.15e6*f_band_800_c128_mhz
  alter vband dc = $&band
  alter vcode dc = $&code
  let tmax = 1/(50*fest)
  let tstop = 1e-9 + 20/(0.6*fest)
  tran $&tmax $&tstop 0 $&tmax
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(osc)=$&vmid rise=5
  meas tran t2 when v(osc)=$&vmid rise=13
  meas tran iavg avg i(vring) from=t1 to=t2
  let fres[0] = 0
  if t1 > 0 and t2 > t1
    let fres[0] = 8/(t2-t1)/1e6
    let ires[0] = 1e6*iavg
  end
  destroy all
  let f = fres[0]
let hi = 255
let fhi = f
let k = 0
while hi - lo > 1 and k < 9
  let code = floor((lo+hi)/2)
  let fest = 1e6*(flo+fhi)/2
  alter vband dc = $&band
  alter vcode dc = $&code
  let tmax = 1/(50*fest)
  let tstop = 1e-9 + 20/(0.6*fest)
  tran $&tmax $&tstop 0 $&tmax
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(osc)=$&vmid rise=5
  meas tran t2 when v(osc)=$&vmid rise=13
  meas tran iavg avg i(vring) from=t1 to=t2
  let fres[0] = 0
  if t1 > 0 and t2 > t1
    let fres[0] = 8/(t2-t1)/1e6
    let ires[0] = 1e6*iavg
  end
  destroy all
  let f = fres[0]
  if f < target
    let lo = code
    let flo = f
  else
    let hi = code
    let fhi = f
  end
  let k = k + 1
end
let code_800 = lo + (target-flo)/(fhi-flo)
print code_800

* at the code nearest 800 mhz: ring current, k_p, supply
let code = hi
if target - flo < fhi - target
  let code = lo
end
let fest = 800e6
  alter vband dc = $&band
  alter vcode dc = $&code
  let tmax = 1/(50*fest)
  let tstop = 1e-9 + 20/(0.6*fest)
  tran $&tmax $&tstop 0 $&tmax
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(osc)=$&vmid rise=5
  meas tran t2 when v(osc)=$&vmid rise=13
  meas tran iavg avg i(vring) from=t1 to=t2
  let fres[0] = 0
  if t1 > 0 and t2 > t1
    let fres[0] = 8/(t2-t1)/1e6
    let ires[0] = 1e6*iavg
  end
  destroy all
  let f = fres[0]
let f_800_mhz = f
let ring_current_ua = ires[0]
let ring_power_mw = vdd0*ring_current_ua/1000
print f_800_mhz ring_current_ua ring_power_mw
alter vp dc = 0.6
  alter vband dc = $&band
  alter vcode dc = $&code
  let tmax = 1/(50*fest)
  let tstop = 1e-9 + 20/(0.6*fest)
  tran $&tmax $&tstop 0 $&tmax
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(osc)=$&vmid rise=5
  meas tran t2 when v(osc)=$&vmid rise=13
  meas tran iavg avg i(vring) from=t1 to=t2
  let fres[0] = 0
  if t1 > 0 and t2 > t1
    let fres[0] = 8/(t2-t1)/1e6
    let ires[0] = 1e6*iavg
  end
  destroy all
  let f = fres[0]
let flow = f
alter vp dc = 1.2
  alter vband dc = $&band
  alter vcode dc = $&code
  let tmax = 1/(50*fest)
  let tstop = 1e-9 + 20/(0.6*fest)
  tran $&tmax $&tstop 0 $&tmax
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(osc)=$&vmid rise=5
  meas tran t2 when v(osc)=$&vmid rise=13
  meas tran iavg avg i(vring) from=t1 to=t2
  let fres[0] = 0
  if t1 > 0 and t2 > t1
    let fres[0] = 8/(t2-t1)/1e6
    let ires[0] = 1e6*iavg
  end
  destroy all
  let f = fres[0]
let fhigh = f
alter vp dc = 0.9
let kp_per_v = (fhigh-flow)/(0.6*f_800_mhz)
let kp_low_per_v = (f_800_mhz-flow)/(0.3*f_800_mhz)
let kp_high_per_v = (fhigh-f_800_mhz)/(0.3*f_800_mhz)
print kp_per_v kp_low_per_v kp_high_per_v
let vddlow = 0.95*vdd0
alter vdd dc = $&vddlow
  alter vband dc = $&band
  alter vcode dc = $&code
  let tmax = 1/(50*fest)
  let tstop = 1e-9 + 20/(0.6*fest)
  tran $&tmax $&tstop 0 $&tmax
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(osc)=$&vmid rise=5
  meas tran t2 when v(osc)=$&vmid rise=13
  meas tran iavg avg i(vring) from=t1 to=t2
  let fres[0] = 0
  if t1 > 0 and t2 > t1
    let fres[0] = 8/(t2-t1)/1e6
    let ires[0] = 1e6*iavg
  end
  destroy all
  let f = fres[0]
let fvlow = f
let vddhigh = 1.05*vdd0
alter vdd dc = $&vddhigh
  alter vband dc = $&band
  alter vcode dc = $&code
  let tmax = 1/(50*fest)
  let tstop = 1e-9 + 20/(0.6*fest)
  tran $&tmax $&tstop 0 $&tmax
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(osc)=$&vmid rise=5
  meas tran t2 when v(osc)=$&vmid rise=13
  meas tran iavg avg i(vring) from=t1 to=t2
  let fres[0] = 0
  if t1 > 0 and t2 > t1
    let fres[0] = 8/(t2-t1)/1e6
    let ires[0] = 1e6*iavg
  end
  destroy all
  let f = fres[0]
let fvhigh = f
alter vdd dc = $&vdd0
let supply_per_v = (fvhigh-fvlow)/(0.1*vdd0*f_800_mhz)
print supply_per_v

* en low from 8 ns to 12 ns stops the ring, en high restarts it
let stop = vector(3)
alter @ven[pwl] = [ 0 0 1e-9 0 1.05e-9 $&vdd0 8e-9 $&vdd0 8.05e-9 0 12e-9 0 12.05e-9 $&vdd0 ]
tran 25p 20n 0 25p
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

.endc
.end
