# Brefab

Brefab is a hybrid clock PLL IP for the network-on-chip fabric of a switch chip, in SKY130 at
1.8 V ± 5% from -40 to 125 °C. It multiplies a 50 MHz reference by N = 8 to 16 into 400 to 800 MHz
and drives a fabric clock spine modelled as 1 pF. A tri-state PFD and charge pump drive a resistor
(the proportional path). A sense-amplifier bang-bang detector drives a digital accumulator and an
8-bit current DAC (the integral path), which freezes once the loop is locked (hold) and is re-engaged
by a phase-window monitor. The oscillator is a five-stage current-starved ring with a 5-bit MIM band
bank, fed back through a 2/3-cell divider. The control logic is synthesisable SystemVerilog clocked
by the reference.

```
 ref_in ─ refbuf ─ ref ─┬─────────► pfd ─ up/dn ─► cp ─► vp ─┬─ lpf (17 kΩ to vref, 0.65 pF)
                        │            ▲                       └─► vtoi ──┐ ictl
                        ├─► bbpd ◄── fb                                 ├─► ring ─ osc ─┬─► outbuf ─► clk_out (1 pF)
                        │    │ bb_late, win_early, win_late    idac ────┘  band[4:0]   │
                        │    ▼                                  ▲ code[7:0]            └─► divider ─► fb
                        └─► brefab_ctrl (logic at 50 MHz) ──────┴─ band, trim, p, ext, reload, cp_en, wtrim, oe
 bias: i_gm to vtoi; i_flat to ring floor, idac, cp and bbpd; vref to lpf and vtoi
```

## Results

Figures at the typical corner (tt, 1.8 V, 27 °C). Each names the run that made it; every one comes
from the schematic (transistors with junction areas and estimated wire loads), none from a model or
an extracted layout yet. The binding rows of the specification that are not met yet are listed in
`signoff/pending`.

| Figure | Value | Limit or budget | Run |
| --- | --- | --- | --- |
| Closed loop at N = 16 locks, enters hold and holds through a 100 ps reference step (lock_typical) | yes | yes | loop-tt |
| Reference cycles from pump enable to lock, and to hold | 80, 112 |  | loop-tt |
| Phase error at the first comparison | 1068 ps | about 1 ns | loop-tt |
| Static phase error, mean of the last 40 cycles of the 1/256 gear | 11.3 ps | ±60 ps with the detector offset | loop-tt |
| Code frozen in hold, against the preset | 103 (-3.4 LSB) |  | loop-tt |
| Power at 800 MHz in hold with the 1 pF spine, analog blocks (of which outbuf) | 5.89 mW (3.56 mW) | at most 14 mW | loop-tt |
| fb high time | 9.8 ns | at least 4 ns | loop-tt |
| Peak phase error after the 100 ps step | -141 ps |  | loop-tt |
| CPU time of the loop transient, kit device instances in pll | 67 min, 655 | 25 min planned | loop-tt |
| PFD reset pulse | 0.46 ns | 0.3 to 1.1 ns | blocks-tt, pfd |
| Window τw early / late, center sampler offset | 70.3 / 69.8 ps, 1.0 ps | 55 to 90 ps | blocks-tt, bbpd |
| k_p over vref ± 0.3 V | 0.227 /V | 0.25 /V ± 30% | blocks-tt, osc |
| Pump current at trim 8, worst up/down mismatch | 79.0 µA, 4.1% | 80 µA, 3% | blocks-tt, cp |
| Output edges into 1 pF at 800 MHz (20 to 80%) | 104 / 74 ps | at most 150 ps | blocks-tt, outbuf |

The same signoff run locked the loop at the fast corner as well (run loop-fast, schematic: static phase
error -5.1 ps, 6.86 mW),
but not at the slow corner, where the gear ladder left the code one threshold above the lock code; the
design notes give the case.

## Use

Set-up, from a clone of this repository on a machine with the tools listed below:

```
make setup      # Python packages of requirements.txt
make tables     # gm/ID and delay tables of the kit's devices, into tables/
```

Main job, the closed transistor loop at the typical corner:

```
make loop       # prints the loop's figures; its run folder is build/loop/tt
```

Tests:

```
make test
```

`make bench DECK=benches/cp.sp CORNER=slow` runs one block bench at one corner, and
`make loop CORNER=fast` runs the loop at another corner. `make loop-behavioural` closes the same
bench around the behavioural stand-in in dev/, which is a development aid and never part of a
sign-off run.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim for Icarus (ivlng), Icarus Verilog 13, Yosys
with read_slang, the SKY130A kit under `$PDK_ROOT`, Python 3.11 with the packages of
requirements.txt, and `signoff`, the sign-off command of this machine. `signoff run
signoff/brefab.toml` judges every row of the specification at every corner; its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
on the pending list. CI (`.ci/run`) installs the Python packages, runs the tests and then signoff on
each configuration in signoff/. A CI run takes about 80 minutes, over the 30 minutes aimed at, because
the transistor loop takes about 70 CPU minutes at each corner; the three corners run side by side.

## Repository

| Folder | Contents |
| --- | --- |
| analog/ | one SPICE subcircuit a block, leaf blocks and the levels above them (divider, bbpd, pll) |
| benches/ | ngspice benches of the blocks, and the Verilog around the logic in the loop bench |
| rtl/ | control logic, top module brefab_ctrl |
| brefab/ | Python: bench program, measurements, raw-file reader, device tables, plots |
| tests/ | pytest tests, known-answer cases in tests/cases/ |
| signoff/ | signoff configuration, the locked rows, and the pending list |
| runs/ | recorded figures of runs that CI does not repeat |
| doc/ | datasheet, registers, design review and design notes |
| dev/ | behavioural stand-in of the pll used to develop the loop bench |
| tables/ | gm/ID and delay tables, generated by brefab/tables.py |
