# ------------------------------------------------------------------------------
# march.mk  March C- bench on the extracted macro, outside CI
# ------------------------------------------------------------------------------

MARCH_RUNS    ?= build/march
MARCH_CORNERS := sf_cold,fs_hot

.PHONY: march

# one core a corner, about an hour each
march: build
	signoff sim benches/march.toml march --corner $(MARCH_CORNERS) -j 2 --out $(MARCH_RUNS)
