.subckt ring ictl band0 band1 band2 band3 band4 en osc vdd vss

* control mirror
* lvt pmos keeps ictl near 0.9 v for the sinks below it
xmpdiode ictl ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpcopy nbias ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* stage 1
* starving at 9x I_ring, l=0.5 for flicker; 9 reaches 800 mhz at slow on the extracted ring
xmps1 ptop1 ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=9 m=9
* l=0.15 inverters, l=0.3 cannot reach band 0
xmpi1 s1 s5 ptop1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmni1 s1 s5 nen vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* en low opens the pull-down and holds s1 high
xmnen nen en nbot1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpen s1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmns1 nbot1 nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=9 m=9
* band bank, unit about 5.2 ff; 1.45 um keeps band 31 under 400 mhz at fast once extracted
xc1b0 s1 c1b0 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xmsw1b0 c1b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1b1 s1 c1b1 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 mult=2 m=2
xmsw1b1 c1b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
xc1b2 s1 c1b2 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 mult=4 m=4
xmsw1b2 c1b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xc1b3 s1 c1b3 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 mult=8 m=8
xmsw1b3 c1b3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
xc1b4 s1 c1b4 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 mult=16 m=16
xmsw1b4 c1b4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
* equal buffer on every stage, s5 drives osc
xbuf1 s1 vss vss vdd vdd tap1 sky130_fd_sc_hd__inv_1

* stage 2
xmps2 ptop2 ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=9 m=9
xmpi2 s2 s1 ptop2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmni2 s2 s1 nbot2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmns2 nbot2 nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=9 m=9
xc2b0 s2 c2b0 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xmsw2b0 c2b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2b1 s2 c2b1 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 mult=2 m=2
xmsw2b1 c2b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
xc2b2 s2 c2b2 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 mult=4 m=4
xmsw2b2 c2b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xc2b3 s2 c2b3 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 mult=8 m=8
xmsw2b3 c2b3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
xc2b4 s2 c2b4 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 mult=16 m=16
xmsw2b4 c2b4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
xbuf2 s2 vss vss vdd vdd tap2 sky130_fd_sc_hd__inv_1

* stage 3
xmps3 ptop3 ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=9 m=9
xmpi3 s3 s2 ptop3 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmni3 s3 s2 nbot3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmns3 nbot3 nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=9 m=9
xc3b0 s3 c3b0 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xmsw3b0 c3b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3b1 s3 c3b1 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 mult=2 m=2
xmsw3b1 c3b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
xc3b2 s3 c3b2 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 mult=4 m=4
xmsw3b2 c3b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xc3b3 s3 c3b3 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 mult=8 m=8
xmsw3b3 c3b3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
xc3b4 s3 c3b4 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 mult=16 m=16
xmsw3b4 c3b4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
xbuf3 s3 vss vss vdd vdd tap3 sky130_fd_sc_hd__inv_1

* stage 4
xmps4 ptop4 ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=9 m=9
xmpi4 s4 s3 ptop4 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmni4 s4 s3 nbot4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmns4 nbot4 nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=9 m=9
xc4b0 s4 c4b0 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xmsw4b0 c4b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4b1 s4 c4b1 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 mult=2 m=2
xmsw4b1 c4b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
xc4b2 s4 c4b2 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 mult=4 m=4
xmsw4b2 c4b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xc4b3 s4 c4b3 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 mult=8 m=8
xmsw4b3 c4b3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
xc4b4 s4 c4b4 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 mult=16 m=16
xmsw4b4 c4b4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
xbuf4 s4 vss vss vdd vdd tap4 sky130_fd_sc_hd__inv_1

* stage 5
xmps5 ptop5 ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=9 m=9
xmpi5 s5 s4 ptop5 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmni5 s5 s4 nbot5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmns5 nbot5 nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=9 m=9
xc5b0 s5 c5b0 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xmsw5b0 c5b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc5b1 s5 c5b1 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 mult=2 m=2
xmsw5b1 c5b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
xc5b2 s5 c5b2 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 mult=4 m=4
xmsw5b2 c5b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xc5b3 s5 c5b3 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 mult=8 m=8
xmsw5b3 c5b3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
xc5b4 s5 c5b4 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 mult=16 m=16
xmsw5b4 c5b4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
xbuf5 s5 vss vss vdd vdd osc sky130_fd_sc_hd__inv_1

.ends ring
