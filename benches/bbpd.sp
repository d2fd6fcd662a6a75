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
vrs ref_source 0 pwl(0 0 0.3n 0 0.38n {vdd} 5.3n {vdd} 5.38n 0)
rrs ref_source ref_drive 50
xrefa ref_drive 0 0 vstim vstim ref_mid sky130_fd_sc_hd__inv_2
xrefb ref_mid 0 0 vstim vstim ref sky130_fd_sc_hd__inv_4
xrefl ref vstim vstim 0 0 vstim vstim ref_flop sky130_fd_sc_hd__dfrtp_1

* feedback, pfd flip-flop load
vfs fb_source 0 pwl(0 0 0.3n 0 0.38n {vdd} 4.3n {vdd} 4.38n 0)
rfs fb_source fb_drive 50
xfba fb_drive 0 0 vstim vstim fb_mid sky130_fd_sc_hd__inv_2
xfbb fb_mid 0 0 vstim vstim fb sky130_fd_sc_hd__inv_2
xfbl fb vstim vstim 0 0 vstim vstim fb_flop sky130_fd_sc_hd__dfrtp_1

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
  let tau_early = flip_bb_late - flip_win_early
  let tau_late = flip_win_late - flip_bb_late
  echo code = $&code
  print flip_bb_late flip_win_early flip_win_late tau_early tau_late
  let code = code + 1
end
.endc
.end
