# Section A2's plates and pole

.PHONY: plates section-pole section-fit

# Redraw the section when its resistor lengths change
build/layout/section_a2.mag: cells/section_a2.spice

# Print each bank's plate coupling against its MIM capacitance
plates: layout
	$(PYTHON) -m robiq.plates --max-percent 1

# Print section A2's extracted pole at code 10000, tt and 27 C
section-pole:
	$(PYTHON) -m robiq.section_fit --measure

# Refit R_B and R_IF of section A2 to its extracted pole, outside CI
# It rewrites their segment lengths in cells/section_a2.spice.
section-fit:
	$(PYTHON) -m robiq.section_fit
