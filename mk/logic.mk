# ------------------------------------------------------------------------------
# logic.mk  controller bench and reset test in Icarus
# ------------------------------------------------------------------------------

.PHONY: logic

# the same run as the logic bench of signoff, into build/logic
logic:
	$(PYTHON) benches/logic/run_logic.py
