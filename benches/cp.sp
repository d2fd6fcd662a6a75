cp pump current, mismatch, locked charge and power at 50 mhz
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vdd_cp vdd_cp 0 {vdd}
vdd_bench vdd_bench 0 {vdd}

* reference, and fb 0, +1, -1 and 0 ns behind it in cycles 0 to 3
* each cycle's charge is taken from 5 ns before its reference edge, so an early fb pulse falls inside it
.param tr=100p
.param t0=2n t1=22n t2=42n t3=62n
.param d1=1n d2=-1n fbhigh=3.9n
.csparam vdd_value={vdd}
.csparam step_value={d1}
vref_src ref_src 0 pulse(0 {vdd} {t0} {tr} {tr} 9.9n 20n)
vfb_src fb_src 0 pwl(0 0
+ {t0} 0 {t0+tr} {vdd} {t0+tr+fbhigh} {vdd} {t0+2*tr+fbhigh} 0
+ {t1+d1} 0 {t1+d1+tr} {vdd} {t1+d1+tr+fbhigh} {vdd} {t1+d1+2*tr+fbhigh} 0
+ {t2+d2} 0 {t2+d2+tr} {vdd} {t2+d2+tr+fbhigh} {vdd} {t2+d2+2*tr+fbhigh} 0
+ {t3} 0 {t3+tr} {vdd} {t3+tr+fbhigh} {vdd} {t3+2*tr+fbhigh} 0)
rref_src ref_src ref_in 50
rfb_src fb_src fb_in 50

* pfd inputs loaded like the pll's ref and fb nets
xrefbuf ref_in ref vdd 0 refbuf
xfbbuf fb_in fb vdd_bench 0 refbuf
cbbpd_ref ref 0 30f
cbbpd_fb fb 0 30f
xlogic_ref ref 0 0 vdd_bench vdd_bench logic_ref sky130_fd_sc_hd__inv_1
xfb_tap fb 0 0 vdd_bench vdd_bench fb_pin sky130_fd_sc_hd__clkbuf_4
cfb_pin fb_pin 0 100f

xpfd ref fb up upb dn dnb vdd 0 pfd

* bias lines from 10 ua into the unit diodes
inflat 0 nflat 10u
ipflat pflat 0 10u
xnflat nflat nflat 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpflat pflat pflat vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ingm 0 ngm 10u
xngm ngm ngm 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}
ven en 0 {vdd}
xcp up upb dn dnb trim0 trim1 trim2 trim3 en vp ngm nflat pflat vdd_cp 0 cp

* filter with vp held by a stiff source
vvref vref 0 0.9
xlpf vp vref vdd_cp 0 lpf
vvp vp 0 0.9

.control
set num_threads=1
save i(vvp) i(vdd) i(vdd_cp)

* pump current per trim code and vp, from the charge of whole cycles
let mismatch_max = 0
foreach tc 0 8 15
  let b0 = $tc - 2*floor($tc/2)
  let b1 = floor($tc/2) - 2*floor($tc/4)
  let b2 = floor($tc/4) - 2*floor($tc/8)
  let b3 = floor($tc/8)
  let v0 = b0*vdd_value
  let v1 = b1*vdd_value
  let v2 = b2*vdd_value
  let v3 = b3*vdd_value
  alter vtrim0 dc = $&v0
  alter vtrim1 dc = $&v1
  alter vtrim2 dc = $&v2
  alter vtrim3 dc = $&v3
  foreach mv 600 900 1200
    let vp_value = $mv/1000
    alter vvp dc = $&vp_value
    tran 10p 77n
    meas tran base avg i(vvp) from=12n to=17n
    meas tran charge_up integ i(vvp) from=17n to=37n
    meas tran charge_dn integ i(vvp) from=37n to=57n
    meas tran charge_zero integ i(vvp) from=57n to=77n
    let icp_up = (charge_up - charge_zero)/step_value*1e6
    let icp_dn = (charge_zero - charge_dn)/step_value*1e6
    let mismatch = 200*(icp_up - icp_dn)/(icp_up + icp_dn)
    echo "icp_up_t{$tc}_vp{$mv}_ua = $&icp_up"
    echo "icp_dn_t{$tc}_vp{$mv}_ua = $&icp_dn"
    echo "mismatch_t{$tc}_vp{$mv}_pct = $&mismatch"
    if abs(mismatch) > mismatch_max
      let mismatch_max = abs(mismatch)
    end

*   current at trim 8 and vref, charge and power over the locked cycle
    if $tc = 8
      if $mv = 900
        let icp_t8_ua = (icp_up + icp_dn)/2
        echo "icp_t8_ua = $&icp_t8_ua"
        meas tran supply_pfd avg i(vdd) from=57n to=77n
        meas tran supply_cp avg i(vdd_cp) from=57n to=77n
        let charge_locked_fc = (charge_zero - base*20n)*1e15
        let power_pfd_mw = -supply_pfd*vdd_value*1e3
        let power_cp_mw = -supply_cp*vdd_value*1e3
        echo "charge_locked_fc = $&charge_locked_fc"
        echo "power_refbuf_pfd_mw = $&power_pfd_mw"
        echo "power_cp_mw = $&power_cp_mw"
      end
    end
  end
end
echo "mismatch_max_pct = $&mismatch_max"

* pump disabled, trim 8 at vref
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = $&vdd_value
alter vvp dc = 0.9
alter ven dc = 0
tran 10p 37n
meas tran charge_off integ i(vvp) from=17n to=37n
meas tran base_off avg i(vvp) from=12n to=17n
let icp_off_ua = (charge_off - base_off*20n)/step_value*1e6
echo "icp_off_ua = $&icp_off_ua"
.endc
.end
