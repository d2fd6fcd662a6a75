# Recorded runs

Figures of runs that CI does not repeat, as the benches printed them. Each file's first line gives the
command that made it, whether the figures come from the schematic, an extracted layout or the model, and
the date. Failed runs are kept beside the ones that passed.

| Run | What it holds |
| --- | --- |
| blocks-tt | each block's own bench at tt as first built (schematic); superseded where a newer run of that block exists |
| loop-tt, loop-fast, loop-slow | the whole transistor loop as first built, under signoff (schematic); slow did not lock |
| loop-full-tt, loop-full-slow, loop-full-fast | the whole transistor loop in one run (`make loop-full`): before-repairs.txt with the cells and RTL of commit c175064, which neither locked nor held, with the last cycles of the logic's log; gear-rule.txt with the schematic cells of commit 6d01ded and the integrator of today, stopped at the 5.5 µs cap of then; extracted.txt with the extracted ring |
| loop2-gear | the two-run loop at the three corners once the integrator counted one-sided decisions from the first code change (the first line names the cells of each run) |
| ring-tt, ring-slow, ring-fast, ring-ss_cold, ring-ff_hot | the ring bench on the extracted ring at the corners and the two crossings: coverage at code 128, overlap, band step, supply gain, k_p, the divider at 1.15 times the top frequency, and every band's tuning (curves.txt) |
| model-extracted-tt, model-extracted-slow, model-extracted-fast | the model bench with parameters from the extracted ring and the blocks of commit 6d01ded; tt also holds the jitter estimate |
| pump-tt, pump-slow, pump-fast | the spur bench: pfd, cp and lpf at 800 MHz timing with the ring's gain (schematic); pump-tt also holds the zero-phase residual diagnostic |
| noise-attempt1 to noise-attempt4 | recorded attempts at the jitter of the ring's current sources: the jitter estimate after each change to bias, vtoi and idac (attempts 1 to 3 on the schematic ring, 4 on the extracted ring); attempts 3 and 4 hold the attempted design (design.diff) and why it was not kept, 4 also the supply step, bias settling and the model's hold at the estimate |
| jitter-tt | the jitter estimate at tt: impulse sensitivity, .noise by source, phase noise in hold through the loop; figures.txt on the schematic ring, extracted.txt on the extracted ring |
| relock-steps-tt | relock time and peak from every N to every other N at tt (`make relock-steps`): the model with the RTL under cocotb, parameters measured on the extracted ring (params.txt), with the model's random jitter and without it |
| modes | jitter (model estimate) and reference spur (spur bench) in tracking against hold, gathered from the recorded runs that table.txt names (`make modes`) |
| power-tt | the loop bench's transistor run alone at tt with an ammeter in each block's supply: power by block (extracted ring) |
| offset-tt | the offset bench's 30 mismatch samples at tt (schematic); plain-ngspice.txt the same seeds drawn without signoff's ngbehavior=hsa; fault-fb-inverters-dropped.txt the planted fault's 30 samples |
| flow | the logic through the stock OpenROAD flow on sky130hd (`make flow`): slack at slow and fast with the 5% derate, route violations, power at tt, cells, CPU time |
| release-2026-12-21 | `signoff run ... --release`: ring.txt for signoff/ring.toml (SIGNOFF PASS); brefab-stopped.txt, a release run of signoff/brefab.toml at low priority beside CI whose benches hit their wall-clock time-outs, stopped by hand and not a valid record |
| params-cpu | the model's parameter benches before and after the change that made them cheaper (merged parallel devices, KLU, no runs with vp at vref in the gain decks, a shorter timing deck): every figure side by side at tt, slow and fast, CPU by deck, and the attempts not kept |
| pump-cpu | the spur bench before and after its CPU cut (band search and k_p in one band, cases in one deck, a shorter window): figures and CPU at tt, slow and fast, the 5 ps step references, and the attempts not kept |
| ring-cpu | the ring bench's two modes before and after the change that made them cheaper: figures and CPU seconds at tt, slow and fast (ring) and at the five corners of signoff/ring.toml (fmax), the step, option and window studies, and every band's tuning at tt |
| offset-cpu | the offset bench before and after its search ran in one ngspice session: seeds 1, 2, 3, 25 and 30 and the planted fault, figures and CPU, and the attempts not kept |
| loop-cpu | the loop bench before and after its model parameters came from a band search and the tuned band alone: CPU by part at tt, the band search at slow and fast, and the model's step response on both parameter sets |
| model-cpu, jitter-cpu | the model bench and the jitter bench after the jitter estimate and the hold cases moved into a bench of their own: CPU by part at tt, the harness's cost per cycle before and after, and the estimate's cheaper forms tried and not kept |
| params-cpu2 | the model's parameter benches measuring only the ring entries each bench reads: the model bench before and after at tt, slow and fast (figures, CPU by deck, time points by sweep), the jitter bench at tt with its table for N = 16 alone, the band-margin checks, and the attempts not kept |
| jitter-cpu2 | the jitter estimate before and after its kicks ran two periods apart: figures and time points at tt, slow and fast, the spread of the impulse sensitivity over kick placements, the bench at tt, the attempts not kept, and why df/dI moves with its span (gain-span.txt) |
| offset-cpu2 | the offset bench before and after its searches started from each sampler's skew in a shorter equal-edge run: all 30 samples and the planted fault, figures, transients, time points and CPU; the samplers' apertures; step-size and read-time studies and the probe-order check |
| ring-cpu2 | the ring bench's two modes before and after it ran only the runs its figures read, on the extracted ring with its parallel devices merged: figures, CPU and time points at tt, slow, fast and the five fmax corners, the whole curves at tt, the profiles and the attempts not kept |
| pump-cpu2 | the spur bench after its decks ran in one ngspice session per circuit, the sampler search halving in step and the cases' 1 ns step cap: figures and ngspice's counts before and after at tt, fast and slow; studies.txt with the cycles before the FFT window, the step cap and the attempts not kept |
| flow-cpu2 | the flow bench before and after its CPU cut (detailed router on global routing's access points, antenna repair from flow/antenna.tcl, no metrics, IR drop or GDS merge, jemalloc and passive OpenMP waits): figures, CPU by step, the 4-thread run and the attempts not kept |
| lean-cpu2 | the model, jitter and spur benches at tt before and after the parameter decks took the extracted ring with every parallel device merged (merge_mirrored): figures, CPU and time points by deck, and the model's cases on parameters moved within their resolution |
| loop-cpu3 | the loop bench with its independent runs side by side, not kept after CI (tuning decks one setting a deck, the step response's block benches beside the tuning, the transistor run beside the settling run): the tuning of HEAD and the working tree equal to the float with the settling deck identical, the whole bench at tt equal to CI's on every figure, and the step settings of the settling deck tried and not kept (step limit, a pace node, chgtol, xtrtol, sharper count ramps) |
| model-cpu3 | the model and jitter benches' parameter decks run side by side (params.side_by_side, three threads), not kept after CI: the deck plan, wall and CPU before and after at tt and fast and the jitter bench at tt, every figure the same to the last digit and every raw file the same byte for byte |
| logic-repairs | four repairs of the logic (a DIVN write lost in relock, a calibration restart during band search, a combinational loop through hold and the band hop, a stale fb count), each case failing before and passing after; the logic bench at each stage, yosys cell counts, and the model bench at tt, slow and fast against CI (model-benches.txt) |
| noise-injection | the model's accumulating noise injected as autoregressive frequency noise with the spectrum of its estimate, and the hold margin: the jitter and model benches before and after at tt (slow and fast for the model), the spectrum test's figures, the hold cases at 17.3 and 25 ps; three-corners.txt, both benches at tt, slow and fast with the logic repairs, against CI |
| jitter-crosscheck | `make jitter-check`: the free-running extracted ring at 800 MHz with seeded noise currents standing for each group's .noise, its accumulated jitter over 1,200 cycles against the estimate's prediction for the same sources |
| bias-design7 | a fifth attempt at the ring's current sources, not adopted: design 5 of noise-attempt4 with everything past the hold at four times the current and the DAC's LSB line out of weak inversion (design.diff); the jitter estimate 13.7, 9.6 and 17.8 ps at tt, slow and fast, the ring, model and pump benches at three corners against CI, the start-up and bias wait |
| supply-step | `make supply-step`: the ring's df/f per volt after 50 mV steps and over 90 mV ramps in 10 us at tt and slow (steps alone at fast), with the free ring's drift that the two ramps' difference shows |
| rtl-behaviour | which change to rtl/ moved the settling runs: the integrator's code sequences of e27b323, cfc4ca4, 7380650 and today on the same decisions, the code pins at time 0 under d_cosim, and the settling run's logic logs at fast |
| ci-2026-12-22d | CI on a clean clone of commit b71231a (logic repairs, spectrum-shaped noise, decks one after another): every bench's figures at every corner, the planted faults, the verdicts, its wall time and schedule.txt |
| ci-2026-12-22c | CI on a clean clone of commit 29252ff, which failed: the loop and parameter benches' decks side by side, with the settling run at slow not holding by its cap; every bench's figures, the verdicts and schedule.txt |
| ci-2026-12-22b | the same for commit f18c051 (a shared sampler-window function, no figure changed): every bench's figures, the planted faults, the verdicts and schedule.txt |
| ci-2026-12-22 | every bench's figures at every corner, the planted faults and the verdicts of one run of .ci/run on a clean clone of commit 00ad1b4, with its wall time; schedule.txt, when each bench run started and ended |
| ci-2026-12-21d | every bench's figures at every corner, the planted faults and the verdicts of one run of .ci/run on a clean clone of commit a485b12, with its wall time; gain-deck-hsa.txt, the model bench's gain deck from that run rerun alone, without KLU and under ngbehavior=hsa; schedule.txt, when each bench run started and ended |
| ci-2026-12-21c | every bench's figures at every corner, the planted faults and the verdicts of one run of .ci/run on a clean clone of commit 7380650, with its wall time |
| ci-2026-12-21 | the loop bench's figures at every corner and the model bench's at slow, as one run of .ci/run on a clean clone printed them, with its wall time |
| loop2-tt, loop2-slow, loop2-fast | the two-run loop (`make loop`): settling run with the fitted oscillator and divider, ten cycles on transistors, model agreement |
| model-tt, model-slow, model-fast | the model bench: parameters from schematic benches at the corner, then the model with the logic under cocotb |
| logic | the logic bench around the model with typical parameters: figures.txt on parameters from the schematic ring, extracted-params.txt on those measured on the extracted ring at tt, with and without the first gear rule planted |
| params-tt, params-slow | the model's parameter benches alone, while the bias, pump and DAC were still changing (each file names the cells it ran on) |
| cp-tt, cp-slow, cp-fast | charge pump bench with the pump's beta and supply shares, bias lines from 10 µA sources (schematic) |
| osc-tt, osc-slow, osc-fast, osc-ss_cold, osc-ff_hot | oscillator bench from the real bias: DAC LSB and span, supply sensitivity, k_p and Icp·R·k_p (schematic) |
| osc-bands-tt | k_p in every fourth band at tt, the source of the typical gain trim table |
| osc-table-tt | the ring's frequency against code in one band (schematic) |
| osc-attempt1 to osc-attempt5 | recorded attempts at the ring's supply sensitivity at slow (1 to 3) and at a DAC that meets both its LSB and span budgets (4 and 5); the exploration decks of attempts 1 to 3 and 5 were not kept, only their figures |
| bias-tt, bias-slow, bias-fast, bias-ss_cold, bias-ff_hot | bias bench (schematic) |
| bbpd-tt, bbpd-slow, bbpd-fast, bbpd-ss_cold, bbpd-ff_hot | bang-bang detector bench after the mismatch resize (schematic) |
| bbpd-attempt1-tt to bbpd-attempt4-tt | eight fixed-seed mismatch samples of the samplers' flips for each attempt at the 10 ps random offset budget |
| idac-tt, idac-slow, idac-fast | DAC bench: code-step kick, settling and the ring's phase kick (schematic) |
| crossings | `make crossings`: every block bench at ss and −40 °C, ff and 125 °C at 1.71 V, ss with low R and C, and ff with high R and C (schematic) |
| fb-pin | fb brought out of the pll through a kit clock buffer: tests/test_pins.py failing on the pll without the pin (check-before.txt), then the loop and spur benches at tt with the pin (loop-tt.txt, pump-tt.txt; ring extracted, other blocks schematic), the detector's center trim (center-trim.txt), the loop bench at slow after it (loop-slow.txt), the bbpd block bench at tt (bbpd-tt.txt), and every corner's figures before and after (corners.txt, from ci-2026-12-22d and ci-2026-12-23b) |
| ci-2026-12-23, ci-2026-12-23b, ci-2026-12-23c | CI on clean clones of 9863452 (failed: the settling run at slow did not lock once the fb pin's buffer had moved the center offset), of 2a53555 (passed, 1338 s) and of 6f9f2f7 (passed, 1058 s, every figure as in ci-2026-12-23b): figures.txt and schedule.txt as for the earlier CI runs |
| temperature-ring | the extracted ring's tuning curves (every band at codes 0, 128 and 255) at tt, tt_cold, tt_hot, slow, ss_cold, fast and fast_hot (brefab/corners.py), from `python3 -m brefab.ring_bench ring --corner C --extracted --curves`, and their ratios between temperatures (ratios.txt, written by summarise.py; the stderr of each run was empty and is not kept) |
| temperature-reach | the temperature at which band 0 at code 255 comes down to 800 MHz at ss and 1.71 V, and band 31 at code 0 comes up to 400 MHz at ff and 1.89 V, on the ring bench's deck (reach.txt, written by reach.py; the raw points in points.json, and a check at twice the time steps in steps100.json) |
| temperature-follow | TABLE made at −40 or 125 °C, then the die moved to the other end: the logic bench's four temperature cases and the unit bench's DAC-end and neighbour-hop lines on the RTL before the band walk (before.txt, commit 78af9ee), with it (after.txt) and with the loop gain's trim table and typical parameters of 539db25 (gain-table.txt), written by cases.py |
| ci-2026-12-23d | CI on a clean clone of 92bb5f0, the band walk (passed, 1757 s; every bench at about 1.3 times the CPU seconds of ci-2026-12-23b on the same machine under another load): figures.txt and schedule.txt as for the earlier CI runs |
| gain-divides | k_p at the operating point and Icp·R·k_p at every N from 8 to 16 (`python3 -m brefab.params --corner C --extracted --divide-gains`): before/ on the vtoi and trim table of bd4150c at tt, slow and fast, with the model bench at tt and slow on them (model-tt.txt, model-slow.txt: the bandwidth rows fail); the first pass on the new vtoi at ten corners; table.py, which sets the trim table from it; check/ on the committed table; crossings/, the model's loop at the four crossings (crossing_loops.py) and the model bench at ss_cold and ff_hot (README.md) |
| gain-crossings | the loop gain at tt, slow, fast and every crossing of supply and temperature with typical, slow and fast transistors: before/, the model bench at tt, −40 °C, 1.71 and 1.89 V on the earlier pump (bandwidth at N = 16 5.61 and 5.13 MHz); shares/, the ring's gain to its current and the bias's shares at fifteen conditions, and the fit of the pump's unit line; gains/ (`make gain-table`) and table.py, which sets the trim table; loops/ (`make gain-loops`), the model's loop at N = 8 and 16 with it; after/, the model, pump and jitter benches under `signoff sim` after the change (README.md) |
| proportional-kick | the loop gain from params.proportional at kicks of 25 to 200 ps at tt, slow and fast against the model's Icp·R·k_p, and the vp and vref waveforms of one kick (README.md; the exploration scripts were not kept) |
| ci-2026-12-23e, ci-2026-12-23f | CI on clean clones of 539db25, the loop gain at the operating point (passed, 1656 s), and of 880ce8a, one helper for the decks' pin lines (passed, 1957 s, every bench figure as in ci-2026-12-23e): figures.txt and schedule.txt as for the earlier CI runs |
| ci-2026-12-24 | CI on a clean clone of b02b524, the pump's unit with its beta and supply shares and the trim table from fifteen conditions (passed, 3524 s on a machine 2 to 2.5 times slower per CPU second than that of ci-2026-12-23e): figures.txt, every bench's figures at every corner and at the rows' points at tt, −40 °C, 1.71 and 1.89 V, then the verdicts; schedule.txt, each bench run's start and end |
