# Typical parameters of the logic bench

typical_params.json holds the loop model's parameters at the typical corner, which the logic bench
(`python3 -m brefab.logic_bench logic`) closes its loops with. `make typical-params` writes it from the
block benches at tt with the ring extracted from its layout, as every signoff bench simulates it
(`python3 -m brefab.params --corner tt --extracted --json tests/cases/typical_params.json`).

The committed file is a copy of what `python3 -m brefab.params --corner tt --extracted --json` wrote on
2026-12-21 with the cells of commit cfc4ca4; it was copied, not rerun. Against the schematic ring of commit
b856682, from which the file was first written, the bands run 9 to 20% slower at code 128, k_p is 0.220
and 0.239 /V instead of 0.234 and 0.247 /V, the DAC LSB at band 31 is 0.0509% instead of 0.0526%, and the
supply gain is 0.175 /V instead of 0.103 /V; the pump, filter, window and divider figures are unchanged.

The logic bench's cases, and the slow corner's strand that catches the first gear rule, are set around
these values: the strand's preset and start keep the frequency offsets from the lock code that they had
on the schematic ring's table. Keys that begin with an underscore or with `report_` are notes and printed
figures, and the bench ignores them. While the file carries a `_note` key, its values are typed in and not
measured.
