# Every target runs from the project's own virtual environment under build/, so that a system Python that is
# externally managed (PEP 668) is never installed into. SYSTEM_PYTHON makes the environment and nothing else.
SYSTEM_PYTHON ?= python3
VENV ?= build/venv
PYTHON = $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
CORNER ?= tt
CORES ?= 8
CASES ?= tests/cases/logic

.PHONY: install test loop model noise ring pump logic logic-smoke rtl reset-test table signoff clean

$(PYTHON):
	$(SYSTEM_PYTHON) -m venv $(VENV)

install: $(PYTHON)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'

test: install
	$(PYTHON) -m pytest -q

# sign-off benches at one corner
ring pump: install
	signoff sim signoff/pll.toml $@ --corner $(CORNER)

loop: install
	BAIZE_CORNER=$(CORNER) $(PYTHON) -m baize.loopbench

model: install
	BAIZE_CORNER=$(CORNER) $(PYTHON) -m baize.model --step

# standby and wake of the whole transistor loop at N = 16, beside the model on the same pins; not in CI
# (about 11 CPU minutes at tt; it reads build/model/CORNER/fits.json, so run make model at the corner first)
.PHONY: wake
wake: install
	BAIZE_CORNER=$(CORNER) $(PYTHON) -m baize.wake

# each block's shortest bench at the crossings of the specification's ranges, then the drift run; not in CI
# (about 2.5 CPU hours, one ngspice run a core; finished runs under build/crossings are kept)
.PHONY: crossings
crossings: install
	$(PYTHON) -m baize.crossings -j $(CORES)

noise: install
	BAIZE_CORNER=$(CORNER) $(PYTHON) -m baize.noise

# the whole sign-off into build/signoff/pll, with a record of the commit it ran on beside its report
signoff: install
	$(PYTHON) -m baize.study signoff -j $(CORES)

# every margin at cwire = 0.15 and 0.30 fF into doc/wire_loads.rst, one ngspice run a core; not in CI (about 7.3 CPU
# hours a load). SIGNOFF_RUN=build/signoff/pll takes the 0.15 fF side from a make signoff run of the same commit.
SIGNOFF_RUN ?=
.PHONY: wireloads
wireloads: install
	$(PYTHON) -m baize.wireloads -j $(CORES) $(if $(SIGNOFF_RUN),--signoff $(SIGNOFF_RUN))

# the pump-code table from the model's fits at the three corners (run make model at each first)
table: install
	$(PYTHON) -m baize.codes build/model/tt/fits.json build/model/ss/fits.json build/model/ff/fits.json
	$(PYTHON) -m baize.table

# control logic
RTL_FILES = $(addprefix rtl/,pump_table.sv sync2.sv fb_counter.sv fb_sampler.sv lock_detector.sv ctrl_sequencer.sv \
	ctrl_registers.sv pll_ctrl.sv)
SYNTH_CHECK = read_slang $(RTL_FILES) --top pll_ctrl; hierarchy -check -top pll_ctrl; proc; \
	select -assert-none t:$$dlatch t:$$adlatch t:$$sr; synth -top pll_ctrl; check -assert

rtl: install
	$(PYTHON) -m baize.table
	verilator --lint-only -Wall --top-module pll_ctrl $(RTL_FILES)
	yosys -q -p '$(SYNTH_CHECK)'

reset-test:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/reset_tb.vvp -s reset_tb $(RTL_FILES) bench/logic/reset_tb.sv
	vvp -n build/logic/reset_tb.vvp

logic: install
	$(PYTHON) -m baize.logic cases $(CASES)

logic-smoke: install
	$(PYTHON) -m baize.logic smoke

# pll_ctrl through the stock OpenROAD flow into build/flow/run, timed at the slow and fast corners
.PHONY: flow
flow: install
	$(PYTHON) -m baize.flow

# ring frequency against vctrl in every band at tt, ss and ff for the tuning plot; not in CI
# (one ngspice run at a time: 20, 25 and 25 CPU minutes at tt, ss and ff)
.PHONY: tuning
tuning: install
	for corner in tt ss ff; do \
		$(PYTHON) -m baize bench/tuning.sp --corner $$corner --out build/tuning/$$corner || exit 1; \
	done

# PNGs under doc/plots from a sign-off run folder, the tuning runs and the wake run; MODEL_COMMIT is the commit
# whose model/ the sign-off run used, for the cold lock that is run again
RUNS ?= build/signoff/pll
MODEL_COMMIT ?= HEAD
.PHONY: plots
plots: install
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[plots]'
	$(PYTHON) -m baize.plots --runs $(RUNS) --model-commit $(MODEL_COMMIT)

clean:
	rm -rf build
