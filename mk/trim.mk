# Trim record and datasheet

.PHONY: trim datasheet

# Run test mode at every corner and temperature, outside CI
trim: all
	$(PYTHON) -m robiq.trim_target

# Fill the datasheet's tables from the last sign-off run
datasheet:
	$(PYTHON) -m robiq.datasheet doc/datasheet.md
