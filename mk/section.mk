# Section poles, plates and mode switches

.PHONY: plates section-pole section-check section-fit mode-fit mode-pole switches

# Redraw the section when its resistor lengths change
build/layout/section_a2.mag: cells/section_a2.spice

# Print each bank's plate coupling against its MIM capacitance
plates: layout
	$(PYTHON) -m robiq.plates --max-percent 1

# Folders of the runs
SECTION_FIT_OUT ?= build/section_fit
MODE_FIT_OUT ?= build/mode_fit

# Print section A2's extracted pole in both modes at code 10000, tt and 27 C
section-pole:
	$(PYTHON) -m robiq.section_fit --measure --out $(SECTION_FIT_OUT)

# Fail when either mode's extracted pole has left its fit
# An extraction without the narrow pin can't be checked, so it fails too.
section-check: layout
	$(PYTHON) -m robiq.section_fit --check --out $(SECTION_FIT_OUT)

# Refit the fixed and switched R_B and R_IF of section A2 to its extracted poles, outside CI
# It rewrites their segment lengths in cells/section_a2.spice.
section-fit:
	$(PYTHON) -m robiq.section_fit --out $(SECTION_FIT_OUT)

# Fit the fixed and the switched branches of every section in both modes, outside CI
# It runs the sections on their schematics at code 10000, tt and 27 C, and
# rewrites their lengths in cells/filter.spice, cells/section.spice and
# cells/section_a2.spice.
mode-fit:
	$(PYTHON) -m robiq.mode_fit fit --out $(MODE_FIT_OUT)

# Print every section's schematic pole in both modes
mode-pole:
	$(PYTHON) -m robiq.mode_fit measure --out $(MODE_FIT_OUT)

# Write the record of the mode switches' on-resistance, outside CI
switches:
	$(PYTHON) -m robiq.mode_fit switches --out $(MODE_FIT_OUT)

# Write section A2's resistors for the op-amp benches
# The loop and opamp_ac benches include them, so they simulate the segments
# that the section draws.
SECTION_RESISTORS := build/benches/section_resistors.spice

all: $(SECTION_RESISTORS)

$(SECTION_RESISTORS): cells/section_a2.spice cells/filter.spice cells/section.spice robiq/section_resistors.py robiq/model.py
	@$(PYTHON) -m robiq.section_resistors $@
