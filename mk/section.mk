# Section A2's plates and pole

.PHONY: plates section-pole section-check section-fit mode-fit mode-pole switches

# Redraw the section when its resistor lengths change
build/layout/section_a2.mag: cells/section_a2.spice

# Print each bank's plate coupling against its MIM capacitance
plates: layout
	$(PYTHON) -m robiq.plates --max-percent 1

# Print section A2's extracted pole at code 10000, tt and 27 C
section-pole:
	$(PYTHON) -m robiq.section_fit --measure

# Fail when the extracted pole has left its fit
section-check: layout
	$(PYTHON) -m robiq.section_fit --check

# Refit R_B and R_IF of section A2 to its extracted pole, outside CI
# It rewrites their segment lengths in cells/section_a2.spice.
section-fit:
	$(PYTHON) -m robiq.section_fit

# Fit the fixed and the switched branches of every section in both modes, outside CI
# It runs the sections on their schematics at code 10000, tt and 27 C, and
# rewrites their lengths in cells/filter.spice, cells/section.spice and
# cells/section_a2.spice.
mode-fit:
	$(PYTHON) -m robiq.mode_fit fit

# Print every section's schematic pole in both modes
mode-pole:
	$(PYTHON) -m robiq.mode_fit measure

# Write the record of the mode switches' on-resistance, outside CI
switches:
	$(PYTHON) -m robiq.mode_fit switches

# Write section A2's resistors for the op-amp benches
# The loop and opamp_ac benches include them, so they simulate the segments
# that the section draws.
SECTION_RESISTORS := build/benches/section_resistors.spice

all: $(SECTION_RESISTORS)

$(SECTION_RESISTORS): cells/section_a2.spice cells/filter.spice cells/section.spice robiq/section_resistors.py robiq/model.py
	@$(PYTHON) -m robiq.section_resistors $@
