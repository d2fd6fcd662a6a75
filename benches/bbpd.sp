bbpd bang-bang detector and phase window
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vstim vstim 0 {vdd}
vbias vbias 0 {vdd}

* bias lines
inflat 0 nflat 10u
XDN nflat nflat 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ipflat pflat 0 10u
XDP pflat pflat vbias vbias sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference through kit inverters as in refbuf, pfd flip-flop load
vrs ref_source 0 pwl(0 0 0.3n 0 0.38n {vdd} 10.3n {vdd} 10.38n 0 20.3n 0 20.38n {vdd} 30.3n {vdd} 30.38n 0
+ 40.3n 0 40.38n {vdd} 50.3n {vdd} 50.38n 0)
rrs ref_source ref_drive 50
xrefa ref_drive 0 0 vstim vstim ref_mid sky130_fd_sc_hd__inv_2
xrefb ref_mid 0 0 vstim vstim ref sky130_fd_sc_hd__inv_4
xrefl ref vstim vstim 0 0 vstim vstim ref_flop sky130_fd_sc_hd__dfrtp_1

* feedback, pfd flip-flop load and the pll's buffer toward its fb pin with the pin's rated load
vfs fb_source 0 pwl(0 0 0.3n 0 0.38n {vdd} 4.3n {vdd} 4.38n 0)
rfs fb_source fb_drive 50
xfba fb_drive 0 0 vstim vstim fb_mid sky130_fd_sc_hd__inv_2
xfbb fb_mid 0 0 vstim vstim fb sky130_fd_sc_hd__inv_2
xfbl fb vstim vstim 0 0 vstim vstim fb_flop sky130_fd_sc_hd__dfrtp_1
xfb_tap fb 0 0 vstim vstim fb_pin sky130_fd_sc_hd__clkbuf_4
cfb_pin fb_pin 0 100f

* window trim from kit inverters
vw0 trim0_source 0 0
vw1 trim1_source 0 0
xw0a trim0_source 0 0 vstim vstim trim0_n sky130_fd_sc_hd__inv_1
xw0b trim0_n 0 0 vstim vstim wtrim0 sky130_fd_sc_hd__inv_1
xw1a trim1_source 0 0 vstim vstim trim1_n sky130_fd_sc_hd__inv_1
xw1b trim1_n 0 0 vstim vstim wtrim1 sky130_fd_sc_hd__inv_1

xdut ref fb wtrim0 wtrim1 bb_late win_early win_late nflat pflat vdd 0 bbpd

* logic input loads
xlb bb_late 0 0 vdd vdd bb_late_load sky130_fd_sc_hd__inv_1
xle win_early 0 0 vdd vdd win_early_load sky130_fd_sc_hd__inv_1
xll win_late 0 0 vdd vdd win_late_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
option noinit
setplot const
let steps = 10
let tedge = 0.3n
let default = 1

* pin offset of fb against ref for a zero source offset
tran 1p 1.5n 0 2p
let vsup_now = v(vdd)[0]
set vsup = "$&vsup_now"
destroy all
setplot const
let vsup = $vsup
let half = vsup/2
tran 1p 1.5n 0 2p
meas tran tref when v(ref)=$&half rise=1
meas tran tfb when v(fb)=$&half rise=1
let pin_now = tfb - tref
set pin = "$&pin_now"
destroy all
setplot const
let pin = $pin

