# ----------------------------------------------------------------------------
# Makefile  set-up, build, tests and signoff of DAPLO
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/daplo.toml
# Seven benches at once on 8 cores: bench osc runs one ngspice at a time in
# CI, and bench loop, which starts in the first wave and is the longest, two.
JOBS    ?= 7
TOOLS   := ngspice iverilog vvp yosys $(SIGNOFF)

.PHONY: all setup build loop loop_corners model_fits test pytest logic signoff plots clean

all: test

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

setup: build/.setup

build/.setup: requirements.txt
	@for tool in $(TOOLS); do \
	    command -v $$tool >/dev/null 2>&1 || { echo "missing tool: $$tool"; exit 1; }; \
	done
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p build && touch $@

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

RTL     := $(wildcard rtl/*.sv)
MODEL   := model/daplo_model.sv model/dclo_model.sv model/ldo_model.sv model/divider_model.sv
CORNERS := tt ss ff

build: setup build/logic/rtl.vvp $(CORNERS:%=build/model/%.vvp)

build/logic/rtl.vvp: $(RTL)
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $(RTL)

# The model compiled at each corner's fit
build/model/%.vvp: $(MODEL) model/fits/%/daplo_fit.svh
	@mkdir -p build/model
	iverilog -g2012 -I model/fits/$* -s daplo_model -o $@ $(MODEL)

# ----------------------------------------------------------------------------
# Main job: full closed-loop lock run at typical, from 4 above and 4 below
# ----------------------------------------------------------------------------
# CI judges lock at tt by the two-run form, because this run takes
# more than 45 CPU minutes.

loop: build
	$(SIGNOFF) sim $(CONFIG) loop --corner tt -D mode=full -D offsets=4,-4 -D parallel=3

# Two-run form at ss and ff, left out of CI for time
# The codes are bench osc's 3.2 MHz code at ff and, at ss, the fine code
# where the flip search of bench loop placed the injected flip (eleven fine
# LSBs above bench osc's CF 36); each guess is the flip that earlier probes
# found, so the schematic run starts beside the first two probes.
loop_corners: build
	$(SIGNOFF) sim $(CONFIG) loop --corner ss -D loop_corners=ss -D parallel=3 \
	    -D "loop_args=--codes 0,4670,47 --guess 25" --out build/loop_ss
	$(SIGNOFF) sim $(CONFIG) loop --corner ff -D loop_corners=ff -D parallel=3 \
	    -D "loop_args=--codes 1,122,34 --guess 21" --out build/loop_ff

# ----------------------------------------------------------------------------
# Model fits: bench model at each corner, one ngspice run at a time, and the
# record of each run written into model/fits
# ----------------------------------------------------------------------------
# signoff sim exits non-zero when a row of the bench fails, which still
# leaves a record, so only a run without one stops the loop.

FIT_CORNERS ?= tt ff ss

model_fits: build
	@for corner in $(FIT_CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) model --corner $$corner --out build/model_$$corner \
	        -D model_parallel=1; \
	    $(PYTHON) model/fit.py --from-run build/model_$$corner model/fits/$$corner || exit 1; \
	done

# ----------------------------------------------------------------------------
# Run cost: the analog top at held codes at tt, ss (CT 0, 16, 31) and ff,
# one ngspice run at a time, recorded in build/run_cost/results.json
# ----------------------------------------------------------------------------
# COST_ARGS passes options of benches/top_cost.py (--runs tt,ff, --ss 0,4671,33,x).

.PHONY: run_cost
run_cost: setup
	$(PYTHON) benches/top_cost.py --out build/run_cost $(COST_ARGS)

# ----------------------------------------------------------------------------
# Tests: what CI runs
# ----------------------------------------------------------------------------

test: build pytest logic signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

logic: setup
	bash tests/logic/run.sh

signoff: build
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

# ----------------------------------------------------------------------------
# Plots for the datasheet: tuning from the last signoff run, lock from make loop
# ----------------------------------------------------------------------------

plots: setup
	$(PYTHON) doc/plots.py tuning build/signoff/daplo/spec/osc/tt/tuning.csv doc/img/tuning_tt.png
	$(PYTHON) doc/plots.py lock build/signoff/daplo.sim.loop/spec/loop/tt/loop doc/img/lock_tt.png

clean:
	rm -rf build
