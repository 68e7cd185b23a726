PYTHON ?= python3
BUILD ?= build
CELLS := sram6t wldrv2
SOURCES := $(wildcard rowdec/*.py rowdec/templates/*.j2)

.PHONY: all cells test signoff clean

all: cells

cells: $(foreach cell,$(CELLS),$(BUILD)/gds/$(cell).gds) $(BUILD)/gds/drvtile.gds

$(BUILD)/gds/drvtile.gds: $(foreach cell,$(CELLS),$(BUILD)/gds/$(cell).gds)

$(BUILD)/gds/%.gds: $(SOURCES)
	$(PYTHON) -m rowdec cell $* --build $(BUILD)

test:
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/rowdec64.toml

clean:
	rm -rf $(BUILD)
