# pawl-tune: tests, benches and plots
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/installed
CONFIG := signoff/pawl_tune.toml
CORNER ?= tt

.PHONY: all venv test blocks loop inject sim plots signoff ci clean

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
blocks loop inject: $(STAMP)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the same bench outside signoff, folders under build/bench
sim-%: $(STAMP)
	$(PY) -m pawl.bench $* --corner $(CORNER)

plots: $(STAMP)
	$(PY) -m pawl.plots

signoff: $(STAMP)
	signoff run $(CONFIG)

ci:
	bash .ci/run

clean:
	rm -rf build
