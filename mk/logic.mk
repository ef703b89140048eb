# ------------------------------------------------------------------------------
# logic.mk  controller benches and reset test in Icarus
# ------------------------------------------------------------------------------

.PHONY: logic bank-logic

# the same run as the logic bench of signoff, into build/logic
logic:
	$(PYTHON) benches/logic/run_logic.py

# the same run as the bank_logic bench of the bank's signoff, into build/bank_logic
bank-logic:
	$(PYTHON) benches/logic/run_bank_logic.py
