.subckt lpf vp vref vdd vss

* series resistor, 17 kohm
xr vp vref vss sky130_fd_pr__res_high_po_0p35 l=16.12

* c2, 0.65 pf
xc vp vss sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
.ends lpf
