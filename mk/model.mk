# ------------------------------------------------------------------------------
# model.mk  real-number model: lint, corner table and histograms
# ------------------------------------------------------------------------------

MODEL_RUNS    ?= build/model
MODEL_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
MODEL_JOBS    ?= 4

.PHONY: model-lint model-bench model-table histograms bank-histograms

# the model also compiles in Icarus, which the controller's bench uses
model-lint:
	verilator --lint-only -Wall -Imodel model/sram256_model.sv
	verilator --lint-only -Wall -Imodel --top-module sram1k_model model/sram256_model.sv model/sram1k_model.sv
	verilator --lint-only -Wall -Imodel --top-module sram256_pins model/sram256_pins.sv model/sram256_model.sv
	iverilog -g2012 -I model -o /dev/null model/sram256_model.sv benches/model/model_tb.sv
	iverilog -g2012 -I model -o /dev/null model/sram256_model.sv model/sram1k_model.sv benches/model/bank_model_tb.sv
	iverilog -g2012 -I model -s sram256_pins -o /dev/null model/sram256_pins.sv model/sram256_model.sv

test: model-lint

# model bench at every corner, one corner a run, about 10 core-minutes each
model-bench: build
	printf '%s\n' $(MODEL_CORNERS) | xargs -P $(MODEL_JOBS) -I{} \
	    signoff sim signoff/sram256.toml model --corner {} --out $(MODEL_RUNS)/{}

# corner table from the logs of a model bench run, e.g. make model-table MODEL_RUNS=build/model
model-table:
	$(PYTHON) model/make_table.py $(addprefix $(MODEL_RUNS)/,$(MODEL_CORNERS))

histograms:
	$(PYTHON) model/make_histograms.py --output doc/write_cycles.csv

# about 20 s on one core
bank-histograms:
	$(PYTHON) model/make_bank_histograms.py --output doc/bank_write_cycles.csv
