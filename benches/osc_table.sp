oscillator tuning table: frequency against code in one band, from the bias
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
* the ring alone on its own meter
vring vdd vddring 0

* bias as in the pll, vp at vref
ven_bias en_bias 0 {vdd}
xbias en_bias ngm nflat pflat ncas pcas vref vdd 0 bias
vp vp vref 0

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
let fres = vector(2)
* band nearest 800 mhz at tt
let band = 6
let fest = 800e6
let code = 0
while code < 257
  if code > 255
    let code = 255
  end
  alter vband dc = $&band
  alter vcode dc = $&code
  let tmax = 1/(50*fest)
  let tstop = 1e-9 + 20/(0.6*fest)
  tran $&tmax $&tstop 0 $&tmax
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(osc)=$&vmid rise=5
  meas tran t2 when v(osc)=$&vmid rise=13
  let fres[0] = 0
  if t1 > 0 and t2 > t1
    let fres[0] = 8/(t2-t1)/1e6
  end
  destroy all
  let fest = 1e6*fres[0]
  let table_code = code
  let table_f_mhz = fres[0]
  print table_code table_f_mhz
  let code = code + 16
end
.endc
.end
