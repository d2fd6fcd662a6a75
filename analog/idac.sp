.subckt idac code0 code1 code2 code3 code4 code5 code6 code7 idac nflat vdd vss

* steering gates, the dump side one inverter ahead of the output side
* this order measured the least net charge into ictl at a carry
xinv0 code0 vss vss vdd vdd code0_b sky130_fd_sc_hd__inv_1
xinv1 code1 vss vss vdd vdd code1_b sky130_fd_sc_hd__inv_1
xinv2 code2 vss vss vdd vdd code2_b sky130_fd_sc_hd__inv_1
xinv3 code3 vss vss vdd vdd code3_b sky130_fd_sc_hd__inv_1
xinv4 code4 vss vss vdd vdd code4_b sky130_fd_sc_hd__inv_1
xinv5 code5 vss vss vdd vdd code5_b sky130_fd_sc_hd__inv_1
xinv6 code6 vss vss vdd vdd code6_b sky130_fd_sc_hd__inv_1
xinv7 code7 vss vss vdd vdd code7_b sky130_fd_sc_hd__inv_1
xbuf0 code0_b vss vss vdd vdd code0_t sky130_fd_sc_hd__inv_1
xbuf1 code1_b vss vss vdd vdd code1_t sky130_fd_sc_hd__inv_1
xbuf2 code2_b vss vss vdd vdd code2_t sky130_fd_sc_hd__inv_1
xbuf3 code3_b vss vss vdd vdd code3_t sky130_fd_sc_hd__inv_1
xbuf4 code4_b vss vss vdd vdd code4_t sky130_fd_sc_hd__inv_1
xbuf5 code5_b vss vss vdd vdd code5_t sky130_fd_sc_hd__inv_1
xbuf6 code6_b vss vss vdd vdd code6_t sky130_fd_sc_hd__inv_1
xbuf7 code7_b vss vss vdd vdd code7_t sky130_fd_sc_hd__inv_1

* local line at 1/192 of the unit
xmref lref nflat vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpdiode lref lref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=3 m=3
xmpcopy lsb lref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lsb about 0.06 ua, under 0.075% of f at code 16 in every band, full scale about 15 ua
xmlsb lsb lsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=64 m=64
* stiffens the line against the branch drains' coupling
xclsb lsb vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* dump for the steered-off current, held near ictl so that a branch's drain does not move when steered
* a copy of the ring's control diode with a standing 73 ua, about the ring's own current at mid-scale
xmdump dump dump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmdump_sink dump nflat vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=7 m=7
xmdump_trim dump nflat vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcdump dump vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* binary branches, each mirror always conducting and steered into idac or the dump
* equal switches on both sides, 1 to 8 units: each switch's channel charge lands on ictl at a step,
* so the switches stay small, with under 0.03 lsb of dc step lost across them
xmb0 d0 lsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0 idac code0_t d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd0 dump code0_b d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1 d1 lsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
xms1 idac code1_t d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd1 dump code1_b d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2 d2 lsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
xms2 idac code2_t d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd2 dump code2_b d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb3 d3 lsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
xms3 idac code3_t d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd3 dump code3_b d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb4 d4 lsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
xms4 idac code4_t d4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd4 dump code4_b d4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb5 d5 lsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32
xms5 idac code5_t d5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
xmd5 dump code5_b d5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
xmb6 d6 lsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=64 m=64
xms6 idac code6_t d6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xmd6 dump code6_b d6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xmb7 d7 lsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=128 m=128
xms7 idac code7_t d7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
xmd7 dump code7_b d7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8

* floor, 5 units and 72 lsb, holds I_ring at code 128 near 60 ua plus the vtoi's 20 ua
xmfloor idac nflat vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=5 m=5
xmfloor_lsb idac lsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=72 m=72

.ends idac
