# ------------------------------------------------------------------------------
# heavy_wiring.mk  slow corners with the drawn wiring 10% heavier
# ------------------------------------------------------------------------------

HEAVY_RUNS    ?= build/heavy_wiring
HEAVY_BENCHES := read smoke
HEAVY_CORNERS := ss_cold,sf_cold

.PHONY: heavy-wiring

# Outside CI, about 23 minutes on two cores. Signoff writes the drawn cells'
# extracted wiring at its nominal value at every corner, so each slow-corner
# deck that signoff ran is run again with every extracted wiring capacitor
# scaled by 1.1. The table it writes is committed.
heavy-wiring: build
	signoff sim signoff/sram256.toml $(HEAVY_BENCHES) --corner $(HEAVY_CORNERS) -j 2 \
	    --out $(HEAVY_RUNS)/nominal
	$(PYTHON) -m sram_measure.heavy_wiring --nominal $(HEAVY_RUNS)/nominal --heavy $(HEAVY_RUNS)/heavy \
	    --jobs 2 --csv doc/heavy_wiring.csv
