.subckt vtoi vp vref ip ngm vdd vss

* degenerated pair
* wide lvt pair keeps the vp side tail out of triode at vp = 0.6 v
xmin ip vp sp vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmref vdd vref sr vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
* about 21 kohm, with the pair's 2/gm about 25 kohm: Icp R k_p near 0.345 at the logic's trims 3 to 13
xrdeg sp sr vss sky130_fd_pr__res_high_po_0p35 l=20

* tails
xmtailp sp ngm vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
xmtailr sr ngm vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2

.ends vtoi
