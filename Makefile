CORNER ?= tt
RANGE ?= slow
TRIM ?= auto
PYTHON ?= python3
CORNERS ?= tt ss ff

.PHONY: sim trim test review crossings fit bias-loop mismatch-fast check signoff layout extract pex model-check model-fit \
	record datasheet cold-start range-step tracking tracking-variants

sim:
	$(PYTHON) -m ladder.line sim --corner $(CORNER) --range $(RANGE) --trim $(TRIM)

trim:
	$(PYTHON) -m ladder.line trim --corner $(CORNER) --range $(RANGE)

test:
	$(PYTHON) -m pytest -q tests

review:
	$(PYTHON) benches/review.py

# c1, c5, c6, c10 and c15 against c20 at the corners and crossings, real and ideal starvers, schematic
tracking:
	$(PYTHON) benches/tracking.py

# cell variants on copies of the cells, each refitted at tt, then tt, ss and ff (DESIGNS=name ..., default all)
tracking-variants:
	$(PYTHON) benches/tracking_variants.py $(DESIGNS)

crossings: extract
	$(PYTHON) benches/crossings.py

fit:
	$(PYTHON) benches/fit_chain.py

# loop gain of bias_dac's reference loop, cut at the follower's gate, at the corners and crossings
bias-loop:
	$(PYTHON) benches/bias_loop.py

# the mismatch bench once in the fast range, outside CI
mismatch-fast: extract
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH"; exit 1; }
	signoff sim signoff/gyre_ladder.toml mismatch --corner tt --at rng=1 --out build/mismatch_fast
	cp build/mismatch_fast/spec/values.csv runs/mismatch_fast.csv

# the drawn chain first, then the whole line, which simulates the chain as extracted
signoff: extract
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH"; exit 1; }
	status=0; \
	signoff run signoff/chain.toml || status=1; \
	signoff run signoff/gyre_ladder.toml || status=1; \
	exit $$status

check: test signoff

layout:
	@command -v klayout >/dev/null || { echo "error: klayout is not on PATH"; exit 1; }
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/chain.py
	$(PYTHON) layout/rules.py build/gds/chain.gds

# magic's netlist of the drawn chain, then its parallel fingers as one device each, which the
# sign-off configurations simulate
extract: layout
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH"; exit 1; }
	signoff extract signoff/chain.toml chain
	$(PYTHON) layout/merge_fingers.py build/extracted/chain.spice build/extracted/chain_merged.spice

# wiring capacitance of every net, coupling counted on both sides
pex: extract
	@awk '/^C/ { value = $$4 + 0; total += value; net[$$2] += value; net[$$3] += value } \
	    END { if (total <= 0) { print "error: no wiring capacitance in build/extracted/chain.spice"; exit 1 } \
	          for (name in net) if (name ~ /^(IN|N[0-9]+|VCTRLP|VCTRLN|xc[0-9]+_x|xload_x)$$/) printf "%-8s %7.2f fF\n", name, net[name] * 1e15 | "sort -V"; \
	          close("sort -V"); printf "total    %7.2f fF\n", total * 1e15 }' build/extracted/chain.spice

# the line model fitted at tt, ss and ff in both ranges on the extracted chain, recorded for the sar bench
model-fit: extract
	@command -v openvaf >/dev/null || { echo "error: openvaf is not on PATH"; exit 1; }
	for corner in tt ss ff; do for range in slow fast; do \
	    $(PYTHON) benches/model_line.py --corner $$corner --range $$range --no-sweep \
	        --folder build/model_fit/$${corner}_$$range || exit 1; done; done
	$(PYTHON) benches/model_fit.py build/model_fit

# the line model against the extracted transistors at one corner
model-check: extract
	@command -v openvaf >/dev/null || { echo "error: openvaf is not on PATH"; exit 1; }
	$(PYTHON) benches/model_line.py --range $(RANGE) --corner $(CORNER)

# trim_sar in d_cosim around the extracted transistor line, from a cold start and through a range step
cold-start: extract
	$(PYTHON) benches/sar_cold_start.py cold-start --corners $(CORNERS)

range-step: extract
	$(PYTHON) benches/sar_cold_start.py range-step --corners $(CORNERS)

# the figures of the last whole sign-off run into runs/signoff, for the commit that was run (COMMIT=...)
record:
	$(PYTHON) benches/record_run.py $(if $(COMMIT),--commit $(COMMIT))

datasheet: layout
	$(PYTHON) doc/datasheet.py
