# Frovane builds and checks
PYTHON ?= python3
CONFIG := signoff/frovane.toml

.PHONY: all deps main test test-python signoff clean

all: rtl

include rtl/trim_ctrl.mk
include layout/layout.mk

# Python packages the benches and tests import
deps:
	@$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install -q numpy
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -q pytest

# the whole circuit at typical: search, latched code, gain and noise figure
main: rtl deps
	signoff sim $(CONFIG) func --corner tt

test-python: deps
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: rtl deps
	signoff run $(CONFIG)

test: rtl test-python test-logic test-cosim signoff

clean:
	rm -rf build/rtl build/logic build/signoff

# NF against the CS stage's scale at tt, outside CI; writes doc/cs_sweep.md
.PHONY: cs-sweep
cs-sweep: deps
	$(PYTHON) benches/cs_sweep.py
