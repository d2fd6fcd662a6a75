outbuf bench
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vob vob vdd 0

* osc through 50 ohm and two kit inverters, as from the ring's osc buffer
vosc oscsrc 0 pulse(0 {vdd} 0 50p 50p 575p 1.25n)
rsrc oscsrc osc1 50
xi1 osc1 0 0 vdd vdd osc2 sky130_fd_sc_hd__inv_1
xi2 osc2 0 0 vdd vdd osc3 sky130_fd_sc_hd__inv_2
vin osc3 osc 0

* oe from the logic through a kit inverter, low from 40 ns
voe oesrc 0 pwl(0 0 40n 0 40.1n {vdd})
xi3 oesrc 0 0 vdd vdd oe sky130_fd_sc_hd__inv_1

xdut osc oe clk_out vob 0 outbuf
cspine clk_out 0 1p

.control
set num_threads=1
save v(vdd) v(osc) v(clk_out) i(vob) i(vin)
tran 5p 60n 0 20p
let vs = v(vdd)[0]
let v20 = 0.2*vs
let v80 = 0.8*vs
let vh = 0.5*vs
set s20 = "$&v20"
set s80 = "$&v80"
set sh = "$&vh"
meas tran tr1 when v(clk_out)=$s20 rise=20
meas tran tr2 when v(clk_out)=$s80 rise=20
meas tran tf1 when v(clk_out)=$s80 fall=20
meas tran tf2 when v(clk_out)=$s20 fall=20
let rise_ps = (tr2 - tr1)*1e12
let fall_ps = (tf2 - tf1)*1e12
echo "rise_20_80_ps = $&rise_ps"
echo "fall_20_80_ps = $&fall_ps"

meas tran ta when v(clk_out)=$sh rise=10
meas tran tb when v(clk_out)=$sh rise=30
meas tran iob avg i(vob) from=$&ta to=$&tb
let power_mw = -iob*vs*1e3
echo "power_800mhz_mw = $&power_mw"

* charge into osc over one rising edge, with oe high and with oe low
meas tran to1 when v(osc)=$sh rise=20
meas tran to2 when v(osc)=$sh rise=45
let a1 = to1 - 0.3n
let b1 = to1 + 0.3n
let a2 = to2 - 0.3n
let b2 = to2 + 0.3n
meas tran q1 integ i(vin) from=$&a1 to=$&b1
meas tran q2 integ i(vin) from=$&a2 to=$&b2
let cin_ff = q1/vs*1e15
let cin_off_ff = q2/vs*1e15
echo "cin_ff = $&cin_ff"
echo "cin_oe_low_ff = $&cin_off_ff"

meas tran vparked max v(clk_out) from=45n to=60n
let parked_mv = vparked*1e3
echo "clk_out_max_oe_low_mv = $&parked_mv"
.endc
.end
