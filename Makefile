PYTHON ?= python3
BUILD ?= build
CELLS := sram6t wldrv2
# a long leaf at other sizes, with a tie column inside its inverter and a step in its well
LONG := --name wldrv2_long --size nand_wn=3 --size nand_wp=3 --size inv_wn=30 --size inv_wp=60
SOURCES := $(filter-out rowdec/rules.py,$(wildcard rowdec/*.py)) $(wildcard rowdec/templates/*.j2)

.PHONY: all cells test rules signoff clean

all: cells

cells: $(foreach cell,$(CELLS),$(BUILD)/gds/$(cell).gds) $(BUILD)/gds/drvtile.gds $(BUILD)/gds/wldrv2_long.gds

$(BUILD)/gds/drvtile.gds: $(foreach cell,$(CELLS),$(BUILD)/gds/$(cell).gds)

$(BUILD)/gds/wldrv2_long.gds: $(SOURCES)
	$(PYTHON) -m rowdec cell wldrv2 $(LONG) --build $(BUILD)

$(BUILD)/gds/%.gds: $(SOURCES)
	$(PYTHON) -m rowdec cell $* --build $(BUILD)

test:
	$(PYTHON) -m pytest -q

rules: cells
	$(PYTHON) -m rowdec.rules $(foreach cell,$(CELLS) drvtile wldrv2_long,$(BUILD)/gds/$(cell).gds)

signoff: all
	signoff run signoff/rowdec64.toml

clean:
	rm -rf $(BUILD)
