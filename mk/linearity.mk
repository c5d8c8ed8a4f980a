# Linearity, clock tolerance and pin loads

.PHONY: linearity

# Run the tones, the clock and the trim pins on transistors, outside CI
linearity: all
	$(PYTHON) -m robiq.linearity
