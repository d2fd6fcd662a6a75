.subckt outbuf osc oe clk_out vdd vss
* enable
XM1 oeb oe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 oeb oe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* gate, the same load on osc whether oe is high or low
XM3 n1 osc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one small inverter's load on osc
XM4 n1 oeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5 t1 oeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM6 n1 osc t1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* taper, fan-out about 4 into the 1 pF spine
XM7 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=2 ad=1.044 as=1.044 pd=7.78 ps=7.78
XM10 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 nf=2 ad=2.088 as=2.088 pd=14.98 ps=14.98
XM11 n4 n3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM12 n4 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM13 clk_out n4 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ edges under 150 ps into 1 pF at slow
XM14 clk_out n4 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=160.58 ps=160.58
cw_n4 n4 vss 5f  $ wide gate strap of the last stage
.ends outbuf
