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
                        │    ▼                                  ▲ code[7:0]            └─► divider ─► fb ─► fbbuf ┐
                        └─► brefab_ctrl (logic at 50 MHz) ──────┴─ band, trim, p, ext, reload, cp_en, wtrim, oe   │
                             ▲ fb_clk                                                                             │
                             └─────────────────────────────────────── fb pin ◄────────────────────────────────────┘
 bias: i_gm to vtoi and cp; i_flat to ring floor, idac, cp and bbpd; vref to lpf and vtoi
```

## Results

Corners: tt (1.8 V, 27 °C), slow (ss, 1.71 V, 125 °C, high R and C) and fast (ff, 1.89 V, −40 °C, low R
and C). Every figure names its run under runs/ and its source: extracted (the ring as drawn, extracted with
its capacitance, the other blocks schematic), schematic (transistors with junction areas and estimated wire
loads), settling run (the loop with the ring and divider replaced by an oscillator and divider fitted to
them at that corner, every other block transistors), or model (the edge-by-edge loop model with parameters
from the benches at that corner, and the logic's RTL under cocotb). Rows of the specification that are not met
are listed with their reasons in `signoff/pending`.

| Figure | tt | slow | fast | Limit | Source, runs |
| --- | --- | --- | --- | --- | --- |
| Loop locks, holds and takes a 100 ps step (two-run form) | yes, lock at cycle 77 | yes, lock at cycle 82 | yes, lock at cycle 106 | yes | settling and transistor runs, ci-2026-12-24 |
| Static phase error in tracking | −15.5 ps | −11.0 ps | −13.0 ps | ±60 ps | settling run, ci-2026-12-24 |
| Detector offset, 3σ of 30 mismatch samples | −9.5 to 11.6 ps |  |  | ±60 ps at tt | schematic, ci-2026-12-23d |
| Model against transistors after a 100 ps step | 4.3% | 4.3% | 9.7% | 20% | model and settling run, ci-2026-12-24 |
| Power at 800 MHz with the 1 pF spine (of which outbuf) | 6.39 (3.57) mW | 5.76 (3.26) mW | 7.08 (3.90) mW | 14 mW at tt | transistor run, ci-2026-12-24 |
| Ring band 31 / band 0 at code 128 | 294 / 947 MHz | 231 / 835 MHz | 373 / 1067 MHz | ≤ 400 / ≥ 800 MHz | extracted, ci-2026-12-24 |
| Least band overlap, largest band step | 43.9%, 6.8% | 21.0%, 7.6% | 59.2%, 6.3% | ≥ 10%; step 7.7% (budget) | extracted, ci-2026-12-24 |
| Bandwidth at N = 8 / 16 | 4.28 / 3.74 MHz | 4.44 / 3.35 MHz | 3.40 / 3.33 MHz | 3 to 5 MHz | model, ci-2026-12-24 |
| Phase margin at N = 8 / 16 | 70.8 / 71.5° | 68.5 / 70.9° | 72.3 / 72.5° | at least 55° | model, ci-2026-12-24 |
| Bandwidth and phase margin at N = 8 / 16, tt at −40 °C with 1.71 V; with 1.89 V | 4.25 / 4.14 MHz, 71.0 / 71.4°; 4.13 / 3.42 MHz, 70.4 / 71.4° |  |  | 3 to 5 MHz, at least 55° | model, ci-2026-12-24 |
| Relock 400 to 800 MHz / 800 to 400 MHz | 1.52 / 4.12 µs | 1.84 / 2.70 µs | 2.30 / 1.54 µs | 20 µs | model, ci-2026-12-24 |
| Relock peak above the higher frequency | 6.0% | 5.1% | 6.6% | 2% | model, ci-2026-12-24 |
| Code changes in 10,000 cycles of hold with the estimated jitter, worst of 20 seeds | 651 (9 seeds never held) | 1336 | 221 (19 seeds never held) | 0 | model (jitter bench), ci-2026-12-24 |
| Hold window margin in σ of the hold jitter (an estimate) | 0.42 | 0.59 | 0.20 | 5σ (budget) | model (jitter bench), ci-2026-12-24 |
| 90 mV ramp: re-engaged, largest phase error | yes, 95 ps | lost lock, 1389 ps | yes, 89 ps | yes, 150 ps | model, ci-2026-12-24 |
| Jitter in hold / tracking, 10 kHz to 25 MHz (an estimate) | 70.6 / 61.0 ps | 54.8 / 48.4 ps | 94.8 / 79.2 ps | 12 ps in hold at tt | model (jitter bench), ci-2026-12-24 |
| Reference spur in hold / tracking | −42.6 / −55.9 dBc | −44.7 / −56.8 dBc | −41.2 / −54.6 dBc | −32 dBc | pump, detector and filter on transistors, ci-2026-12-24 |
| Ring df/f per volt of vdd at 800 MHz | 0.17 /V | 0.43 /V | −0.14 /V | 0.3 /V (budget) | extracted, ci-2026-12-24 |
| Ring df/f per volt in the 25 ns after a 50 mV step down; over a 90 mV ramp down in 10 µs, the free ring's drift included | 0.37; 0.27 /V | 0.57; 0.54 /V | 0.10 /V; not run | 0.3 /V (budget) | extracted, supply-step |
| DAC LSB at 800 MHz; Icp·R·k_p at N = 8 / 16, k_p at the lock point, the logic's trim | 0.045%, 0.370 / 0.348 | 0.033%, 0.370 / 0.309 | 0.055%, 0.332 / 0.327 | 0.075% (budget); 0.295 to 0.42 | model, ci-2026-12-24 |
| Loop gain on the transistors after a 200 ps kick of fb, N = 8 / 16; the model's against it | 0.362 / 0.337; +2.0 / +3.2% | 0.352 / 0.300; +5.3 / +3.0% | 0.350 / 0.312; −5.1 / +4.9% | within 10% | pfd, pump, filter, vtoi, idac and extracted ring, ci-2026-12-24 |
| Logic bench around the model: cases, failures | 21, 0 |  |  | 8 cases, 0 | model and RTL, ci-2026-12-24 |
| Routed logic: worst setup / hold slack over ss and ff with a 5% derate, route violations | +1.19 / +0.093 ns, 0 |  |  | ≥ 0, 0 | stock OpenROAD flow, ci-2026-12-24 |
| Analog top and logic at tt (logic by default activity) | 17.2 mW |  |  | 14 mW | transistor run and flow, ci-2026-12-24 |

The ring configuration also judges the extracted ring alone at the two crossings where it is slowest and
fastest: band 31 / band 0 at code 128 are 199 / 731 MHz at ss, −40 °C and 1.71 V, and 438 / 1186 MHz at ff,
125 °C and 1.71 V, so neither crossing covers 400 to 800 MHz yet (run ci-2026-12-23e).

The whole transistor loop in one run (`make loop-full`) is recorded in runs/loop-full-tt, loop-full-slow and
loop-full-fast. The jitter is an estimate: impulse sensitivity and .noise of each source through the model's
loop, with the ring's current sources far over their budget (design notes, Jitter estimate). The model's hold
cases inject that estimate with its spectrum (autoregressive frequency noise), and with it the loop rarely
reaches hold and changes its code when it does. A fifth attempt at the bias and the DAC reached 13.7 ps at tt in
a copy of the design, the ring's control mirror then giving 11.5 ps of it, and is recorded in runs/bias-design7,
not adopted yet. `make jitter-check` sets the estimate against a transient of the extracted ring with seeded
noise currents: 1.035 times the prediction over 100 cycles (run jitter-crosscheck).

The ring and its band bank are the one drawn block (layout/ring.py, signed off on DRC, LVS and a C-only
extraction by signoff/ring.toml); every bench of signoff/brefab.toml simulates its extraction.

![ring layout](doc/plots/ring_layout.png)

![tuning curves of the extracted ring](doc/plots/tuning_curves.png)

## Use

Set-up, from a clone of this repository on a machine with the tools listed below:

```
make setup      # Python packages of requirements.txt
make tables     # gm/ID and delay tables of the kit's devices, into tables/
```

Main job, the closed loop in its two-run form and the model bench at the typical corner, on the extracted
ring (the target draws the ring and extracts it first):

```
make loop       # prints the loop's and the model's figures; run folders build/loop/tt and build/model/tt
```

Tests:

```
make test
```

`make loop CORNER=slow` runs the same at another corner, and `make loop-full CORNER=tt` the whole transistor
loop in one run (one to two CPU hours). `make layout` draws the ring into build/gds and extracts it,
`make ring CORNER=...` runs the ring bench on the extracted ring at a corner or crossing, `make ring-curves`
records it at the three corners and draws the tuning curves, `make pump CORNER=...` runs the spur bench and
`make jitter CORNER=...` the jitter bench (the estimate with the gain trim the logic chooses, then the model's hold cases injecting it) with its phase-noise plot, `make jitter-check` the estimate's cross-check on the free-running extracted ring with seeded noise currents, `make supply-step CORNER=...` the ring's df/f per volt after 50 mV steps and over 90 mV ramps in 10 µs, `make offset SEED=N` the detector's offset bench on one mismatch sample, `make relock-steps` the relock time between every pair of N at tt, `make modes` the tables of tracking against hold, and `make flow` the logic through the stock OpenROAD flow on sky130hd (flow/config.mk, flow/constraint.sdc). `make model` and `make logic` run the model bench and the
logic bench alone, `make bench DECK=benches/cp.sp CORNER=slow` one block bench, `make crossings` every block bench at the
crossings of the corners, `make gain-table` the pump currents and k_p at every N at the corners and every crossing of supply and temperature with the trim table set from them, `make gain-loops` the model's loop at N = 8 and 16 at the same conditions, and `make typical-params` writes the typical parameters of the logic bench
(tests/cases/typical_params.json) from the parameter benches at tt on the extracted ring. `make loop-behavioural` closes the whole
loop around the behavioural stand-in in dev/, a development aid that is never part of a sign-off run.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim for Icarus (ivlng), Icarus Verilog 13, Yosys
with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130A kit under `$PDK_ROOT`, Python 3.11 with the packages of
requirements.txt (cocotb and gdstk among them), and `signoff`, the sign-off command of this machine. `signoff run
signoff/brefab.toml` judges every row of the specification at every corner; its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
on the pending list. `signoff run signoff/ring.toml` signs off the drawn ring on DRC, LVS and extraction.
CI (`.ci/run`) installs the Python packages, runs the tests, draws the ring, then runs signoff on each
configuration in signoff/, and prints its wall time. CI on a clean clone of commit b02b524 (run ci-2026-12-24)
passed its 637 tests, ended SIGNOFF OPEN for signoff/brefab.toml (33 of 38 rows met) with its three planted
faults caught and SIGNOFF OPEN for signoff/ring.toml (the range rows at the two crossings) with its layout
fault caught, and took 3524 s on 8 cores with nothing else running. That machine ran every bench 2 to 2.5
times slower per CPU second than the one of runs ci-2026-12-23e and -f, where the commit before took 1656 and
1957 s. The flow and the three loop benches started first, the loop benches ended at 2134 to 2439 s of the
2440 s that signoff's spec checks took (runs/ci-2026-12-24/schedule.txt), and the planted faults took 934 s
more. A run with the loop and parameter benches' decks side by side was slower and failed at slow (run
ci-2026-12-22c, runs loop-cpu3 and model-cpu3). CPU seconds of each bench in run ci-2026-12-24, per corner
(tt, slow, fast), against its budget:

| Bench | CPU seconds a corner | Budget |
| --- | --- | --- |
| loop | 1941, 1890, 2209 (of them the settling run 1123, 1093, 1331) | 600 |
| model | 486, 498, 609 (of them the parameter benches 249, 262, 349 and the kick runs 211, 210, 235); 425 and 439 at tt, −40 °C, 1.71 and 1.89 V | 360 |
| jitter | 379, 376, 365 (parameter benches 180, 170, 190) | 480 |
| ring | 170, 150, 195 | 300 |
| pump | 184, 179, 231 | 180 |
| offset | 862 over its 30 samples | 600 over 30 |
| flow | 2850 on 4 threads, once, beside the rest (9,867 cells) | what the stock flow takes |
| logic | 106, once (21 cases) | |

The benches that are over their budgets are listed in signoff/pending (bench_cpu).

## Repository

| Folder | Contents |
| --- | --- |
| analog/ | one SPICE subcircuit a block, leaf blocks and the levels above them (divider, bbpd, pll) |
| benches/ | ngspice benches of the blocks, and the Verilog around the logic in the loop bench |
| layout/ | the gdstk script that draws the ring and its band bank |
| flow/ | the stock OpenROAD flow's configuration and constraints for the logic, and its figures script |
| rtl/ | control logic, top module brefab_ctrl |
| brefab/ | Python: benches, parameter benches, the loop model, the cocotb harness, measurements, raw-file reader, device tables, plots |
| tests/ | pytest tests, known-answer cases and typical parameters in tests/cases/, planted faults in tests/faults/ |
| signoff/ | signoff configurations (brefab.toml for the IP, ring.toml for the drawn ring), the locked rows, and the pending list |
| runs/ | recorded figures of runs that CI does not repeat |
| doc/ | datasheet, registers, design review and design notes |
| dev/ | behavioural stand-in of the pll used to develop the loop bench |
| tables/ | gm/ID and delay tables, generated by brefab/tables.py |
