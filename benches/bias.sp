bias testbench
.include header.spice
.include cells.spice

* sparse solver, since klu breaks .noise
.options sparse

* supply ramp from 0 in 1 us, then a 50 mv step at 4 us
vdd vdd 0 dc {vdd} ac 1 pwl(0 0 1u {vdd} 4u {vdd} 4.001u {vdd+0.05})
vmeas vdd vdd_bias 0

* en from a kit inverter on the same supply
ven_in en_in 0 0
xen_drv en_in 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

xbias en ngm nflat pflat ncas pcas vref vdd_bias 0 bias

* unit copies into 0.9 v
vgm_copy gm_copy 0 0.9
xgm_copy gm_copy ngm 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vnflat_copy nflat_copy 0 0.9
xnflat_copy nflat_copy nflat 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpflat_copy pflat_copy 0 0.9
xpflat_copy pflat_copy pflat vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* consumers, 49 more units on each line, cascoded where a cascode line exists
vload load 0 0.9
xgm_load load ngm 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=49 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnflat_load nflat_cascode nflat 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=49 ad=0.58 as=0.58 pd=4.58 ps=4.58
vncas_load ncas_load 0 0.9
xncas_load ncas_load ncas nflat_cascode 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=49 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpflat_load pflat_cascode pflat vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=49 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpcas_load pcas_load 0 0.9
xpcas_load pcas_load pcas pflat_cascode vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=49 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1

* operating point at the corner
op
let i_gm_ua = -i(vgm_copy) * 1e6
let i_flat_ua = -i(vnflat_copy) * 1e6
let i_pflat_ua = i(vpflat_copy) * 1e6
let vref_v = v(vref)
let ncas_over_nflat_v = v(ncas) - v(nflat)
let pcas_under_pflat_v = v(pflat) - v(pcas)
let nflat_cascode_v = v(nflat_cascode)
let pflat_cascode_v = v(vdd) - v(pflat_cascode)
let i_nflat_cascoded_ua = -i(vncas_load) * 1e6 / 49
let i_pflat_cascoded_ua = i(vpcas_load) * 1e6 / 49
let power_mw = v(vdd) * i(vmeas) * 1e3
let gm_copy_us = @m.xgm_copy.msky130_fd_pr__nfet_01v8[gm] * 1e6
let gm_rb = @m.xgm_copy.msky130_fd_pr__nfet_01v8[gm] * v(xbias.beta_source) / @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
set vdd_corner = $&v(vdd)
echo "i_gm_ua = $&i_gm_ua"
echo "i_flat_ua = $&i_flat_ua"
echo "i_pflat_ua = $&i_pflat_ua"
echo "vref_v = $&vref_v"
echo "ncas_v = $&v(ncas)"
echo "pcas_v = $&v(pcas)"
echo "ncas_over_nflat_v = $&ncas_over_nflat_v"
echo "pcas_under_pflat_v = $&pcas_under_pflat_v"
echo "nflat_mirror_vds_v = $&nflat_cascode_v"
echo "pflat_mirror_vsd_v = $&pflat_cascode_v"
echo "i_nflat_cascoded_ua = $&i_nflat_cascoded_ua"
echo "i_pflat_cascoded_ua = $&i_pflat_cascoded_ua"
echo "power_mw = $&power_mw"
echo "gm_copy_us = $&gm_copy_us"
echo "gm_rb = $&gm_rb"

* vref noise, single points
noise v(vref) vdd dec 1 10k 10k
noise v(vref) vdd dec 1 100k 100k
let vref_noise_10k_nv_rthz = noise1.onoise_spectrum * 1e9
let vref_noise_100k_nv_rthz = noise2.onoise_spectrum * 1e9
echo "vref_noise_10k_nv_rthz = $&vref_noise_10k_nv_rthz"
echo "vref_noise_100k_nv_rthz = $&vref_noise_100k_nv_rthz"

* start-up on the supply ramp, then the supply step
tran 2n 6u 0 5n
let flat = -i(vnflat_copy)
let gm = -i(vgm_copy)
meas tran flat_start find flat at=3.9u
meas tran gm_start find gm at=3.9u
meas tran flat_time when flat={0.9 * flat_start} cross=1
meas tran gm_time when gm={0.9 * gm_start} cross=1
meas tran flat_step_max max flat from=4.001u to=6u
meas tran flat_step_min min flat from=4.001u to=6u
meas tran flat_step_end find flat at=6u
let i_flat_start_ua = flat_start * 1e6
let i_gm_start_ua = gm_start * 1e6
let i_flat_90pct_us = flat_time * 1e6
let i_gm_90pct_us = gm_time * 1e6
let step_50mv_pct = 100 * (flat_step_end / flat_start - 1)
* overshoot beyond the settled value, on the side the step moves i_flat to
let step_overshoot_pct = 100 * (flat_step_max / flat_step_end - 1)
if flat_step_end < flat_start
  let step_overshoot_pct = 100 * (1 - flat_step_min / flat_step_end)
