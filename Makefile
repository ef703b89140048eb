# ------------------------------------------------------------------------------
# Makefile  build, benches and tests of the sram256 macro
# ------------------------------------------------------------------------------

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS         := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
PYTHON          ?= python3

include mk/cosim.mk
include mk/logic.mk
include mk/flow.mk
include mk/datasheet.mk
include mk/model.mk
include mk/march.mk
include mk/bank.mk
include mk/heavy_wiring.mk

.PHONY: all setup build layout column-plots ic wired storage-wiring rail-loads tables test signoff sim crossings clean

all: build signoff

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

build: cosim ic wired layout

# array, column tile and column strip layouts, never committed
layout:
	$(PYTHON) layout/array.py --output build/layout/array.gds
	$(PYTHON) layout/columns.py --output-dir build/layout

# pictures of the column tile and of the array with the strip, committed
column-plots:
	$(PYTHON) layout/plot_columns.py --output-dir doc

# array initial conditions, committed and rebuilt here to catch a stale copy
ic:
	$(PYTHON) benches/make_ic.py
	git diff --exit-code -- benches/ic_zero.inc benches/leakage_ic.inc benches/bank_ic.inc \
	    benches/bank_leakage_ic.inc
	@test -z "$$(git status --porcelain -- benches/bank_ic.inc benches/bank_leakage_ic.inc)" \
	    || { echo "make ic: the bank's initial conditions are not committed" >&2; exit 1; }

# schematic cell with its drawn storage-node wiring, committed and rebuilt
# here to catch a stale copy
wired:
	$(PYTHON) sizing/wired_cell.py
	git diff --exit-code -- cells/bitcell_wired.spice

# storage-node wiring of the drawn cell, from the array's extraction; run by
# hand after a layout change, then make wired and commit both files
storage-wiring: layout
	signoff extract signoff/array.toml array
	$(PYTHON) sizing/storage_wiring.py

# rail loads of the drawn column strip for the one-tile benches; run by hand
# after a layout change, then carry the loads into the benches
rail-loads: layout
	signoff extract signoff/columns.toml columns
	cd sizing && $(PYTHON) rail_loads.py

# sizing tables, committed; about a minute on two cores
tables:
	$(PYTHON) sizing/build_tables.py

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: lint-rtl ctrl-test
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

# The configurations run side by side, because the bank's one long run would
# otherwise wait for the macro's; each log is printed whole once all are done.
SIGNOFF_LOGS := build/signoff-logs

signoff: build
	@mkdir -p $(SIGNOFF_LOGS) && rm -f $(SIGNOFF_LOGS)/*.log $(SIGNOFF_LOGS)/*.status
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( signoff run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; \
	      echo $$? > $(SIGNOFF_LOGS)/$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config"; \
	    cat $(SIGNOFF_LOGS)/$$name.log; \
	    test "$$(cat $(SIGNOFF_LOGS)/$$name.status)" = 0 || status=1; \
	done; exit $$status

# one bench at the typical corner while designing, e.g. make sim BENCH=smoke
sim: build
	signoff sim signoff/sram256.toml $(BENCH) --corner $(or $(CORNER),tt)

# ------------------------------------------------------------------------------
# Crossings of the specification's ranges, outside CI
# ------------------------------------------------------------------------------
# About 440 core-minutes in all; each run keeps its own folder under
# build/crossings. A cosim_delay of 650 ps puts the controller's edges about
# 0.8 ns after CLK at ff, 0.95 V, 0 C, the late end of the input window,
# 2.25 ns at the 2.4 ns bound of ss_cold and 1.63 ns at the 1.8 ns bound of
# sf_cold.

CROSSINGS := build/crossings
CROSS     := signoff sim signoff/sram256.toml

crossings: build
	$(CROSS) smoke --corner ff_hot --at temp=0 --out $(CROSSINGS)/smoke_ff_cold
	$(CROSS) smoke --corner ff_hot --at temp=0 --at cosim_delay=6.5e-10 --out $(CROSSINGS)/smoke_ff_cold_late
	$(CROSS) smoke --corner ff_hot --at vdd=0.86 --out $(CROSSINGS)/smoke_ff_hot_low
	$(CROSS) smoke --corner ss_cold --at cosim_delay=1e-11 --out $(CROSSINGS)/smoke_ss_cold_window_early
	$(CROSS) smoke --corner ss_cold --at cosim_delay=2.25e-9 --out $(CROSSINGS)/smoke_ss_cold_window_late
	$(CROSS) smoke --corner ss_cold --out $(CROSSINGS)/smoke_ss_cold
	$(CROSS) smoke --corner sf_cold --out $(CROSSINGS)/smoke_sf_cold
	$(CROSS) smoke --corner sf_cold --at cosim_delay=1.63e-9 --out $(CROSSINGS)/smoke_sf_cold_window_late
	signoff sim crossings/passives.toml smoke --corner ss_cold_bcs,sf_cold_bcs,ff_hot_wcs --out $(CROSSINGS)/smoke_passives
	$(CROSS) write_mc --corner sf_cold --samples 200 --out $(CROSSINGS)/write_mc_sf_cold
	$(CROSS) halfselect_mc --corner fs_hot --samples 200 --out $(CROSSINGS)/halfselect_mc_fs_hot
	$(CROSS) pattern --corner ss_cold,ff_hot,sf_cold,fs_hot --at vdd=0.81 --at period=40n \
	    --out $(CROSSINGS)/pattern_low_supply

clean:
	rm -rf build .pytest_cache

# ------------------------------------------------------------------------------
# Set-up on a fresh machine
# ------------------------------------------------------------------------------
# ngspice, Verilator, the kit and signoff come with the machine image

setup:
	$(PYTHON) -m pip install -q -r requirements.txt
	@for tool in ngspice verilator iverilog vvp yosys openroad signoff git; do \
	    command -v $$tool > /dev/null || { echo "setup: $$tool is not installed" >&2; exit 1; }; \
	done
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "setup: no ihp-sg13g2 kit under PDK_ROOT" >&2; exit 1; }
