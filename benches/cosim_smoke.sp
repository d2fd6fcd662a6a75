cosim smoke of brefab_ctrl in d_cosim with kit inverters on every output
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}

* reference with real edges, rising at 10 ns + k * 20 ns
vref ref_source 0 pulse(0 {vdd} 9.975n 50p 50p 9.95n 20n)
rref ref_source ref 50
cref ref 0 2f

* decisions change 300 ps after each reference edge: late, early in turn
vlate late_source 0 pulse(0 {vdd} 10.3n 50p 50p 19.95n 40n)
rlate late_source bb_late 50
vearly win_early 0 0
vwinlate win_late 0 pwl(0 0 2.7u 0 2.70005u {vdd} 2.86u {vdd} 2.86005u 0)

* rst_n starts high, because d_cosim sets its inputs to 0 before Icarus starts and a low level at
* time zero is never seen as an edge
vreset reset_source 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 55n 0 55.05n {vdd})
rreset reset_source rst_n 50

* one threshold at mid-supply, so no input passes through x (an x edge would clock twice)
aref [ref rst_n bb_late win_early win_late] [d_ref d_rst_n d_bb_late d_win_early d_win_late] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* vector bits enter and leave most significant bit first
actrl [d_ref d_rst_n d_bb_late d_win_early d_win_late]
+ [d_band4 d_band3 d_band2 d_band1 d_band0 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_trim3 d_trim2 d_trim1 d_trim0 d_p3 d_p2 d_p1 d_p0 d_ext d_reload d_cp_en d_wtrim1 d_wtrim0 d_oe d_ready d_locked d_mode1 d_mode0 d_loss_of_lock] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["brefab_ctrl.vvp"] delay=300p

abridge [d_band4 d_band3 d_band2 d_band1 d_band0 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_trim3 d_trim2 d_trim1 d_trim0 d_p3 d_p2 d_p1 d_p0 d_ext d_reload d_cp_en d_wtrim1 d_wtrim0 d_oe d_ready d_locked d_mode1 d_mode0 d_loss_of_lock]
+ [band4 band3 band2 band1 band0 code7 code6 code5 code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 p3 p2 p1 p0 ext reload cp_en wtrim1 wtrim0 oe ready locked mode1 mode0 loss_of_lock] to_pins
.model to_pins dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

* kit inverters on every output, 5 fF of wire beyond each
xband4 band4 0 0 vdd vdd band4_n sky130_fd_sc_hd__inv_1
xband3 band3 0 0 vdd vdd band3_n sky130_fd_sc_hd__inv_1
xband2 band2 0 0 vdd vdd band2_n sky130_fd_sc_hd__inv_1
xband1 band1 0 0 vdd vdd band1_n sky130_fd_sc_hd__inv_1
xband0 band0 0 0 vdd vdd band0_n sky130_fd_sc_hd__inv_1
xcode7 code7 0 0 vdd vdd code7_n sky130_fd_sc_hd__inv_1
xcode6 code6 0 0 vdd vdd code6_n sky130_fd_sc_hd__inv_1
xcode5 code5 0 0 vdd vdd code5_n sky130_fd_sc_hd__inv_1
xcode4 code4 0 0 vdd vdd code4_n sky130_fd_sc_hd__inv_1
xcode3 code3 0 0 vdd vdd code3_n sky130_fd_sc_hd__inv_1
xcode2 code2 0 0 vdd vdd code2_n sky130_fd_sc_hd__inv_1
xcode1 code1 0 0 vdd vdd code1_n sky130_fd_sc_hd__inv_1
xcode0 code0 0 0 vdd vdd code0_n sky130_fd_sc_hd__inv_1
xtrim3 trim3 0 0 vdd vdd trim3_n sky130_fd_sc_hd__inv_1
xtrim2 trim2 0 0 vdd vdd trim2_n sky130_fd_sc_hd__inv_1
xtrim1 trim1 0 0 vdd vdd trim1_n sky130_fd_sc_hd__inv_1
xtrim0 trim0 0 0 vdd vdd trim0_n sky130_fd_sc_hd__inv_1
xp3 p3 0 0 vdd vdd p3_n sky130_fd_sc_hd__inv_1
xp2 p2 0 0 vdd vdd p2_n sky130_fd_sc_hd__inv_1
xp1 p1 0 0 vdd vdd p1_n sky130_fd_sc_hd__inv_1
xp0 p0 0 0 vdd vdd p0_n sky130_fd_sc_hd__inv_1
xext ext 0 0 vdd vdd ext_n sky130_fd_sc_hd__inv_1
xreload reload 0 0 vdd vdd reload_n sky130_fd_sc_hd__inv_1
xcp_en cp_en 0 0 vdd vdd cp_en_n sky130_fd_sc_hd__inv_1
xwtrim1 wtrim1 0 0 vdd vdd wtrim1_n sky130_fd_sc_hd__inv_1
xwtrim0 wtrim0 0 0 vdd vdd wtrim0_n sky130_fd_sc_hd__inv_1
xoe oe 0 0 vdd vdd oe_n sky130_fd_sc_hd__inv_1
xready ready 0 0 vdd vdd ready_n sky130_fd_sc_hd__inv_1
xlocked locked 0 0 vdd vdd locked_n sky130_fd_sc_hd__inv_1
xmode1 mode1 0 0 vdd vdd mode1_n sky130_fd_sc_hd__inv_1
xmode0 mode0 0 0 vdd vdd mode0_n sky130_fd_sc_hd__inv_1
xloss_of_lock loss_of_lock 0 0 vdd vdd loss_of_lock_n sky130_fd_sc_hd__inv_1

