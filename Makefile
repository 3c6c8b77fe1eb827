# tintrim: benches, tests and sign-off
SHELL := /bin/bash
VENV := build/venv
PY := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/tintrim.toml
CORNER ?= tt

.PHONY: all setup test pytest signoff model-build lock-loop ring pfdcp divider clkbuf clkgate vwin linear loop model logic logic-boundaries crossings ratio-sweep wire-loop plots clean

# typical-corner transistor lock at N = 24, with its plots
all: lock-loop plots

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

# pytest runs beside the sign-off, whose benches keep the other cores busy
test: setup
	$(MAKE) --no-print-directory -j2 pytest signoff

pytest: setup
	$(PY) -m pytest -q tests

signoff: setup model-build
	cat signoff/pending
	signoff run $(CONFIG)

# oscillator OSDI and d_cosim library in build/model-cache, shared by every bench that has the same
# sources (a bench that finds none for its sources builds its own)
model-build: setup
	$(PY) -c 'from model import sim; print(sim.Build("build/model-build").path)'

# signoff sim exits 1 while any row of the bench is open, so the job judges the lock row alone by
# the line signoff prints for it, and fails when that row is not met
LOOP_LOG := build/lock-loop.log

lock-loop: setup
	mkdir -p build
	signoff sim $(CONFIG) loop --corner tt --at ndiv=24 2>&1 | tee $(LOOP_LOG) || true
	@grep '^row lock_typical,' $(LOOP_LOG) || { echo "no lock_typical row in $(LOOP_LOG)"; exit 1; }
	@grep -q '^row lock_typical, met' $(LOOP_LOG)

ring pfdcp divider clkbuf clkgate vwin linear loop model logic: setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the code choice one count either side of each boundary, through the model (about 11 CPU minutes)
logic-boundaries: setup
	mkdir -p build/logic-boundaries
	set -o pipefail; SIGNOFF_DIR=$(CURDIR)/build/logic-boundaries $(PY) benches/logic.py boundaries | tee build/logic-boundaries/result.txt

# Each block's shortest bench at the four crossings of the corners' process, supply and
# temperature and R and C spreads, three at once (about 600 CPU s a crossing). Writes
# doc/crossings.csv; the make fails when a row is not met there. doc/crossings.py --collect reads
# the last runs again without simulating.
crossings: setup
	$(PY) doc/crossings.py

# The closed loop at tt, each point in its own signoff sim and folder, two points at once (four
# processes). A point costs about 800 CPU s. The record goes to build/NAME/results.txt and to
# doc/, and the target fails when any point's run fails, after every point has run.
SWEEP := $(PY) -m tintrim.sweep --config $(CONFIG) --bench loop --corner tt --jobs 2

ratio-sweep: setup
	$(SWEEP) --target $@ --folder build/$@ --doc doc/ratio_sweep.txt --title "Closed loop at tt over the five ratios" \
		--point ndiv=16 --point ndiv=18 --point ndiv=20 --point ndiv=22 --point ndiv=24

# every wire load doubled
wire-loop: setup
	$(SWEEP) --target $@ --folder build/$@ --doc doc/wire_loop.txt --title "Closed loop at tt, N = 24, wire loads doubled" \
		--point "ndiv=24 wscale=2"

plots: setup
	$(PY) plots/tuning.py
	$(PY) plots/lock.py

clean:
	rm -rf build
