# Trim controller build and tests, included by the top Makefile

IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3
NGSPICE ?= ngspice

TRIM_CTRL_SOURCE := rtl/trim_ctrl.sv
TRIM_CTRL_VVP := build/rtl/trim_ctrl.vvp
TRIM_CTRL_TESTBENCH := tests/logic/frovane_logic_tb.sv
FROVANE_MODEL_SOURCES := model/frovane_model.sv model/tt/frovane_params.svh
TRIM_CTRL_SMOKE_DECK := tests/cases/cosim_smoke.sp
TRIM_CTRL_COSIM_LINES := ip/trim_ctrl_cosim.inc
TRIM_CTRL_LOGIC_DIR ?= build/logic/frovane_logic
TRIM_CTRL_COSIM_DIR ?= build/logic/trim_ctrl_cosim
TRIM_CTRL_TIMEOUT ?= 300

.PHONY: rtl test-logic test-cosim trim-ctrl-test-logic trim-ctrl-test-cosim flow

rtl: $(TRIM_CTRL_VVP)

# Plain compile, because ivlng.so loads the ivlng VPI module itself. Only
# trim_ctrl may be a root module, since the shim takes the first one it finds.
$(TRIM_CTRL_VVP): $(TRIM_CTRL_SOURCE)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s trim_ctrl -o $@ $<

test-logic: trim-ctrl-test-logic

# The testbench runs the controller against the real-number model at tt.
trim-ctrl-test-logic: $(TRIM_CTRL_SOURCE) $(TRIM_CTRL_TESTBENCH) $(FROVANE_MODEL_SOURCES)
	$(PYTHON) benches/logic.py --out $(TRIM_CTRL_LOGIC_DIR) --check

# The deck and a copy of the cosim lines run in their own folder. $ROOT is
# replaced by a relative path because ngspice lowers the case of sim_args.
test-cosim: trim-ctrl-test-cosim

trim-ctrl-test-cosim: $(TRIM_CTRL_VVP) $(TRIM_CTRL_SMOKE_DECK) $(TRIM_CTRL_COSIM_LINES)
	mkdir -p $(TRIM_CTRL_COSIM_DIR)
	root=$$(realpath --relative-to=$(TRIM_CTRL_COSIM_DIR) .) && \
	sed 's|\$$ROOT|'"$$root"'|g' $(TRIM_CTRL_COSIM_LINES) > $(TRIM_CTRL_COSIM_DIR)/trim_ctrl_cosim.inc
	cp $(TRIM_CTRL_SMOKE_DECK) $(TRIM_CTRL_COSIM_DIR)/cosim_smoke.sp
	@cd $(TRIM_CTRL_COSIM_DIR) && result=0; \
	for run in "deck 6 0" "20 15 1"; do \
		set -- $$run; log=balance_$$1.log; status=0; define=; \
		if [ $$1 != deck ]; then define="-D balance=$$1"; fi; \
		timeout $(TRIM_CTRL_TIMEOUT) $(NGSPICE) -b $$define cosim_smoke.sp > $$log 2>&1 || status=$$?; \
		grep -E '^[a-z_]+ = ' $$log | sed "s/^/balance $$1: /"; \
		if [ $$status -ne 0 ]; then echo "balance $$1: ngspice exited with status $$status"; result=1; fi; \
		if grep -q -E 'Unable to open|mismatched XSPICE|rror' $$log; then \
			grep -E 'Unable to open|mismatched XSPICE|rror' $$log; result=1; fi; \
		for line in "first_trial = 8" "az_cycles = 2" "code = $$2" "done = 1" "fail = $$3"; do \
			grep -q -x "$$line" $$log || { echo "balance $$1: missing '$$line'"; result=1; }; \
		done; \
	done; \
	if [ $$result -ne 0 ]; then echo "cosim_smoke: FAILED"; exit 1; fi; \
	echo "cosim_smoke: passed"

# Stock OpenROAD flow and corner timing in build/flow, also the bench flow of
# signoff/frovane.toml
flow: $(TRIM_CTRL_SOURCE)
	flow/run_flow.sh