cband4_n band4_n 0 5f
cband3_n band3_n 0 5f
cband2_n band2_n 0 5f
cband1_n band1_n 0 5f
cband0_n band0_n 0 5f
ccode7_n code7_n 0 5f
ccode6_n code6_n 0 5f
ccode5_n code5_n 0 5f
ccode4_n code4_n 0 5f
ccode3_n code3_n 0 5f
ccode2_n code2_n 0 5f
ccode1_n code1_n 0 5f
ccode0_n code0_n 0 5f
ctrim3_n trim3_n 0 5f
ctrim2_n trim2_n 0 5f
ctrim1_n trim1_n 0 5f
ctrim0_n trim0_n 0 5f
cp3_n p3_n 0 5f
cp2_n p2_n 0 5f
cp1_n p1_n 0 5f
cp0_n p0_n 0 5f
cext_n ext_n 0 5f
creload_n reload_n 0 5f
ccp_en_n cp_en_n 0 5f
cwtrim1_n wtrim1_n 0 5f
cwtrim0_n wtrim0_n 0 5f
coe_n oe_n 0 5f
cready_n ready_n 0 5f
clocked_n locked_n 0 5f
cmode1_n mode1_n 0 5f
cmode0_n mode0_n 0 5f
closs_of_lock_n loss_of_lock_n 0 5f

.control
set num_threads=1

* the runner's folder is build/bench/cosim_smoke/CORNER, four levels below the project
shell iverilog -g2012 -o brefab_ctrl.vvp -s cosim_smoke_top ../../../../benches/cosim_smoke_top.sv ../../../../rtl/*.sv
tran 25p 3.2u 0 25p

* timing of the pins against the reference edge
meas tran reload_rise when v(reload)=0.9 rise=1
meas tran cp_en_rise when v(cp_en)=0.9 rise=1
meas tran cp_en_n_fall when v(cp_en_n)=0.9 fall=1
meas tran locked_rise when v(locked)=0.9 rise=1
meas tran hold_rise when v(mode1)=0.9 rise=1
meas tran reengage_fall when v(mode1)=0.9 fall=1
let ref_edge = 10n + 20n * floor((cp_en_rise - 10n) / 20n)
let cp_en_delay_ns = (cp_en_rise - ref_edge) / 1n
let cp_en_pin_delay_ns = (cp_en_n_fall - ref_edge) / 1n
let reload_to_cp_en_cycles = (cp_en_rise - reload_rise) / 20n
let locked_us = locked_rise / 1u
let hold_us = hold_rise / 1u
let reengage_us = reengage_fall / 1u
print cp_en_delay_ns cp_en_pin_delay_ns reload_to_cp_en_cycles locked_us hold_us reengage_us

* pin values
let band_code = v(band4) / v(vdd) * 16 + v(band3) / v(vdd) * 8 + v(band2) / v(vdd) * 4 + v(band1) / v(vdd) * 2 + v(band0) / v(vdd)
let p_code = v(p3) / v(vdd) * 8 + v(p2) / v(vdd) * 4 + v(p1) / v(vdd) * 2 + v(p0) / v(vdd)
let ext_level = v(ext) / v(vdd)
let trim_code = v(trim3) / v(vdd) * 8 + v(trim2) / v(vdd) * 4 + v(trim1) / v(vdd) * 2 + v(trim0) / v(vdd)
let code_value = v(code7) / v(vdd) * 128 + v(code6) / v(vdd) * 64 + v(code5) / v(vdd) * 32 + v(code4) / v(vdd) * 16 + v(code3) / v(vdd) * 8 + v(code2) / v(vdd) * 4 + v(code1) / v(vdd) * 2 + v(code0) / v(vdd)
meas tran band_final find band_code at=3.19u
meas tran p_final find p_code at=3.19u
meas tran ext_final find ext_level at=3.19u
meas tran trim_final find trim_code at=3.19u
meas tran code_at_hold find code_value at=2.6u
meas tran code_final find code_value at=3.19u
meas tran first_output when v(band4)=0.9 rise=1
let first_output_ns = first_output / 1n
print first_output_ns

rusage trantime
rusage tranpoints
rusage totiter
.endc
.end
