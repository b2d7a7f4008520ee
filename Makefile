# pawl-tune: tests, benches and plots
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/pawl_tune.toml
CORNER ?= tt

.PHONY: all venv test blocks loop sim plots signoff ci clean

all: test

$(PY): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $(PY)

venv: $(PY)

test: $(PY)
	$(PY) -m pytest -q tests

# one bench at one corner, through signoff
blocks loop: $(PY)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the same bench outside signoff, folders under build/bench
sim-%: $(PY)
	$(PY) -m pawl.bench $* --corner $(CORNER)

plots: $(PY)
	$(PY) -m pawl.plots

signoff: $(PY)
	signoff run $(CONFIG)

ci:
	bash .ci/run

clean:
	rm -rf build
