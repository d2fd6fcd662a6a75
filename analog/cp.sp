.subckt cp up upb dn dnb trim0 trim1 trim2 trim3 en vp ngm nflat pflat vdd vss

* trim and enable polarity
xinv0 trim0 vss vss vdd vdd trim0_b sky130_fd_sc_hd__inv_1
xinv1 trim1 vss vss vdd vdd trim1_b sky130_fd_sc_hd__inv_1
xinv2 trim2 vss vss vdd vdd trim2_b sky130_fd_sc_hd__inv_1
xinv3 trim3 vss vss vdd vdd trim3_b sky130_fd_sc_hd__inv_1
xinven en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1

* unit line: two pflat units and 3/4 of a beta unit, less a supply share, about 17 ua at tt
* the ring's gain to its current falls as its inverters slow (hot, low supply), so the unit rises there
* the units run at a third of the bias line's current density to save headroom
xmp_line nunit pflat vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_beta pbeta ngm vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_beta pbeta pbeta vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_beta_line nunit pbeta vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 mult=3 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* (vdd - vgs)/r, about 0.45 of the bias's supply share
xmp_supply_on supply_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr_supply supply_top supply_diode vss sky130_fd_pr__res_high_po_0p69 l=209
xmn_supply_diode supply_diode supply_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_supply_line nunit supply_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* every n cascode carries about 8.5 ua a device at tt (the outputs at trim 8), so the unit drains match and the steering node stays light
xmn_ref_cas nunit ncas nunit_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ref nunit_s nunit vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* source unit copied from the sink unit
xmn_copy punit_d nunit vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_copy_cas punit ncas punit_d vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref_cas punit pcas punit_s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 mult=5 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ref punit_s punit vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 mult=5 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gate bias
* ncas holds the unit drains at 0.22 to 0.34 v over the corners, clear of the mirrors' triode edge at trim 15
xmp_ncas ncas pflat vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_ncas ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_pcas pcas nflat vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_pcas pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.7 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output cascode gates, released by en
* ncas sits at 1 to 1.2 v, which an nfet with its gate at vdd barely passes
xmp_ncas_pass ncas en_b ncas_out vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmn_ncas_off ncas_out en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmn_pcas_pass pcas en pcas_out vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmp_pcas_off pcas_out en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* up source, 12 units plus trim
xmp_up_base up_sum punit vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 mult=12 m=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_up0 up0 punit vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 mult=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_up1 up1 punit vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_up2 up2 punit vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_up3 up3 punit vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 mult=8 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_trim0 up_sum trim0_b up0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_trim1 up_sum trim1_b up1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_trim2 up_sum trim2_b up2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_trim3 up_sum trim3_b up3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_up_cas up_steer pcas_out up_sum vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 mult=20 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* down sink, 12 units plus trim
xmn_dn_base dn_sum nunit vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=12 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_dn0 dn0 nunit vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_dn1 dn1 nunit vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_dn2 dn2 nunit vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_dn3 dn3 nunit vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_trim0 dn_sum trim0 dn0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_trim1 dn_sum trim1 dn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_trim2 dn_sum trim2 dn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_trim3 dn_sum trim3 dn3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_dn_cas dn_steer ncas_out dn_sum vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steering switches
* wide enough to leave the cascodes their headroom at vp = 1.2 v on 1.71 v, and at 0.6 v
xmp_up_on vp upb up_steer vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp_up_idle idle up up_steer vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn_dn_on vp dn dn_steer vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_dn_idle idle dnb dn_steer vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* idle follower, n pair for the top of the vp range
* four-unit tails for a faster recovery of idle after a phase error
xmn_tail ntail nunit vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_in nload vp ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_fb idle idle ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_load nload nload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_mirror idle nload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* idle follower, p pair for the bottom of the vp range
xmp_tail ptail punit vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_in pload vp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_fb idle idle ptail ptail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_load pload pload vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_mirror idle pload vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* idle takes one side's full current during a phase error; at 2.9 pf it moves under 50 mv in 1 ns at 133 ua (trim 15 at ff, 125 c, 1.71 v),
* and the steering node that follows it shares that swing into vp when its side switches on
xc_idle idle vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* unit gate lines run past 27 branches, vp runs to lpf and vtoi
cw_nunit nunit vss 5f
cw_pbeta pbeta vss 2f
cw_supply_diode supply_diode vss 2f
cw_punit punit vss 5f
cw_vp vp vss 10f
cw_idle idle vss 2f
.ends cp
