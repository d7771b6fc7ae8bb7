CORNER ?= tt
RANGE ?= slow
TRIM ?= auto
PYTHON ?= python3

.PHONY: sim trim test review crossings fit check signoff layout pex model-check datasheet

sim:
	$(PYTHON) -m ladder.line sim --corner $(CORNER) --range $(RANGE) --trim $(TRIM)

trim:
	$(PYTHON) -m ladder.line trim --corner $(CORNER) --range $(RANGE)

test:
	$(PYTHON) -m pytest -q tests

review:
	$(PYTHON) benches/review.py

crossings:
	$(PYTHON) benches/crossings.py

fit:
	$(PYTHON) benches/fit_chain.py

signoff:
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH"; exit 1; }
	signoff run signoff/gyre_ladder.toml

check: test signoff

layout pex model-check datasheet:
	@echo "error: make $@ is not built yet (listed in signoff/pending)"
	@exit 1
