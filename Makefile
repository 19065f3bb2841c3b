# Frovane builds and checks
PYTHON ?= python3
CONFIG := signoff/frovane.toml

.PHONY: all main test test-python signoff clean

all: rtl

include rtl/trim_ctrl.mk

# the whole circuit at typical: search, latched code, gain and noise figure
main: rtl
	signoff sim $(CONFIG) func --corner tt

test-python:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: rtl
	signoff run $(CONFIG)

test: rtl test-python test-logic test-cosim signoff

clean:
	rm -rf build/rtl build/logic build/signoff
