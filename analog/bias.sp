.subckt bias en ngm nflat pflat ncas pcas vref vdd vss

* enable
xinvp enable_bar en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enable_bar en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbeta_off beta_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctat_off ctat_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsupply_switch supply_top enable_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* beta multiplier, k = 4
* l=2 pmos for supply rejection of i_gm
xmn1 ngm ngm vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 beta_gate ngm beta_source vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb beta_source vss vss sky130_fd_pr__res_high_po_0p69 l=18
xmp1 ngm beta_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2 beta_gate beta_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
* weak pull-up, about 1 ua
xms1 startup enable_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2 startup ngm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms3 beta_gate startup vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4 startup enable_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ctat share, vsg/r
* lvt because two standard pfet vsg do not fit under 1.71 v at -40 c
* 28 kohm sets the ctat share near 21 ua
xrc vdd ctat_top vss sky130_fd_pr__res_high_po_0p69 l=58
xma ctat_gate ctat_top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* wide, so that it stays in saturation at ss, -40 c and 1.62 v
xmb nflat ctat_gate ctat_top ctat_top sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmsink ctat_gate ngm vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ptat share from the beta multiplier, about 19 ua
xmptat nflat beta_gate vdd vdd sky130_fd_pr__pfet_01v8 w=15.5 l=2 ad=4.495 as=4.495 pd=31.58 ps=31.58

* supply share, (vdd - vgs)/r taken away from the sum
* at a constant current the ring runs faster with vdd, so i_flat must fall with it
* 46 kohm gives about -0.65 of i_flat per volt
xrs supply_top supply_diode vss sky130_fd_pr__res_high_po_0p69 l=97
xmsd supply_diode supply_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsub nflat supply_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* flat sum, two units
xmnf nflat nflat vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pflat
xmpf pflat pflat vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnpf pflat nflat vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ncas, 0.3 v over a unit diode
xmpnc ncas pflat vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnc ncas ncas_diode vss sky130_fd_pr__res_high_po_0p69 l=65
xmnnc ncas_diode ncas_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pcas, 0.27 v under a unit diode
xmppc pcas_diode pcas_diode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpc pcas_diode pcas vss sky130_fd_pr__res_high_po_0p69 l=60
xmnpc pcas nflat vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vref divider
* 7.5 kohm a side keeps the thermal noise under 10 nv/rthz at 125 c
xrvt vdd vref vss sky130_fd_pr__res_high_po_0p69 l=15
xrvb vref vss vss sky130_fd_pr__res_high_po_0p69 l=15
xcv vref vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* line decoupling
xcngm ngm vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcnflat nflat vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcpflat pflat vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcncas ncas vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcpcas pcas vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* wire loads, the five lines and vref run across the macro
cw_ngm ngm vss 20f
cw_nflat nflat vss 20f
cw_pflat pflat vss 20f
cw_ncas ncas vss 20f
cw_pcas pcas vss 20f
cw_vref vref vss 10f
cw_beta_gate beta_gate vss 2f
cw_ctat_gate ctat_gate vss 2f
.ends bias
