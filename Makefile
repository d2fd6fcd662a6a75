PYTHON ?= python3
CORNER ?= tt
SEED ?= 1

.PHONY: setup tables layout loop loop-full loop-behavioural model logic ring ring-curves pump jitter jitter-check supply-step offset relock-steps modes flow typical-params crossings gain-table gain-loops bench test signoff clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

tables:
	$(PYTHON) -m brefab.tables --corner $(CORNER)

# the drawn ring: build/gds/ring.gds, then its extraction into build/extracted/ring.spice
layout:
	$(PYTHON) layout/ring.py
	signoff extract signoff/ring.toml

# main job: the loop in its two-run form and the model bench at one corner
loop: layout
	$(PYTHON) -m brefab.bench loop --corner $(CORNER) --extracted
	$(PYTHON) -m brefab.model_bench --corner $(CORNER) --extracted

# the whole transistor loop with the extracted ring, about 70 cpu minutes a corner
loop-full: layout
	$(PYTHON) -m brefab.bench loop-full --corner $(CORNER) --extracted

# the same run around the behavioural development stand-in
loop-behavioural:
	$(PYTHON) -m brefab.bench loop-full --corner $(CORNER) --behavioural

model: layout
	$(PYTHON) -m brefab.model_bench --corner $(CORNER) --extracted

logic:
	$(PYTHON) -m brefab.logic_bench logic

# ring bench on the extracted ring at one corner or crossing
ring: layout
	$(PYTHON) -m brefab.ring_bench ring --corner $(CORNER) --extracted

# tuning curves of every band at the three corners, recorded under runs/ring-* and drawn into doc/plots
ring-curves: layout
	for corner in tt slow fast; do \
	  mkdir -p runs/ring-$$corner && \
	  $(PYTHON) -m brefab.ring_bench ring --corner $$corner --extracted --curves runs/ring-$$corner/curves.txt \
	    > runs/ring-$$corner/figures.txt || exit 1; \
	done
	$(PYTHON) -m brefab.plots curves tt=runs/ring-tt/curves.txt,slow=runs/ring-slow/curves.txt,fast=runs/ring-fast/curves.txt \
	  doc/plots/tuning_curves.png --label "extracted ring, vp at vref (runs ring-tt, ring-slow, ring-fast)"

# pump spur bench at one corner
pump: layout
	$(PYTHON) -m brefab.pump_bench --corner $(CORNER) --extracted

# the free-running extracted ring at 800 MHz with seeded noise currents of its largest sources, its accumulated
# jitter against the jitter estimate's formula for the same currents, recorded under runs/jitter-crosscheck
jitter-check:
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) -m brefab.jitter_check --corner tt --extracted \
	  --out build/jitter-check/tt --record runs/jitter-crosscheck

# the ring's df/f per volt while vdd steps by 50 mV and ramps by 90 mV over 10 us, recorded under runs/supply-step
supply-step: layout
	$(PYTHON) -m brefab.supply_step --corner $(CORNER) --extracted --ramps

# detector offset of one mismatch sample at tt: make offset SEED=7 (signoff draws samples 1 to 30)
offset:
	$(PYTHON) -m brefab.offset_bench --corner tt --seed $(SEED)

# jitter bench at one corner: the estimate with the RTL's trim, the hold cases and the phase-noise plot
jitter: layout
	$(PYTHON) -m brefab.jitter_bench --corner $(CORNER) --extracted --plot doc/plots/phase_noise_$(CORNER).png

# relock time against step size at tt, parameters measured on the extracted ring
relock-steps: layout
	mkdir -p build/modes
	$(PYTHON) -m brefab.params --corner tt --extracted --out build/modes/params-tt --json build/modes/params-tt.json
	$(PYTHON) -m brefab.relock_steps --params build/modes/params-tt.json \
	  --source "parameters measured on the extracted ring at tt" --out runs/relock-steps-tt --plot doc/plots/relock_steps.png

# jitter and spur in tracking against hold, from the recorded runs
modes:
	$(PYTHON) -m brefab.mode_tables --out runs/modes --plot doc/plots/modes.png

# the logic through the stock OpenROAD flow on sky130hd, in build/flow
flow:
	$(PYTHON) -m brefab.flow_bench

# typical parameters of the logic bench, measured at tt on the extracted ring
typical-params: layout
	$(PYTHON) -m brefab.params --corner tt --extracted --json tests/cases/typical_params.json

# each block's shortest bench at the crossings, recorded under runs/crossings
crossings:
	$(PYTHON) -m brefab.crossings

# k_p at every N and the pump's currents at the corners and every crossing of supply and temperature, recorded
# under runs/gain-crossings/gains, then the trim table that rtl/gain_trim.sv holds
gain-table: layout
	$(PYTHON) -m brefab.gain_sweep gains --jobs 8
	$(PYTHON) runs/gain-crossings/table.py

# the model's loop at N = 8 and 16 with the RTL's trims at the same corners, recorded under runs/gain-crossings/loops
gain-loops: layout
	$(PYTHON) -m brefab.gain_sweep loops --jobs 8

# one block bench: make bench DECK=benches/ring.sp CORNER=slow
bench:
	$(PYTHON) -m brefab.deck $(DECK) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/brefab.toml

clean:
	rm -rf build
