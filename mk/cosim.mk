# ------------------------------------------------------------------------------
# cosim.mk  controller RTL checks and ngspice co-simulation build
# ------------------------------------------------------------------------------

COSIM_BUILD    := build/cosim
COSIM_BENCH    := benches/cosim
COSIM_PROGRAMS := $(wildcard $(COSIM_BENCH)/programs/*.txt)
COSIM_SOURCES  := rtl/sram_ctrl.sv $(COSIM_BENCH)/request_driver.sv $(COSIM_BENCH)/sram256_cosim.sv
BANK_PROGRAMS  := $(wildcard $(COSIM_BENCH)/bank_programs/*.txt)
BANK_SOURCES   := rtl/sram_ctrl.sv $(COSIM_BENCH)/request_driver.sv $(COSIM_BENCH)/sram1k_cosim.sv
COSIM_JOBS     ?= 2

# Source of the d_cosim shim that ships with ngspice
NGSPICE_SHIM   ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/src)

.PHONY: cosim lint-rtl ctrl-test cosim-probe

cosim: $(COSIM_BUILD)/sram256_cosim.so $(COSIM_BUILD)/sram1k_cosim.so

# ------------------------------------------------------------------------------
# Program ROM
# ------------------------------------------------------------------------------

$(COSIM_BUILD)/programs.svh: $(COSIM_BENCH)/make_program.py $(COSIM_PROGRAMS)
	python3 $(COSIM_BENCH)/make_program.py --programs $(COSIM_BENCH)/programs --output $@

# the bank's program, in a folder of its own so its include keeps the name
$(COSIM_BUILD)/bank/programs.svh: $(COSIM_BENCH)/make_program.py $(BANK_PROGRAMS)
	python3 $(COSIM_BENCH)/make_program.py --programs $(COSIM_BENCH)/bank_programs --output $@ \
	    --names bank --words 0x100

# ------------------------------------------------------------------------------
# Patched shim
# ------------------------------------------------------------------------------
# The stock shim tests output bits with (1 << i), an int, so bits 32 and up of
# the 38-bit output vector come out wrong. A copy with 64-bit shifts is made
# here and copied into vlnggen's working folder, the first place on ngspice's
# sourcepath where vlnggen looks for it. A sourcepath set in .spiceinit does
# not serve: ngspice lowercases the values of 'set', so in a checkout whose
# path holds a capital the build fell back on the stock shim without a word
# (Design failures, entry 21). The build fails if the log shows another shim.

$(COSIM_BUILD)/shim/verilator_shim.cpp: $(NGSPICE_SHIM)/verilator_shim.cpp
	mkdir -p $(@D)
	sed 's/(1 << /(1ULL << /g' $< > $@.tmp
	@if grep -q '(1 << ' $@.tmp; then echo "cosim.mk: int shift left in $@" >&2; exit 1; fi
	ln -sfn $(NGSPICE_SHIM)/verilator_main.cpp $(@D)/verilator_main.cpp
	ln -sfn $(NGSPICE_SHIM)/ngspice $(@D)/ngspice
	mv $@.tmp $@

# ------------------------------------------------------------------------------
# Shared objects for d_cosim
# ------------------------------------------------------------------------------
# vlnggen names its output after a .v source and leaves .so for a .sv one, so
# it runs in a folder of its own and the result is renamed.
# $(call vlnggen,top module,sources,include folder)

define vlnggen
	rm -rf $(COSIM_BUILD)/vlnggen_$(1)
	mkdir -p $(COSIM_BUILD)/vlnggen_$(1)
	cp -P $(COSIM_BUILD)/shim/verilator_shim.cpp $(COSIM_BUILD)/shim/verilator_main.cpp \
	    $(COSIM_BUILD)/shim/ngspice $(COSIM_BUILD)/vlnggen_$(1)/
	cd $(COSIM_BUILD)/vlnggen_$(1) && ngspice vlnggen -- -Wall --top-module $(1) \
	    -I$(abspath $(3)) $(abspath $(2)) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	@if [ ! -f $(COSIM_BUILD)/vlnggen_$(1)/.so ]; then \
	    cat $(COSIM_BUILD)/vlnggen_$(1)/vlnggen.log; \
	    echo "cosim.mk: vlnggen made no shared object for $(1)" >&2; exit 1; fi
	@if ! grep -q -- '-o verilator_shim.o \.\./verilator_shim.cpp' $(COSIM_BUILD)/vlnggen_$(1)/vlnggen.log; then \
	    cat $(COSIM_BUILD)/vlnggen_$(1)/vlnggen.log; \
	    echo "cosim.mk: vlnggen did not compile the patched shim for $(1)" >&2; exit 1; fi
	mv $(COSIM_BUILD)/vlnggen_$(1)/.so $(COSIM_BUILD)/$(1).so
endef

$(COSIM_BUILD)/sram256_cosim.so: $(COSIM_SOURCES) $(COSIM_BUILD)/programs.svh \
                                 $(COSIM_BUILD)/shim/verilator_shim.cpp
	$(call vlnggen,sram256_cosim,$(COSIM_SOURCES),$(COSIM_BUILD))

$(COSIM_BUILD)/sram1k_cosim.so: $(BANK_SOURCES) $(COSIM_BUILD)/bank/programs.svh \
                                $(COSIM_BUILD)/shim/verilator_shim.cpp
	$(call vlnggen,sram1k_cosim,$(BANK_SOURCES),$(COSIM_BUILD)/bank)

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

lint-rtl:
	verilator --lint-only -Wall rtl/sram_ctrl.sv

ctrl-test:
	rm -rf $(COSIM_BUILD)/ctrl_tb
	mkdir -p $(COSIM_BUILD)
	verilator --binary --timing --timescale 1ns/1ps --build-jobs $(COSIM_JOBS) \
	    --top-module sram_ctrl_tb --Mdir $(COSIM_BUILD)/ctrl_tb -o sram_ctrl_tb \
	    rtl/sram_ctrl.sv $(COSIM_BENCH)/sram_ctrl_tb.sv > $(COSIM_BUILD)/ctrl_tb.log 2>&1 \
	    || { cat $(COSIM_BUILD)/ctrl_tb.log; exit 1; }
	$(COSIM_BUILD)/ctrl_tb/sram_ctrl_tb

# Hand run of the bridges and timing, with the macro inputs tied low
cosim-probe: $(COSIM_BUILD)/sram256_cosim.so
	rm -rf $(COSIM_BUILD)/probe
	mkdir -p $(COSIM_BUILD)/probe
	sed 's|$$ROOT|$(CURDIR)|g' benches/controller.inc > $(COSIM_BUILD)/probe/controller.inc
	cp $(COSIM_BENCH)/controller_probe.sp $(COSIM_BUILD)/probe/
	cd $(COSIM_BUILD)/probe && ngspice -b controller_probe.sp > controller_probe.log 2>&1 \
	    || { cat controller_probe.log; exit 1; }
	cat $(COSIM_BUILD)/probe/controller_probe.log
	@if grep -qi 'failed\|error' $(COSIM_BUILD)/probe/controller_probe.log; then \
	    echo "cosim.mk: the probe run has failed measurements or errors" >&2; exit 1; fi
