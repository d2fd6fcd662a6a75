pfd reset pulse, pulse widths and dead zone at 50 mhz
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}

* reference and feedback edges through 50 ohm, fb offset per cycle
.param tr=100p th=9.9n
.param t0=2n t1=22n t2=42n t3=62n t4=82n t5=102n t6=122n t7=142n
.param d2=20p d3=-20p d4=50p d5=-50p d6=100p d7=-100p
vref_src ref_src 0 pulse(0 {vdd} {t0} {tr} {tr} {th} 20n)
vfb_src fb_src 0 pwl(0 0
+ {t0} 0 {t0+tr} {vdd} {t0+tr+th} {vdd} {t0+2*tr+th} 0
+ {t1} 0 {t1+tr} {vdd} {t1+tr+th} {vdd} {t1+2*tr+th} 0
+ {t2+d2} 0 {t2+d2+tr} {vdd} {t2+d2+tr+th} {vdd} {t2+d2+2*tr+th} 0
+ {t3+d3} 0 {t3+d3+tr} {vdd} {t3+d3+tr+th} {vdd} {t3+d3+2*tr+th} 0
+ {t4+d4} 0 {t4+d4+tr} {vdd} {t4+d4+tr+th} {vdd} {t4+d4+2*tr+th} 0
+ {t5+d5} 0 {t5+d5+tr} {vdd} {t5+d5+tr+th} {vdd} {t5+d5+2*tr+th} 0
+ {t6+d6} 0 {t6+d6+tr} {vdd} {t6+d6+tr+th} {vdd} {t6+d6+2*tr+th} 0
+ {t7+d7} 0 {t7+d7+tr} {vdd} {t7+d7+tr+th} {vdd} {t7+d7+2*tr+th} 0)
rref_src ref_src ref_in 50
rfb_src fb_src fb_in 50

* both inputs through a refbuf, loaded like the pll's ref and fb nets
xrefbuf ref_in ref vdd 0 refbuf
xfbbuf fb_in fb vdd 0 refbuf
cbbpd_ref ref 0 30f
cbbpd_fb fb 0 30f
xlogic_ref ref 0 0 vdd vdd logic_ref sky130_fd_sc_hd__inv_1
xfb_tap fb 0 0 vdd vdd fb_pin sky130_fd_sc_hd__clkbuf_4
cfb_pin fb_pin 0 100f

xpfd ref fb up upb dn dnb vdd 0 pfd

* charge pump as the load, trim 8, vp held at vref
inflat 0 nflat 10u
ipflat pflat 0 10u
xnflat nflat nflat 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpflat pflat pflat vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ingm 0 ngm 10u
xngm ngm ngm 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}
ven en 0 {vdd}
vvp vp 0 0.9
xcp up upb dn dnb trim0 trim1 trim2 trim3 en vp ngm nflat pflat vdd 0 cp

.control
set num_threads=1
tran 10p 160n
let half = v(vdd)[0]/2
let low = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]

* ref edges at the pfd and bbpd
meas tran ref_rise trig v(ref) val=$&low rise=2 targ v(ref) val=$&high rise=2
meas tran ref_fall trig v(ref) val=$&high fall=2 targ v(ref) val=$&low fall=2
let ref_rise_ps = ref_rise*1e12
let ref_fall_ps = ref_fall*1e12
echo "ref_rise_ps = $&ref_rise_ps"
echo "ref_fall_ps = $&ref_fall_ps"

* up and upb alignment at the switch gates
meas tran t_up when v(up)=$&half rise=2
meas tran t_upb when v(upb)=$&half fall=2
meas tran t_dn when v(dn)=$&half rise=2
meas tran t_dnb when v(dnb)=$&half fall=2
let up_skew_ps = (t_upb - t_up)*1e12
let dn_skew_ps = (t_dnb - t_dn)*1e12
echo "up_skew_ps = $&up_skew_ps"
echo "dn_skew_ps = $&dn_skew_ps"

* per cycle offset at the pfd inputs and output pulse widths
let offset = vector(8)
let up_width = vector(8)
let dn_width = vector(8)
let overlap = vector(8)
let k = 1
while k < 8
  let start = k*20n - 1n
  meas tran t_ref when v(ref)=$&half rise=1 td=$&start
  meas tran t_fb when v(fb)=$&half rise=1 td=$&start
  meas tran t_up_rise when v(up)=$&half rise=1 td=$&start
  meas tran t_up_fall when v(up)=$&half fall=1 td=$&start
  meas tran t_dn_rise when v(dn)=$&half rise=1 td=$&start
  meas tran t_dn_fall when v(dn)=$&half fall=1 td=$&start
  let offset[k] = t_fb - t_ref
  let up_width[k] = t_up_fall - t_up_rise
  let dn_width[k] = t_dn_fall - t_dn_rise
  let first_fall = (t_up_fall + t_dn_fall - abs(t_up_fall - t_dn_fall))/2
  let last_rise = (t_up_rise + t_dn_rise + abs(t_up_rise - t_dn_rise))/2
  let overlap[k] = first_fall - last_rise
  let k = k + 1
end

* widths at +100, 0 and -100 ps, cycle 1 has no offset
let reset_pulse_ns = overlap[1]*1e9
let up_width_p100_ns = up_width[6]*1e9
let up_width_0_ns = up_width[1]*1e9
let up_width_m100_ns = up_width[7]*1e9
echo "reset_pulse_ns = $&reset_pulse_ns"
echo "up_width_p100_ns = $&up_width_p100_ns"
echo "up_width_0_ns = $&up_width_0_ns"
echo "up_width_m100_ns = $&up_width_m100_ns"

* up minus down against offset, relative to the zero offset cycle
let net = up_width - dn_width - (up_width[1] - dn_width[1])
let error = net - (offset - offset[1])
let net_p20_ps = net[2]*1e12
let net_m20_ps = net[3]*1e12
let net_p50_ps = net[4]*1e12
let net_m50_ps = net[5]*1e12
let gain = (net[4] - net[5])/(offset[4] - offset[5])
echo "net_p20_ps = $&net_p20_ps"
echo "net_m20_ps = $&net_m20_ps"
echo "net_p50_ps = $&net_p50_ps"
echo "net_m50_ps = $&net_m50_ps"
echo "pfd_gain = $&gain"
let dead_zone_error_ps = vecmax(abs(error[2,5]))*1e12
echo "dead_zone_error_ps = $&dead_zone_error_ps"
.endc
.end
