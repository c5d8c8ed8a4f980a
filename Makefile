# robiq build, tests and sign-off

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/robiq.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all layout layout-picture test signoff check system plots crossings clean

# Build the logic's netlist, the model and the drawn section
all: layout

include mk/flow.mk
include mk/rtl.mk
include mk/model.mk
include mk/trim.mk
include mk/section.mk
include mk/linearity.mk
include mk/pins.mk

# Draw the op-amp and section A2
layout: build/layout/opamp.mag build/extracted/opamp.merged.spice \
	build/layout/section_a2.mag build/extracted/section_a2.merged.spice

# Draw one cell with its Magic script
build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	@echo "magic: $<, log in build/layout/$*.log"
	@$(MAGIC) $< </dev/null >build/layout/$*.log 2>&1 || \
		{ tail -n 20 build/layout/$*.log; exit 1; }
	@grep "^$*: size" build/layout/$*.log
	@test -f $@

build/layout/opamp.mag: cells/opamp.spice

# Extract the op-amp with its fingers merged and named as in its schematic
# The names let the benches probe its devices, as on the schematic.
build/extracted/opamp.merged.spice: build/layout/opamp.mag layout/merge_fingers.py cells/opamp.spice
	@signoff extract -D opamp_extracted= --out build/layout/extract_opamp signoff/opamp.toml opamp >build/layout/opamp.extract.log 2>&1 || \
		{ tail -n 20 build/layout/opamp.extract.log; exit 1; }
	@$(PYTHON) layout/merge_fingers.py build/extracted/opamp.spice $@ cells/opamp.spice

build/layout/section_a2.mag: layout/opamp.tcl cells/opamp.spice

# Extract section A2 with its fingers merged
# Magic extracts every finger as a device, which makes the filter's runs
# about ten times slower than the same circuit with nf.
build/extracted/section_a2.merged.spice: build/layout/section_a2.mag layout/merge_fingers.py cells/section_a2.spice
	@signoff extract -D section_a2_extracted= --out build/layout/extract signoff/section_a2.toml section_a2 >build/layout/section_a2.extract.log 2>&1 || \
		{ tail -n 20 build/layout/section_a2.extract.log; exit 1; }
	@$(PYTHON) layout/merge_fingers.py build/extracted/section_a2.spice $@

# Run the logic bench, the drawn section's checks and the measurement tests
test: all rtl-test plates section-check
	$(PYTHON) -m pytest -v tests

# Run every sign-off check of every configuration
signoff: all
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

# Run what CI runs
check: test signoff

# Run the whole macro at typical
system: all
	signoff sim $(CONFIG) system --corner tt

# Plot the trimmed response and the noise at typical
plots: all
	signoff sim $(CONFIG) trim_ac --corner tt --samples 0 --out build/plots
	$(PYTHON) -m robiq.plots build/plots/spec/trim_ac/tt doc/response_tt.png \
		"trim_ac at tt, section A2 extracted"
	signoff sim $(CONFIG) noise --corner tt --samples 0 --out build/plots/noise
	$(PYTHON) -m robiq.noise_plot build/plots/noise/spec/noise/tt_temp_85 doc/noise_tt.png \
		"noise at tt and 85 C, section A2 extracted"

# Picture the drawn section
layout-picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/section_a2.gds doc/section_a2_layout.png

# Run each block's shortest bench at the crossings, outside CI
crossings: all
	$(PYTHON) -m robiq.crossings

clean:
	rm -rf build