end
echo "i_flat_start_ua = $&i_flat_start_ua"
echo "i_gm_start_ua = $&i_gm_start_ua"
echo "i_flat_90pct_us = $&i_flat_90pct_us"
echo "i_gm_90pct_us = $&i_gm_90pct_us"
echo "step_50mv_pct = $&step_50mv_pct"
echo "step_overshoot_pct = $&step_overshoot_pct"

* supply at the corner temperature
alter vdd dc = 1.71
op
set flat_low = $&i(vnflat_copy)
set gm_low = $&i(vgm_copy)
set vref_low = $&v(vref)
alter vdd dc = 1.89
op
set flat_high = $&i(vnflat_copy)
set gm_high = $&i(vgm_copy)
set vref_high = $&v(vref)
alter vdd dc = 1.8
op
set flat_mid = $&i(vnflat_copy)
set gm_mid = $&i(vgm_copy)
alter vdd dc = $vdd_corner
let i_flat_1v71_ua = -$flat_low * 1e6
let i_flat_1v8_ua = -$flat_mid * 1e6
let i_flat_1v89_ua = -$flat_high * 1e6
let i_flat_ratio = $flat_high / $flat_low
let i_flat_supply_pct_per_v = 100 * ($flat_high - $flat_low) / (0.18 * $flat_mid)
let i_gm_supply_pct_per_v = 100 * ($gm_high - $gm_low) / (0.18 * $gm_mid)
echo "i_flat_1v71_ua = $&i_flat_1v71_ua"
echo "i_flat_1v8_ua = $&i_flat_1v8_ua"
echo "i_flat_1v89_ua = $&i_flat_1v89_ua"
echo "i_flat_ratio = $&i_flat_ratio"
echo "i_flat_supply_pct_per_v = $&i_flat_supply_pct_per_v"
echo "i_gm_supply_pct_per_v = $&i_gm_supply_pct_per_v"
echo "vref_1v71_v = $vref_low"
echo "vref_1v89_v = $vref_high"

* temperature at the corner supply
option temp = -40
op
set flat_cold = $&i(vnflat_copy)
set gm_cold = $&i(vgm_copy)
let gm_rb_cold = @m.xgm_copy.msky130_fd_pr__nfet_01v8[gm] * v(xbias.beta_source) / @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
set gm_rb_cold = $&gm_rb_cold
set vref_cold = $&v(vref)
option temp = 27
op
set flat_room = $&i(vnflat_copy)
set gm_room = $&i(vgm_copy)
let gm_rb_room = @m.xgm_copy.msky130_fd_pr__nfet_01v8[gm] * v(xbias.beta_source) / @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
set gm_rb_room = $&gm_rb_room
option temp = 125
op
set flat_hot = $&i(vnflat_copy)
set gm_hot = $&i(vgm_copy)
let gm_rb_hot = @m.xgm_copy.msky130_fd_pr__nfet_01v8[gm] * v(xbias.beta_source) / @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
set gm_rb_hot = $&gm_rb_hot
set vref_hot = $&v(vref)
let i_flat_m40_ua = -$flat_cold * 1e6
let i_flat_27_ua = -$flat_room * 1e6
let i_flat_125_ua = -$flat_hot * 1e6
let i_flat_m40_pct = 100 * ($flat_cold / $flat_room - 1)
let i_flat_125_pct = 100 * ($flat_hot / $flat_room - 1)
let i_gm_m40_ua = -$gm_cold * 1e6
let i_gm_27_ua = -$gm_room * 1e6
let i_gm_125_ua = -$gm_hot * 1e6
echo "i_flat_m40_ua = $&i_flat_m40_ua"
echo "i_flat_27_ua = $&i_flat_27_ua"
echo "i_flat_125_ua = $&i_flat_125_ua"
echo "i_flat_m40_pct = $&i_flat_m40_pct"
echo "i_flat_125_pct = $&i_flat_125_pct"
echo "i_gm_m40_ua = $&i_gm_m40_ua"
echo "i_gm_27_ua = $&i_gm_27_ua"
echo "i_gm_125_ua = $&i_gm_125_ua"
echo "gm_rb_m40 = $gm_rb_cold"
echo "gm_rb_27 = $gm_rb_room"
echo "gm_rb_125 = $gm_rb_hot"
echo "vref_m40_v = $vref_cold"
echo "vref_125_v = $vref_hot"

* en low
alter ven_in dc = 1.8
option temp = 27
op
let i_flat_off_ua = -i(vnflat_copy) * 1e6
let i_gm_off_ua = -i(vgm_copy) * 1e6
let power_off_mw = v(vdd) * i(vmeas) * 1e3
echo "i_flat_off_ua = $&i_flat_off_ua"
echo "i_gm_off_ua = $&i_gm_off_ua"
echo "power_off_mw = $&power_off_mw"
.endc
.end
