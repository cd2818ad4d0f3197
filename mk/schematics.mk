# Leaf schematics are drawn from the device tables in xschem/gen
SCHEMATIC_TABLES := $(filter-out xschem/gen/sheet.py,$(wildcard xschem/gen/*.py))

.PHONY: schematics

schematics:
	@for table in $(SCHEMATIC_TABLES); do $(PYTHON) $$table xschem || exit 1; done
