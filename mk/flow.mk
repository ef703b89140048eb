# ------------------------------------------------------------------------------
# flow.mk  controller through the stock OpenROAD flow
# ------------------------------------------------------------------------------

FLOW_SCRATCH := build/decoder_delay

.PHONY: flow decoder-delay

# the same run as the flow bench of signoff, into build/flow
flow:
	$(PYTHON) flow/run_flow.py

# ------------------------------------------------------------------------------
# Row decoder delay at ss_cold, once, for the SDC's slow-corner bound
# ------------------------------------------------------------------------------
# The deck runs from a scratch configuration of its own, written here, so
# that the macro's configuration keeps only the benches that sign it off.

decoder-delay:
	rm -rf $(FLOW_SCRATCH)
	mkdir -p $(FLOW_SCRATCH)
	printf '%s\n' \
	    'kind = "models"' \
	    'kit  = "ihp-sg13g2"' \
	    '[models]' \
	    'no_liberty = "a scratch run of the row decoder"' \
	    '[library]' \
	    'cells     = ["row_decoder", "wwl_driver"]' \
	    'schematic = "cells/{cell}.spice"' \
	    '[[corner]]' \
	    'name    = "ss_cold"' \
	    'process = "ss"' \
	    'vdd     = 0.86' \
	    'temp    = 0' \
	    'res     = "wcs"' \
	    'cap     = "wcs"' \
	    'hbt     = "wcs"' \
	    'params  = { vwwl_low = "vdd-0.15" }' \
	    '[[bench]]' \
	    'name = "decoder"' \
	    'deck = "flow/row_decoder_delay.sp"' \
	    '[[spec]]' \
	    'name   = "decoder_delay"' \
	    'figure = "decoder.select_ns"' \
	    'max    = 10' \
	    'unit   = "ns"' \
	    > $(FLOW_SCRATCH)/decoder.toml
	signoff sim $(FLOW_SCRATCH)/decoder.toml decoder --corner ss_cold --out $(FLOW_SCRATCH)/run
