PYTHON ?= python3
CORNER ?= tt

.PHONY: setup tables loop loop-full loop-behavioural model logic typical-params crossings bench test signoff clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

tables:
	$(PYTHON) -m brefab.tables --corner $(CORNER)

# main job: the loop in its two-run form and the model bench at one corner
loop:
	$(PYTHON) -m brefab.bench loop --corner $(CORNER)
	$(PYTHON) -m brefab.model_bench --corner $(CORNER)

# the whole transistor loop, about 70 cpu minutes a corner
loop-full:
	$(PYTHON) -m brefab.bench loop-full --corner $(CORNER)

# the same run around the behavioural development stand-in
loop-behavioural:
	$(PYTHON) -m brefab.bench loop-full --corner $(CORNER) --behavioural

model:
	$(PYTHON) -m brefab.model_bench --corner $(CORNER)

logic:
	$(PYTHON) -m brefab.logic_bench logic

# typical parameters of the logic bench, measured at tt
typical-params:
	$(PYTHON) -m brefab.params --corner tt --json tests/cases/typical_params.json

# each block's shortest bench at the crossings, recorded under runs/crossings
crossings:
	$(PYTHON) -m brefab.crossings

# one block bench: make bench DECK=benches/ring.sp CORNER=slow
bench:
	$(PYTHON) -m brefab.deck $(DECK) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/brefab.toml

clean:
	rm -rf build
