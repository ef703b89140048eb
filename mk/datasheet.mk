# ------------------------------------------------------------------------------
# datasheet.mk  datasheet of the macro and its sign-off figures
# ------------------------------------------------------------------------------

DATASHEET   := doc/datasheet
RUN_COMMAND ?= make signoff

.PHONY: datasheet datasheet-values datasheet-bench-values

# from the committed inputs only, never from build/
datasheet:
	$(PYTHON) -m sram_measure.datasheet --output $(DATASHEET)

# Copies the figures of the last whole signoff run of every configuration and
# names it in $(DATASHEET)/run.toml as the only run. It fails on a missing or
# partial run, or one that a later signoff sim has overwritten. Run it on the
# machine and commit of the run, then make datasheet.
datasheet-values:
	$(PYTHON) -m sram_measure.datasheet_values --inputs $(DATASHEET) --command "$(RUN_COMMAND)"

# Adds the signoff sim run of one bench (BENCH=flow) from its default folder,
# or from FROM=folder for a run made with --out, beside the runs already
# named. An earlier run of the bench at no other corner is replaced.
# ROWS=a,b takes only those rows, for a new row whose bench's other rows come
# from a run already named.
# BENCH_COMMAND names the command when it was not the plain signoff sim, and
# CONFIG=sram1k takes a bench of another configuration than sram256.
datasheet-bench-values:
	@test -n "$(BENCH)" || { echo "datasheet-bench-values: give BENCH=name" >&2; exit 1; }
	$(PYTHON) -m sram_measure.datasheet_values --inputs $(DATASHEET) --bench $(BENCH) \
	    $(if $(FROM),--from $(FROM)) $(if $(ROWS),--rows $(ROWS)) \
	    $(if $(BENCH_COMMAND),--command "$(BENCH_COMMAND)") \
	    $(if $(CONFIG),--config $(CONFIG))
