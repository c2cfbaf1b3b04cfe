# lirampclock Makefile
# `make` runs the main job (the macro at typical), `make test` runs what CI runs.
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_CODE ?= 26
AT_TT := --at temp=27 --at vbat=3.7 --at vdd=1.8
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all main test signoff pending plots clean crossings gds curves params sweep mismatch

all: main

# The macro at the typical corner: the power bench finds the code nearest 10 MHz and its power; the wave bench
# runs that code and prints frequency, duty and power, and CLK and both ramps go to doc/img/main_tt.png.
main: gds
	$(SIGNOFF) sim signoff/lirampclock.toml power --corner tt
	$(SIGNOFF) sim signoff/lirampclock.toml wave --corner tt --at code=$(MAIN_CODE) $(AT_TT)
	python3 bench/plot_wave.py build/signoff/lirampclock.sim.wave doc/img/main_tt.png

# What CI runs: the open list, the comparator pair's layout from its script, then signoff, whole, on every
# configuration in signoff/.
test: pending gds signoff

# The configurations run side by side at one priority, so that the cores are shared and no run waits past its
# time-out (at nice 19 beside the macro's runs and a sweep outside CI, the crossing configuration's osc runs did
# not finish in 30 minutes). Each log is printed whole, in the order of CONFIGS, once all have ended; any
# configuration that fails fails the target.
signoff:
	@mkdir -p build/ci; rm -f build/ci/*.log build/ci/*.rc; \
	for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  echo "== signoff run $$c: started, log build/ci/$$n.log"; \
	  ( $(SIGNOFF) run $$c > build/ci/$$n.log 2>&1; rc=$$?; echo $$rc > build/ci/$$n.rc; \
	    echo "== signoff run $$c: ended, exit $$rc" ) & \
	done; wait; \
	pass=0; fail=0; for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  echo "== signoff run $$c"; cat build/ci/$$n.log; \
	  rc=$$(cat build/ci/$$n.rc 2>/dev/null || echo missing); \
	  if [ "$$rc" = 0 ]; then pass=$$((pass+1)); else echo "== $$c: exit $$rc"; fail=$$((fail+1)); fi; \
	done; \
	echo "configurations: $$pass passed, $$fail failed"; \
	test $$fail -eq 0

# Outside CI: each block's shortest bench once at every process crossing (build/crossings/sweep.log)
crossings:
	SIGNOFF=$(SIGNOFF) bash bench/crossings.sh

# Outside CI: the datasheet's curves at typical, code 26, one core (about 10 minutes; needs `make gds`):
# doc/img/f_vs_vbat.png, f_vs_temp.png, wake_tt.png and their points in build/curves/*.csv
curves:
	SIGNOFF=$(SIGNOFF) python3 doc/plot_curves.py

# The model's parameter files of the test cases (generated): tests/cases/tt at typical and tests/cases/slow at
# the slowest crossing fs_slow, from block runs through signoff sim (bench params)
params:
	SIGNOFF=$(SIGNOFF) python3 bench/modelparams.py --cases

# Outside CI: the model's frequency against code at tt, ss and ff from the agree bench's parameter files of
# the last signoff run (build/signoff/lirampclock): build/sweep/*.csv and doc/img/f_vs_code.png; then one
# closed calibration loop on transistors at typical from code 0 (build/calloop/calloop.csv)
sweep:
	python3 bench/sweep.py build/signoff/lirampclock
	SIGNOFF=$(SIGNOFF) python3 bench/calloop.py 0

# Outside CI: the period's mismatch by source at the fastest and slowest crossings, 12 samples each (about 30
# CPU-minutes; needs `make gds`): the table of the design review's F22 from build/mismatch
mismatch:
	python3 doc/mismatch.py --run

# The comparator pair's layout (never committed): build/gds/lrc_comppair.gds.
gds:
	$(PYTHON_EXE) layout/lrc_comppair.py

pending:
	@echo "== signoff/pending: what is open, each with its reason"
	@cat signoff/pending

clean:
	rm -rf build spec
