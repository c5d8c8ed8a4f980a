# Pins record

.PHONY: pins

# Run the pins' drive, thresholds and output loads on transistors, outside CI
pins: all
	$(PYTHON) -m robiq.pins
