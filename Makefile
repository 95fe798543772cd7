# ----------------------------------------------------------------------------
# Makefile: build, test and sign off the Haadex receiver
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/rx.toml

.PHONY: all build test pytest signoff typ-run pattern layout lock clean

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
typ-run:
	$(PYTHON) -m haadex.bench typ-run

# drawn core cells: GDS under build/layout, pictures in doc/plots
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
