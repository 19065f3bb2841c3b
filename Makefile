# Frovane builds and checks
PYTHON ?= python3
CONFIG := signoff/frovane.toml

.PHONY: all deps main test test-python signoff signoff-core clean

all: rtl

include rtl/trim_ctrl.mk
include layout/layout.mk

# Python packages the benches and tests import
deps:
	@$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install -q numpy
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -q pytest

# the whole circuit at typical: search, latched code, gain and noise figure
main: rtl deps layout
	signoff sim $(CONFIG) func --corner tt

test-python: deps
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# the benches simulate the extracted drawn core, so the layout is built first
signoff: rtl deps layout
	signoff run $(CONFIG)

# the drawn core alone: DRC, LVS, extraction and its supply current
signoff-core: layout
	signoff run signoff/core.toml

test: rtl test-python test-logic test-cosim signoff-core signoff

clean:
	rm -rf build/rtl build/logic build/signoff

# NF against the CS stage's scale at tt, outside CI; writes doc/cs_sweep.md
.PHONY: cs-sweep
cs-sweep: deps
	$(PYTHON) benches/cs_sweep.py

# node transfer functions and noise shares at tt, outside CI; writes doc/node_record.md
.PHONY: node-record
node-record: deps
	$(PYTHON) benches/node_record.py

# the shortest benches at the crossings of the specification's ranges, outside CI; figures in build/crossings
# A missed row at a crossing is a finding to record, so make carries on to the next crossing.
CROSSING_BENCHES := sparam stab startup oppoint balance
.PHONY: crossings
crossings: rtl deps layout
	-signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner ss_cold --at vdd=1.32 --out build/crossings/ss_1v32_cold
	-signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner ff_cold --at vdd=1.08 --at temp=105 --out build/crossings/ff_1v08_hot
	-signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner ss_passive_bcs --out build/crossings/ss_passive_bcs
	-signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner ff_passive_wcs --out build/crossings/ff_passive_wcs
