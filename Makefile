# ----------------------------------------------------------------------------
# Makefile: build, test and sign off the Haadex receiver
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/rx.toml

.PHONY: all build test pytest signoff typ-run plot-deps pattern lock clean

all: test

# generated bench inputs, checked against the committed copies
build:
	$(PYTHON) -m haadex.pattern --check

pattern:
	$(PYTHON) -m haadex.pattern

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@echo "signoff/pending:"
	@sed -e 's/^/  /' signoff/pending
	signoff run $(CONFIG)

test: pytest signoff

# the receiver at typical on the 6 uA pattern, with a plot of vin and the decisions
typ-run: plot-deps
	$(PYTHON) -m haadex.bench typ-run

# NumPy and matplotlib for the measurement package and its plots
plot-deps:
	$(PYTHON) -c 'import numpy, matplotlib' 2>/dev/null || \
	    $(PYTHON) -m pip install --quiet --root-user-action=ignore numpy matplotlib

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
