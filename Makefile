# robiq build, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/robiq.toml

include mk/rtl.mk

.PHONY: all test signoff check system plots crossings clean

all: build/rtl/trim_sar.vvp

# Run the logic bench and the measurement tests
test: all rtl-test
	$(PYTHON) -m pytest -v tests

# Run every sign-off check
signoff: all
	signoff run $(CONFIG)

# Run what CI runs
check: test signoff

# Run the whole macro at typical
system: all
	signoff sim $(CONFIG) system --corner tt

# Plot the trimmed response at typical
plots: all
	signoff sim $(CONFIG) trim_ac --corner tt --samples 0 --out build/plots
	$(PYTHON) -m robiq.plots build/plots/spec/trim_ac/tt doc/response_tt.png \
		"trim_ac at tt, schematic netlist"

# Run each block's shortest bench at the crossings, outside CI
crossings: all
	$(PYTHON) -m robiq.crossings

clean:
	rm -rf build