* flip search, bisection on the fb source offset
let code = 0
while code < 4
  set c = "$&code"
  let v0 = vsup*(code % 2)
  let v1 = vsup*floor(code/2)
  alter vw0 dc = $&v0
  alter vw1 dc = $&v1
  foreach out bb_late win_early win_late
    let lo = -250p
    let hi = 250p
    let ta = tedge + lo
    let tb = ta + 80p
    let tc = ta + 4n
    let td = tc + 80p
    alter @vfs[pwl] = [ 0 0 $&ta 0 $&tb $&vsup $&tc $&vsup $&td 0 ]
    tran 1p 1.6n 0 2p
    let state_now = v($out)[length(time)-1] gt half
    set state = "$&state_now"
    destroy all
    setplot const
    let state = $state
    let k = 0
    while k < steps
      let mid = (lo + hi)/2
      let ta = tedge + mid
      let tb = ta + 80p
      let tc = ta + 4n
      let td = tc + 80p
      alter @vfs[pwl] = [ 0 0 $&ta 0 $&tb $&vsup $&tc $&vsup $&td 0 ]
      tran 1p 1.6n 0 2p
      let now_now = v($out)[length(time)-1] gt half
      set now = "$&now_now"
      destroy all
      setplot const
      if $now eq state
        let lo = mid
      else
        let hi = mid
      end
      let k = k + 1
    end
    let flip_{$out} = ((lo + hi)/2 + pin)*1e12
  end
  let tau_early_ps_code$c = flip_bb_late - flip_win_early
  let tau_late_ps_code$c = flip_win_late - flip_bb_late
  let skew_ps_code$c = tau_late_ps_code$c - tau_early_ps_code$c
  let center_offset_ps_code$c = flip_bb_late
  print tau_early_ps_code$c tau_late_ps_code$c skew_ps_code$c center_offset_ps_code$c
  if code eq default
    let flip_center_ps = flip_bb_late
    let flip_early_ps = flip_win_early
    let flip_late_ps = flip_win_late
  end
  let code = code + 1
end

* default trim code
let v0 = vsup*(default % 2)
let v1 = vsup*floor(default/2)
alter vw0 dc = $&v0
alter vw1 dc = $&v1
let wtrim_default = default
let center_offset_ps = flip_center_ps
let tau_early_ps = flip_center_ps - flip_early_ps
let tau_late_ps = flip_late_ps - flip_center_ps
let skew_ps = tau_late_ps - tau_early_ps
print wtrim_default flip_center_ps flip_early_ps flip_late_ps
print center_offset_ps tau_early_ps tau_late_ps skew_ps

* sign, output timing and power at 50 MHz
* fb 200 ps late, then early, then late, so every output toggles; valid is the later of its two edges
let ta = tedge + 200p - pin
let tb = ta + 80p
let tc = ta + 4n
let td = tc + 80p
let te = tedge + 20n - 200p - pin
let tf = te + 80p
let tg = te + 4n
let th = tg + 80p
let ti = tedge + 40n + 200p - pin
let tj = ti + 80p
let tk = ti + 4n
let tl = tk + 80p
alter @vfs[pwl] = [ 0 0 $&ta 0 $&tb $&vsup $&tc $&vsup $&td 0 $&te 0 $&tf $&vsup $&tg $&vsup $&th 0 $&ti 0 $&tj $&vsup $&tk $&vsup $&tl 0 ]
tran 2p 60.3n 0 5p
meas tran tref2 when v(ref)=$&half rise=2
meas tran tref3 when v(ref)=$&half rise=3
meas tran bb_fall when v(bb_late)=$&half fall=1 td=20n
meas tran early_rise when v(win_early)=$&half rise=1 td=20n
meas tran late_fall when v(win_late)=$&half fall=1 td=20n
meas tran bb_rise when v(bb_late)=$&half rise=1 td=40n
meas tran early_fall when v(win_early)=$&half fall=1 td=40n
meas tran late_rise when v(win_late)=$&half rise=1 td=40n
meas tran bb_e find v(bb_late) at=40n
meas tran early_e find v(win_early) at=40n
meas tran late_e find v(win_late) at=40n
meas tran bb_l find v(bb_late) at=60.2n
meas tran early_l find v(win_early) at=60.2n
meas tran late_l find v(win_late) at=60.2n
meas tran supply avg i(vdd) from=20.3n to=60.3n
let sign_early_ok = (bb_e lt half) and (early_e gt half) and (late_e lt half)
let sign_late_ok = (bb_l gt half) and (early_l lt half) and (late_l gt half)
let valid_bb_late_ps = 1e12*(bb_fall - tref2 + bb_rise - tref3 + abs(bb_fall - tref2 - bb_rise + tref3))/2
let valid_win_early_ps = 1e12*(early_rise - tref2 + early_fall - tref3 + abs(early_rise - tref2 - early_fall + tref3))/2
let valid_win_late_ps = 1e12*(late_fall - tref2 + late_rise - tref3 + abs(late_fall - tref2 - late_rise + tref3))/2
let power_mw = -1e3*supply*vsup
print sign_early_ok sign_late_ok
print valid_bb_late_ps valid_win_early_ps valid_win_late_ps
print power_mw
.endc
.end
