* behavioural stand-in for the pll subcircuit, for developing the loop bench and the logic;
* it never enters analog/ or a signoff bench
.subckt pll ref_in clk_out en oe cp_en reload ext p0 p1 p2 p3 band0 band1 band2 band3 band4
+ code0 code1 code2 code3 code4 code5 code6 code7 trim0 trim1 trim2 trim3 wtrim0 wtrim1
+ ref bb_late win_early win_late fb vdd vdd_clk vss
.param half=0.9 gain=30

* reference buffer
bref refa vss v = {half}*(1 + tanh({gain}*(v(ref_in, vss) - {half})))
rref refa ref 100
cref ref vss 0.5f

* ring: f = fband * (0.86 + 0.28 code/255) * (1 + kp (vp - vref))
bcode codev vss v = (v(code0)>{half}) + 2*(v(code1)>{half}) + 4*(v(code2)>{half}) + 8*(v(code3)>{half})
+ + 16*(v(code4)>{half}) + 32*(v(code5)>{half}) + 64*(v(code6)>{half}) + 128*(v(code7)>{half})
bband bandv vss v = (v(band0)>{half}) + 2*(v(band1)>{half}) + 4*(v(band2)>{half}) + 8*(v(band3)>{half})
+ + 16*(v(band4)>{half})
bfreq freq vss v = 1.1e9/(1 + 0.045*v(bandv)) * (0.86 + 0.28*v(codev)/255) * (1 + 0.25*(v(vp) - v(vref)))

* phase in cycles, held at zero while reload is high
bphase vss phase i = v(freq)*1e-9*(v(reload) < {half})*(time > 0)
cphase phase vss 1n
sreset phase vss reload vss swreset
.model swreset sw vt={half} vh=0.1 ron=1 roff=1e12

* divider: fb rises every n cycles, high for 30% of them
bnum nv vss v = (v(ext) > {half} ? 8 : 16) + (v(p0)>{half}) + 2*(v(p1)>{half}) + 4*(v(p2)>{half}) + 8*(v(p3)>{half})
bfb fba vss v = (v(phase) >= 0.999*v(nv)) && (v(phase)/v(nv) - floor(v(phase)/v(nv)) < 0.3) ? v(vdd) : 0
rfb fba fb_loop 100
cfb fb_loop vss 0.5f
rfb_pin fb_loop fb 100
bosc osca vss v = (v(phase) - floor(v(phase)) < 0.5) ? v(vdd) : 0
rosc osca osc 100
cosc osc vss 0.2f
bclk clk_out vss v = 0

* pfd and pump
aref2d [ref fb_loop] [refd fbd] toDig
.model toDig adc_bridge(in_low={half} in_high={half} rise_delay=1p fall_delay=1p)
aup one refd NULL rst upd nupd flop
adn one fbd NULL rst dnd ndnd flop
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
aone one high
.model high d_pullup
aand [upd dnd] rst resetgate
.model resetgate d_and(rise_delay=300p fall_delay=20p)
aupdn [upd dnd] [upa dna] toAna
.model toAna dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
bpump vss vp i = (v(cp_en) > {half}) * 80u * (v(upa) - v(dna))/1.8

* filter
vref vref vss 0.9
rlpf vp vref 17k
clpf vp vss 0.65p

* samplers
afbdel fbd fbdel window
arefdel refd refdel window
.model window d_buffer(rise_delay=70p fall_delay=70p)
acenter fbd refd NULL NULL early nearly flop
aearly fbdel refd NULL NULL wearly nwearly flop
alate fbd refdel NULL NULL lateok nlateok flop
asamp [nearly wearly nlateok] [bb_late win_early win_late] toAna
.ends
