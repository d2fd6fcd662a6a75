.subckt bbpd ref fb wtrim0 wtrim1 bb_late win_early win_late nflat pflat vdd vss

* starving bias
* pflat is not used: the bias is mirrored locally from one nflat unit so that the edge kicks of six lines stay off the shared line
XMNU starve nflat vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD starve starve vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPDC vdd starve vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds starve through the edges

* input inverters
* fb passes two slow inverters more than ref, which cancels the sense amplifier aperture (about 55 ps)
* the nmos that time the rising edges are w=0.84 l=0.3 or larger: the kit's nfet threshold mismatch grows steeply below that (55 mV at w=0.42 l=0.15)
XMPRI ref_n ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNRI ref_n ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPFA fb_a fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.17 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNFA fb_a fb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPFB fb_b fb_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.17 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ width trims the center offset
XMNFB fb_b fb_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPFI fb_n fb_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNFI fb_n fb_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* center ref delay
* m= beside mult=: the kit's mult alone scales only the mismatch
XMPSCR ref_center_source starve vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 80 uA, sets the trim step
XMPWCR ref_center_slow ref_n ref_center_source vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNWCR ref_center_slow ref_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPBCR ref_center_buffer ref_center_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNBCR ref_center_buffer ref_center_slow vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPCCR clock_center ref_center_buffer vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNCCR clock_center ref_center_buffer vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* early ref delay
XMPSER ref_early_source starve vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPWER ref_early_slow ref_n ref_early_source vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNWER ref_early_slow ref_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPBER ref_early_buffer ref_early_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNBER ref_early_buffer ref_early_slow vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPCER clock_early ref_early_buffer vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNCER clock_early ref_early_buffer vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* late ref delay, window load and trim, about 14 ps a code step
XMPSLR ref_late_source starve vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPWLR ref_late_slow ref_n ref_late_source vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNWLR ref_late_slow ref_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPLLR vdd ref_late_slow vdd vdd sky130_fd_pr__pfet_01v8 w=1.03 l=0.5 ad=0.2987 as=0.2987 pd=2.64 ps=2.64 $ inverted pmos, flat over 0 to vdd/2
XMNT0LR ref_late_trim0 wtrim0 ref_late_slow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT0LR vdd ref_late_trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNT1LR ref_late_trim1 wtrim1 ref_late_slow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT1LR vdd ref_late_trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPBLR ref_late_buffer ref_late_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNBLR ref_late_buffer ref_late_slow vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPCLR clock_late ref_late_buffer vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNCLR clock_late ref_late_buffer vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* center fb delay
XMPSCF fb_center_source starve vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPWCF fb_center_slow fb_n fb_center_source vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNWCF fb_center_slow fb_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPBCF fb_center_n fb_center_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNBCF fb_center_n fb_center_slow vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPCCF fb_center fb_center_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ loads fb_center_n like a clock line
XMNCCF fb_center fb_center_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* late fb delay
XMPSLF fb_late_source starve vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPWLF fb_late_slow fb_n fb_late_source vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNWLF fb_late_slow fb_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPBLF fb_late_n fb_late_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNBLF fb_late_n fb_late_slow vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPCLF fb_late fb_late_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMNCLF fb_late fb_late_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* early fb delay, window load and trim
* loads 1.3 times those of the late ref line: the sampler reads a delayed data edge about 20 ps early
XMPSEF fb_early_source starve vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPWEF fb_early_slow fb_n fb_early_source vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNWEF fb_early_slow fb_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPLEF vdd fb_early_slow vdd vdd sky130_fd_pr__pfet_01v8 w=1.35 l=0.5 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XMNT0EF fb_early_trim0 wtrim0 fb_early_slow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT0EF vdd fb_early_trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMNT1EF fb_early_trim1 wtrim1 fb_early_slow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT1EF vdd fb_early_trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 mult=2 m=2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMPBEF fb_early_n fb_early_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNBEF fb_early_n fb_early_slow vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPCEF fb_early fb_early_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMNCEF fb_early fb_early_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* samplers
xcenter fb_center_n fb_center clock_center bb_late vdd vss sampler
xearly fb_early fb_early_n clock_early win_early vdd vss sampler
xlate fb_late_n fb_late clock_late win_late vdd vss sampler

* wire loads, a few um of local route
cw_ref_center_slow ref_center_slow vss 1f
cw_ref_early_slow ref_early_slow vss 1f
cw_ref_late_slow ref_late_slow vss 1f
cw_fb_center_slow fb_center_slow vss 1f
cw_fb_late_slow fb_late_slow vss 1f
cw_fb_early_slow fb_early_slow vss 1f
.ends
