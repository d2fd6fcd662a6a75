.subckt pfd ref fb up upb dn dnb vdd vss

* phase flip-flops
xref ref vdd reset_b vss vss vdd vdd ref_q sky130_fd_sc_hd__dfrtp_1
xfb fb vdd reset_b vss vss vdd vdd fb_q sky130_fd_sc_hd__dfrtp_1

* reset when both are high
xreset ref_q fb_q vss vss vdd vdd reset_early sky130_fd_sc_hd__nand2_1

* the bare reset path gives 0.2 ns at fast, the delay holds the pulse above 0.3 ns
xreset_buffer reset_early vss vss vdd vdd reset_mid sky130_fd_sc_hd__buf_1
xreset_delay reset_mid vss vss vdd vdd reset_b sky130_fd_sc_hd__dlygate4sd1_1

* up drivers, one weak stage against two strong ones to narrow the skew
xupb ref_q vss vss vdd vdd upb sky130_fd_sc_hd__inv_1
xup_first ref_q vss vss vdd vdd up_mid sky130_fd_sc_hd__inv_2
xup up_mid vss vss vdd vdd up sky130_fd_sc_hd__inv_2

* down drivers
xdnb fb_q vss vss vdd vdd dnb sky130_fd_sc_hd__inv_1
xdn_first fb_q vss vss vdd vdd dn_mid sky130_fd_sc_hd__inv_2
xdn dn_mid vss vss vdd vdd dn sky130_fd_sc_hd__inv_2

* short local routes
cw_ref_q ref_q vss 1f
cw_fb_q fb_q vss 1f
cw_reset_early reset_early vss 1f
cw_reset_mid reset_mid vss 1f
cw_reset_b reset_b vss 1f
.ends pfd
