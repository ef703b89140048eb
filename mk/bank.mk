# ------------------------------------------------------------------------------
# bank.mk  transistor-level runs of the 1-kbit bank outside CI
# ------------------------------------------------------------------------------

BANK_RUNS    ?= build/bank
BANK_CORNERS := ss_cold ff_hot sf_cold fs_hot
BANK_JOBS    ?= 4

.PHONY: bank-corners bank-ff-cold

# the bank bench at the four corners that CI leaves out, one corner a run;
# about 30 to 60 core-minutes each
bank-corners: build
	printf '%s\n' $(BANK_CORNERS) | xargs -P $(BANK_JOBS) -I{} \
	    signoff sim signoff/sram1k.toml bank --corner {} --out $(BANK_RUNS)/{}

# the bank's fastest outputs, at ff, 0.95 V and 0 C
bank-ff-cold: build
	signoff sim signoff/sram1k.toml bank --corner ff_hot --at temp=0 --out $(BANK_RUNS)/ff_cold
