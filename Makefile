PYTHON ?= python3
CORNER ?= tt

.PHONY: setup loop loop-behavioural tables test bench signoff clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# typical-corner closed loop on transistors
loop:
	$(PYTHON) -m brefab.bench loop --corner $(CORNER)

# the same run around the behavioural development stand-in
loop-behavioural:
	$(PYTHON) -m brefab.bench loop --corner $(CORNER) --behavioural

# one block bench: make bench DECK=benches/ring.sp CORNER=slow
bench:
	$(PYTHON) -m brefab.deck $(DECK) --corner $(CORNER)

tables:
	$(PYTHON) -m brefab.tables --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/brefab.toml

clean:
	rm -rf build
