# ------------------------------------------------------------------------------
# flow.mk  controller through the stock OpenROAD flow
# ------------------------------------------------------------------------------

CHARACTERISE := flow/characterise.toml

.PHONY: flow flow-bank decoder-delay input-cap

# the same run as the flow bench of signoff, into build/flow
flow:
	$(PYTHON) flow/run_flow.py

# the same run as the bank_flow bench of the bank's signoff, BANKS = 4, into build/flow_bank
flow-bank:
	$(PYTHON) flow/run_flow.py --banks 4

# ------------------------------------------------------------------------------
# Figures behind flow/macro_window.toml, run by hand
# ------------------------------------------------------------------------------
# Both decks run from a scratch configuration of their own, so that the
# macro's configuration keeps only the benches that sign it off.

# row decoder delay at ss_cold, for the slow corner's input pair
decoder-delay:
	signoff sim $(CHARACTERISE) decoder --corner ss_cold --out build/decoder_delay

# input capacitance of the macro's pins, for the flow's output load
input-cap:
	signoff sim $(CHARACTERISE) input_cap --corner ff_hot,ss_cold --out build/input_cap
