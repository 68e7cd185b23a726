PYTHON ?= python3
BUILD ?= build
CELLS := sram6t wldrv2
SOURCES := $(filter-out rowdec/rules.py,$(wildcard rowdec/*.py)) $(wildcard rowdec/templates/*.j2)

.PHONY: all cells test rules signoff clean

all: cells

cells: $(foreach cell,$(CELLS),$(BUILD)/gds/$(cell).gds) $(BUILD)/gds/drvtile.gds

$(BUILD)/gds/drvtile.gds: $(foreach cell,$(CELLS),$(BUILD)/gds/$(cell).gds)

$(BUILD)/gds/%.gds: $(SOURCES)
	$(PYTHON) -m rowdec cell $* --build $(BUILD)

test:
	$(PYTHON) -m pytest -q

rules: cells
	$(PYTHON) -m rowdec.rules $(foreach cell,$(CELLS) drvtile,$(BUILD)/gds/$(cell).gds)

signoff: all
	signoff run signoff/rowdec64.toml

clean:
	rm -rf $(BUILD)
