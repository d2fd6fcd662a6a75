# Typical parameters of the logic bench

typical_params.json holds the loop model's parameters at the typical corner, which the logic bench
(`python3 -m brefab.logic_bench logic`) closes its loops with. `make typical-params` writes it from the
block benches at tt (`python3 -m brefab.params --corner tt --json tests/cases/typical_params.json`). The
committed file was written from the schematic cells of commit b856682, before the ring was drawn; the logic
bench's cases, and the slow corner's strand that catches the first gear rule, are set around these values.
Keys that begin with an underscore or with `report_` are notes and printed figures, and the bench
ignores them. While the file carries a `_note` key, its values are typed in and not measured.
