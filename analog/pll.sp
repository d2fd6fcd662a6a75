.subckt pll ref_in clk_out en oe cp_en reload ext p0 p1 p2 p3 band0 band1 band2 band3 band4
+ code0 code1 code2 code3 code4 code5 code6 code7 trim0 trim1 trim2 trim3 wtrim0 wtrim1
+ ref bb_late win_early win_late fb vdd vdd_clk vss

* bias and reference
xbias en ngm nflat pflat ncas pcas vref vdd vss bias
xrefbuf ref_in ref vdd vss refbuf

* proportional path
xpfd ref fb_loop up upb dn dnb vdd vss pfd
xcp up upb dn dnb trim0 trim1 trim2 trim3 cp_en vp ngm nflat pflat vdd vss cp
xlpf vp vref vdd vss lpf
xvtoi vp vref ictl ngm vdd vss vtoi

* integral path
xbbpd ref fb_loop wtrim0 wtrim1 bb_late win_early win_late nflat pflat vdd vss bbpd
xidac code0 code1 code2 code3 code4 code5 code6 code7 ictl nflat vdd vss idac

* oscillator, divider and spine driver
xring ictl band0 band1 band2 band3 band4 en osc vdd vss ring
xdivider osc p0 p1 p2 p3 ext reload fb_loop vdd vss divider
xoutbuf osc oe clk_out vdd_clk vss outbuf

* fb to the logic's frequency counter, through a buffer that keeps the pin's route off the pfd and samplers
xfbbuf fb_loop vss vss vdd vdd fb sky130_fd_sc_hd__clkbuf_4
.ends
