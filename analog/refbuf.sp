.subckt refbuf ref_in ref vdd vss

* two stages keep the polarity
xin ref_in vss vss vdd vdd ref_bar sky130_fd_sc_hd__inv_2
xout ref_bar vss vss vdd vdd ref sky130_fd_sc_hd__inv_8

* ref runs to the pfd and the three bbpd samplers
cw_ref ref vss 8f
cw_ref_bar ref_bar vss 1f
.ends refbuf
