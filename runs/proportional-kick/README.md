# proportional-kick

The loop gain read from params.proportional (fb kicked late in one run and early in another for one reference
cycle; the ring's edges 60 to 110 ns later differ by the gain times twice the kick) at several kick sizes,
standalone runs on the extracted ring with the other blocks on the schematic, 2026-12-23, on the committed
vtoi and trim table. The exploration scripts that set params.KICK and called params.proportional were not
kept, only their figures. Points are (N, band, code, trim); the model's Icp·R·k_p at the same points is 0.347
(N = 16, band 3, code 147, trim 7), 0.347 (N = 8, band 19, code 122, trim 5) and 0.376 (N = 12, band 8,
code 115, trim 7) at tt.

| corner | point | 25 ps | 50 ps | 100 ps | 200 ps |
| --- | --- | --- | --- | --- | --- |
| tt | N = 16 | 0.326 | 0.343 | 0.329 | 0.332 |
| tt | N = 8 | 0.113 | 0.442 | 0.339 | 0.341 |
| tt | N = 12 | 0.274 | 0.298 | | 0.379 |
| tt | N = 10, band 13, code 144, trim 7 (model 0.372) | | 0.357 | | |
| slow | N = 16, band 1, code 198, trim 12 (model 0.328) | | 0.304 | | 0.313 |
| slow | N = 8, band 13, code 97, trim 7 (model 0.340) | | 0.332 | | 0.348 |
| fast | N = 16, band 6, code 139, trim 5 (model 0.355) | | 0.367 | | 0.355 |
| fast | N = 8, band 28, code 141, trim 4 (model 0.355) | | 0.360 | | 0.339 |

Below 100 ps the readings scatter from 0.11 to 0.44, which is not explained. Before the kick the two runs'
ring edges already differ by about 1 ps, from their different time steps, a large share of a shift of
2 x 0.35 x 25 ps; but the integral below also came 16% high, which a difference of time steps in the ring
alone would not give. The bench uses 200 ps, where the readings agree with each other and with the model.

The same exploration saved vp and vref in the runs at tt, N = 8 (band 19, code 122, trim 7): the late run's
vp − vref less the early run's was 7.3 mV 5 ns after the kick, 2.3 mV at 20 ns and 0.24 mV at 60 ns; vref's own
difference peaked at 0.77 mV near 15 ns and fell to 0.14 mV at 60 ns; the integral of vp − vref reached
146 mV·ns by 110 ns, against 126 mV·ns for Icp(7)·R times the 100 ps of a 50 ps kick each way.
