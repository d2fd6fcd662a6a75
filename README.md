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

Corners: tt (1.8 V, 27 °C), slow (ss, 1.71 V, 125 °C, high R and C) and fast (ff, 1.89 V, −40 °C, low R
and C). Every figure names its run under runs/ and its source: schematic (transistors with junction areas and
estimated wire loads), settling run (the loop with the ring and divider replaced by an oscillator and divider
fitted to them at that corner, every other block transistors), or model (the edge-by-edge loop model with
parameters from schematic benches at that corner, and the logic's RTL under cocotb). Nothing is extracted yet.
Rows of the specification that are not met are listed with their reasons in `signoff/pending`.

| Figure | tt | slow | fast | Limit | Source, runs |
| --- | --- | --- | --- | --- | --- |
| Loop locks, holds and takes a 100 ps step (two-run form) | yes, lock at cycle 76 | no lock in 290 cycles (CI); lock at cycle 85 standalone (loop2-slow) | yes, lock at cycle 76 | yes | settling and transistor runs, ci-2026-12-21 |
| Static phase error in tracking | −11.0 ps | −7.6 ps (loop2-slow) | −12.2 ps | ±60 ps | settling run, ci-2026-12-21 |
| Model against transistors after a 100 ps step | 12.7% | 8.2% (loop2-slow) | 16.0% | 20% | model and settling run, ci-2026-12-21 |
| Power at 800 MHz with the 1 pF spine (of which outbuf) | 6.23 (3.57) mW | 5.57 (3.26) mW | 6.91 (3.90) mW | 14 mW at tt | transistor run, ci-2026-12-21 |
| Bandwidth at N = 8 / 16 | 3.45 / 3.42 MHz | 3.45 / 3.43 MHz | 3.34 / 3.43 MHz | 3 to 5 MHz | model, model-* |
| Phase margin at N = 8 / 16 | 70.9 / 71.5° | 69.2 / 69.6° | 71.5 / 72.3° | at least 55° | model, model-* |
| Relock 400 to 800 MHz / 800 to 400 MHz | 2.72 / 1.54 µs | 4.66 / 50 µs (not settled) | 2.14 / 1.64 µs | 20 µs | model, model-* |
| Code changes in 10,000 cycles of hold, worst of 20 seeds | 0 | 0 | 0 | 0 | model, model-* |
| 90 mV ramp: re-engaged, largest phase error | yes, 103 ps | lost lock near a guard, 1596 ps | yes, 99 ps | yes, 150 ps | model, model-* |
| Pump up/down mismatch, vp 0.6 to 1.2 V | 1.92% | 2.15% | 2.68% | 3% (budget) | schematic, cp-* |
| Window τw early / late at the default trim | 70.3 / 69.3 ps | 78.1 / 78.1 ps | 67.4 / 65.4 ps | 60 to 90 ps (budget) | schematic, bbpd-* |
| DAC LSB (worst band) and span | 0.061%, 11.5 to 13.4% | 0.051%, 9.1 to 11.4% | 0.069%, 13.9 to 15.1% | 0.075%, 17 to 19% (budget) | schematic, osc-* |
| Ring df/f per volt of vdd at 800 MHz | 0.11 /V | 0.38 /V | −0.22 /V | 0.3 /V (budget) | schematic, osc-* |
| Logic bench around the model: cases, failures | 17, 0 | | | 8 cases, 0 | model and RTL, logic |

The whole transistor loop in one run (`make loop-full`) is recorded in runs/loop-full-tt, loop-full-slow and
loop-full-fast. The range, jitter and spur rows wait for the drawn ring, and the detector offset and the
logic's flow for their benches.

## Use

Set-up, from a clone of this repository on a machine with the tools listed below:

```
make setup      # Python packages of requirements.txt
make tables     # gm/ID and delay tables of the kit's devices, into tables/
```

Main job, the closed loop in its two-run form and the model bench at the typical corner:

```
make loop       # prints the loop's and the model's figures; run folder build/loop/tt
```

Tests:

```
make test
```

`make loop CORNER=slow` runs the same at another corner, and `make loop-full CORNER=tt` the whole transistor
loop in one run (about 90 CPU minutes). `make model` and `make logic` run the model bench and the logic bench
alone, `make bench DECK=benches/cp.sp CORNER=slow` one block bench, `make crossings` every block bench at the
crossings of the corners, and `make typical-params` writes the typical parameters of the logic bench
(tests/cases/typical_params.json) from the parameter benches at tt. `make loop-behavioural` closes the whole
loop around the behavioural stand-in in dev/, a development aid that is never part of a sign-off run.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim for Icarus (ivlng), Icarus Verilog 13, Yosys
with read_slang, the SKY130A kit under `$PDK_ROOT`, Python 3.11 with the packages of
requirements.txt (cocotb among them), and `signoff`, the sign-off command of this machine. `signoff run
signoff/brefab.toml` judges every row of the specification at every corner; its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
on the pending list. CI (`.ci/run`) installs the Python packages, runs the tests and then signoff on
each configuration in signoff/, and prints its wall time. The last CI run on a clean clone (commit c15682e) ended
SIGNOFF OPEN with both planted faults caught and took 1339 s on 8 cores (run ci-2026-12-21). The loop bench takes 900 to
1020 CPU seconds a corner, the model bench about 210 and the logic bench about 50.

## Repository

| Folder | Contents |
| --- | --- |
| analog/ | one SPICE subcircuit a block, leaf blocks and the levels above them (divider, bbpd, pll) |
| benches/ | ngspice benches of the blocks, and the Verilog around the logic in the loop bench |
| rtl/ | control logic, top module brefab_ctrl |
| brefab/ | Python: benches, parameter benches, the loop model, the cocotb harness, measurements, raw-file reader, device tables, plots |
| tests/ | pytest tests, known-answer cases and typical parameters in tests/cases/, planted faults in tests/faults/ |
| signoff/ | signoff configuration, the locked rows, and the pending list |
| runs/ | recorded figures of runs that CI does not repeat |
| doc/ | datasheet, registers, design review and design notes |
| dev/ | behavioural stand-in of the pll used to develop the loop bench |
| tables/ | gm/ID and delay tables, generated by brefab/tables.py |
