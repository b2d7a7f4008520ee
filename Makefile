# pawl-tune: tests, benches and plots
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/installed
CONFIG := signoff/pawl_tune.toml
CORNER ?= tt

.PHONY: all venv test blocks loop logic inject buffer power_up pump_start_manual pump_start_recapture power-up-slow sim plots signoff ci clean lint tables pump-seeds spur-seeds doubled doubled-table

all: test

$(STAMP): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $(STAMP)

venv: $(STAMP)

test: $(STAMP)
	$(PY) -m pytest -q tests

# one bench at one corner, through signoff
# signoff sim shows the bench's output only at its end, so we follow the bench's log for its
# progress lines (a loop run takes about half an hour).
SIM_LOG = build/signoff/$(basename $(notdir $(CONFIG))).sim.$@/spec/$@/$(CORNER)/command.log
blocks loop inject buffer power_up pump_start_manual pump_start_recapture: $(STAMP)
	@rm -f $(SIM_LOG)
	signoff sim $(CONFIG) $@ --corner $(CORNER) & run=$$!; \
	tail -n +1 -F --pid=$$run $(SIM_LOG) 2>/dev/null & \
	wait $$run; status=$$?; wait; exit $$status

# the whole IP from 0 V on a 1 us supply ramp, outside signoff, in build/bench/power_up
# (hours of CPU a corner)
power-up-slow: $(STAMP)
	$(PY) -m pawl.power_up --corner $(CORNER) --ramp ramp1u

# pawl_ctrl around the loop model at tt, ss and ff, in build/logic/bench
logic: $(STAMP)
	$(PY) -m pawl.logic

# the logic bench's recorded band tables, tests/cases/model_{tt,ss,ff}.json, from new
# standalone blocks runs, or from a finished run folder with RUN=folder
TABLE_CORNERS ?= tt ss ff
TABLES ?= tests/cases
tables: $(STAMP)
	$(PY) -m pawl.parameters --corners $(TABLE_CORNERS) --output $(TABLES) $(if $(RUN),--run $(RUN))

# pfd and pump mismatch over 10 fixed seeds at ss near vhi, in build/mismatch/pump
pump-seeds: $(STAMP)
	$(PY) -m pawl.mismatch --corner ss

# the blocks bench's injection spur seeds at tt alone, band (3, 0) at mid-range, in build/bench/spur_mismatch
spur-seeds: $(STAMP)
	$(PY) -m pawl.spur_mismatch --corner tt

# every corner bench at every corner with each cwire doubled (0.3 fF), in build/doubled;
# not part of CI. doubled-table sets its figures beside a nominal run's (NOMINAL=values.csv).
DOUBLED_JOBS ?= 4
NOMINAL ?= build/signoff/pawl_tune/spec/values.csv
doubled: $(STAMP)
	$(PY) -m pawl.doubled run --jobs $(DOUBLED_JOBS)

doubled-table: $(STAMP)
	$(PY) -m pawl.doubled table $(NOMINAL) build/doubled/spec/values.csv

# the same bench outside signoff, folders under build/bench
sim-%: $(STAMP)
	$(PY) -m pawl.bench $* --corner $(CORNER)

# logic: Verilator lint, then Yosys reads and synthesises it
# abc hangs under a long TMPDIR, so it gets /tmp.
lint:
	verilator --lint-only -Wall rtl/*.sv --top-module pawl_ctrl
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -p "read_slang rtl/*.sv; synth -top pawl_ctrl; stat"

plots: $(STAMP)
	$(PY) -m pawl.plots

signoff: $(STAMP)
	signoff run $(CONFIG)

ci:
	bash .ci/run

clean:
	rm -rf build
