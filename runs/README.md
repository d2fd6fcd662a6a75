# Recorded runs

Figures of runs that CI does not repeat, as the benches printed them. Each file's first line gives the
command that made it and whether the figures come from the schematic, an extracted layout or the model.

| Run | What it holds |
| --- | --- |
| blocks-tt | each block's own bench at tt (schematic), and the ring's frequency against code in band 6 |
| loop-tt | the closed transistor loop at tt as signoff ran it (schematic), with its CPU time and device count |
| loop-fast | the same at the fast corner |
| loop-slow | the same at the slow corner, where lock was not reached: the last cycles of the logic's log |
