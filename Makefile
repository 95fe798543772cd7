# ----------------------------------------------------------------------------
# Makefile: build, test and sign off the Haadex receiver
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SHELL   := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
OUTSIDE := runs/outside_ci.toml
RECORDS := build/runs
SWEEP_CORNERS ?= typ slow
SWEEP_RAMPS   ?= 10n 30n 70n 100n 150n 1u
SWEEP_LIGHTS  ?= 10u 20u 80u 150u

.PHONY: all build test pytest signoff typ-run plot-deps pattern layout lock clean \
        sensitivity-offset-free offset-seeds crossings logic flow model-ber budget powerup-sweep \
        worst-seed

all: test

# generated bench inputs, checked against the committed copies
build: layout
	$(PYTHON) -m haadex.pattern --check

pattern:
	$(PYTHON) -m haadex.pattern

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, and a failed one fails the target after the rest have run.
signoff: build
	@echo "signoff/pending:"
	@sed -e 's/^/  /' signoff/pending
	@failed=""; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff failed:$$failed"; exit 1; fi

test: pytest signoff

# the receiver at typical on the 6 uA pattern, with a plot of vin and the decisions
typ-run: plot-deps
	$(PYTHON) -m haadex.bench typ-run

# NumPy and matplotlib for the measurement package and its plots
plot-deps:
	$(PYTHON) -c 'import numpy, matplotlib' 2>/dev/null || \
	    $(PYTHON) -m pip install --quiet --root-user-action=ignore numpy matplotlib

# ----------------------------------------------------------------------------
# Runs outside CI, recorded in doc/runs.rst
# ----------------------------------------------------------------------------

sensitivity-offset-free: build
	@mkdir -p $(RECORDS)
	signoff sim $(OUTSIDE) sens_free --corner typ --out build/signoff/sens_free \
	    | tee $(RECORDS)/sensitivity_offset_free.txt

offset-seeds: build
	@mkdir -p $(RECORDS)
	for corner in slow slow_cold; do \
	    signoff sim $(OUTSIDE) offset --corner $$corner --out build/signoff/offset_$$corner; \
	done | tee $(RECORDS)/offset_seeds.txt

crossings: build
	@mkdir -p $(RECORDS)
	for corner in fast_hot_low slow_bcs fast_wcs; do \
	    for bench in noise offset errors; do \
	        signoff sim $(OUTSIDE) $$bench --corner $$corner --out build/signoff/crossing_$$bench; \
	    done; \
	done | tee $(RECORDS)/crossings.txt

# error budget from the model's block benches at the four corners
budget: build
	@mkdir -p $(RECORDS)
	signoff sim $(OUTSIDE) budget --corner typ,slow,slow_cold,fast --out build/signoff/budget \
	    | tee $(RECORDS)/budget.txt

# Samples 1 and 2 at the four corners, each trimmed inside its own receiver
# run: a chosen seed runs only as the last of that many samples.
worst-seed: build
	@mkdir -p $(RECORDS)
	signoff sim $(OUTSIDE) worst_seed --corner typ,slow,slow_cold,fast --samples 2 -j 2 \
	    --out build/signoff/worst_seed | tee $(RECORDS)/worst_seed.txt

# configuration logic: Icarus bench and reset test, then the stock flow
logic:
	signoff sim signoff/rx.toml logic --corner typ --out build/signoff/logic

flow:
	signoff sim signoff/rx.toml flow --corner typ --out build/signoff/flow

# The model bench at typ gives the parameters, and the model then counts 1e5
# bits a point against swing with the noise term on (doc/model.rst).
MODEL_RUN := build/signoff/model

model-ber: build plot-deps
	@mkdir -p $(RECORDS)
	signoff sim signoff/rx.toml model --corner typ --out $(MODEL_RUN) > $(RECORDS)/model.txt; \
	    status=$$?; cat $(RECORDS)/model.txt; exit $$status
	$(PYTHON) -m haadex.model ber $(MODEL_RUN)/spec/model/typ/model build/model_ber > $(RECORDS)/model_ber.txt; \
	    status=$$?; cat $(RECORDS)/model_ber.txt; exit $$status

# One record per corner, ramp and light, each a 3 us record of the loop deck.
# The records are independent: make -j N runs N of them side by side.
SWEEP_RUNS := $(foreach corner,$(SWEEP_CORNERS),$(foreach ramp,$(SWEEP_RAMPS),\
                $(foreach light,$(SWEEP_LIGHTS),powerup-sweep/$(corner)_$(ramp)_$(light))))

powerup-sweep: $(SWEEP_RUNS)
	@grep -H -E "^(row|powerup_sweep) " $(patsubst powerup-sweep/%,$(RECORDS)/powerup_sweep_%.txt,$(SWEEP_RUNS)) \
	    | sed -e 's|^$(RECORDS)/||' > $(RECORDS)/powerup_sweep.txt; cat $(RECORDS)/powerup_sweep.txt

# the run's name is CORNER_RAMP_LIGHT, and corner names may hold underscores
.PHONY: $(SWEEP_RUNS)
$(SWEEP_RUNS): powerup-sweep/%: build
	@mkdir -p $(RECORDS)
	@run=$*; light=$${run##*_}; rest=$${run%_*}; ramp=$${rest##*_}; corner=$${rest%_*}; \
	echo "== powerup_sweep $$corner tramp=$$ramp imean=$$light"; \
	signoff sim $(OUTSIDE) powerup_sweep --corner $$corner --at tramp=$$ramp --at imean=$$light \
	    --out build/signoff/powerup_sweep_$$run > $(RECORDS)/powerup_sweep_$$run.txt 2>&1; \
	status=$$?; cat $(RECORDS)/powerup_sweep_$$run.txt; exit $$status

# drawn core cells: GDS under build/layout, pictures in doc/plots
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
