# ----------------------------------------------------------------------------
# Makefile
# Set-up, benches, tests and sign-off of FESGA
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR ?= /tmp
export MPLCONFIGDIR ?= $(CURDIR)/build/matplotlib

.PHONY: setup layout demo check test signoff bench-% ctrl crossings tdc-mismatch chop-check plots clean

# ---------------------------------------------------------------- set-up
setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# ---------------------------------------------------------------- layout
layout: build/gds/fesga_core.gds

build/gds/fesga_core.gds: layout/fesga_core.py
	$(PYTHON) layout/fesga_core.py

# ---------------------------------------------------------------- benches
# The demo succeeds once the whole circuit has latched its count, and prints
# the model's prediction of the same record beside it.
demo: setup layout
	@echo "The whole circuit runs at typical for about 8 minutes."
	@mkdir -p build/demo
	-$(SIGNOFF) sim signoff/fesga.toml system --corner tt --samples 0 --out build/demo/run \
	  | tee build/demo/system.log
	@grep -E "^(count|model_count|model_error_pct) = " build/demo/run/spec/system/tt/command.log \
	  || { echo "demo: the whole circuit latched no count"; exit 1; }

bench-%: setup layout
	$(SIGNOFF) sim signoff/fesga.toml $* --corner tt --samples 0

ctrl: setup
	$(PYTHON) -m pytest -q tests/test_ctrl.py

# ---------------------------------------------------------------- runs outside CI
# Each block's shortest bench at the crossing corners of benches/crossings.toml
CROSS_BENCHES := vtoi_loop startup freq comp tdc
CROSS_CORNERS := tt_rchigh,tt_rclow,ss_cold_rclow,ff_hot_low

crossings: setup layout
	@mkdir -p build/crossings
	@for bench in $(CROSS_BENCHES); do \
	  $(SIGNOFF) sim benches/crossings.toml $$bench --corner $(CROSS_CORNERS) --samples 0 \
	    -j 4 --out build/crossings/$$bench | tee build/crossings/$$bench.log; \
	done

# Ten fixed-seed mismatch samples of the interpolator at typical
tdc-mismatch: setup layout
	$(SIGNOFF) sim benches/mismatch.toml tdc --corner tt --samples 10 -j 4 \
	  --out build/mismatch | tee build/mismatch.log

# A 10 mV square in phase with up_down, patched in between the input chopper
# and one gate of the op-amp or of comparator A, with chopping and with chop
# held at 0. GROUP=opamp or GROUP=comp runs one of the two.
chop-check: setup layout
	$(PYTHON) benches/chop_check.py $(if $(GROUP),--group $(GROUP))

plots:
	$(PYTHON) doc/plots.py

# ---------------------------------------------------------------- checks
test: setup
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each to its own log, and the logs are
# printed in turn once both have finished. The drawn core's short runs take
# two cores, so they do not hold up the whole-circuit runs that start beside
# them.
CORE_JOBS := 2

signoff: setup layout
	@mkdir -p build/logs
	@pids=""; for config in $(CONFIGS); do \
	  jobs=""; [ "$$config" = signoff/fesga_core.toml ] && jobs="-j $(CORE_JOBS)"; \
	  $(SIGNOFF) run $$config $$jobs > build/logs/$$(basename $$config .toml).log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "==== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

check: test signoff

clean:
	rm -rf build
