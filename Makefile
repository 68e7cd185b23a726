PYTHON ?= python3
BUILD ?= build
CELLS := sram6t wldrv2
# a long leaf at other sizes, with a tie column inside its inverter and a step in its well
LONG := --name wldrv2_long --size nand_wn=3 --size nand_wp=3 --size inv_wn=30 --size inv_wp=60
SOURCES := $(filter-out rowdec/rules.py,$(wildcard rowdec/*.py rowdec/cells/*.py)) $(wildcard rowdec/templates/*.j2)
LIMITS := signoff/rowdec64.limits.toml
CORNERS := $(shell $(PYTHON) -m rowdec characterise --list --limits $(LIMITS))
GATES := $(foreach corner,$(CORNERS),$(BUILD)/gates/$(corner).json)

BLOCK := $(BUILD)/gds/rowdec64.gds
EXTRACTED := $(BUILD)/extracted/sram6t.spice
EXTRACTED_BLOCK := $(BUILD)/extracted/rowdec64.spice
LOAD := $(BUILD)/rowdec64/benches/wlload.spice
LEAK := $(BUILD)/rowdec64/benches/leak.sp
PATTERN := $(BUILD)/rowdec64/benches/pattern.sp

.PHONY: all cells gates sizing block extracted rails load leak pattern test rules signoff clean

all: cells sizing block load leak pattern

# one ngspice process a corner; make -j runs them side by side
gates: $(GATES)

$(BUILD)/gates/%.json: rowdec/sizing/gates.py rowdec/templates/gates.sp.j2 $(LIMITS)
	$(PYTHON) -m rowdec characterise --corner $* --limits $(LIMITS) --build $(BUILD)

sizing: $(BUILD)/rowdec64/sizing.json

$(BUILD)/rowdec64/sizing.json: $(GATES) $(wildcard rowdec/sizing/*.py) $(SOURCES)
	$(PYTHON) -m rowdec size --limits $(LIMITS) --build $(BUILD)

# the block's schematic, layout, LEF and Verilog, drawn from the chosen sizing
block: $(BLOCK)

$(BLOCK): $(BUILD)/rowdec64/sizing.json $(SOURCES)
	$(PYTHON) -m rowdec block --sizing $< --build $(BUILD)

# signoff's extraction of the block, and the resistance of its supply grid from each pin to every transistor
extracted: $(EXTRACTED_BLOCK)

$(EXTRACTED_BLOCK): $(BLOCK) signoff/rowdec64.toml
	signoff extract signoff/rowdec64.toml rowdec64 --to $(dir $@)

rails: $(EXTRACTED_BLOCK)
	$(PYTHON) -m rowdec rails --extracted $<

# the wordline load of the benches, from signoff's extraction of the bit cell
load: $(LOAD)

$(EXTRACTED): $(BUILD)/gds/sram6t.gds signoff/rowdec64.toml
	signoff extract signoff/rowdec64.toml sram6t --to $(dir $@)

$(LOAD): $(EXTRACTED) rowdec/benches/load.py rowdec/templates/wlload.spice.j2 rowdec/cells/sram6t.py
	$(PYTHON) -m rowdec load --extracted $< --build $(BUILD)

# the standby leakage deck that signoff runs
leak: $(LEAK)

$(LEAK): rowdec/benches/leak.py $(SOURCES)
	$(PYTHON) -m rowdec bench leak --build $(BUILD)

# the write-and-read deck of slice16 through rowdec64, with the wordline load on the other rows
pattern: $(PATTERN)

$(PATTERN): $(LOAD) rowdec/benches/pattern.py $(SOURCES)
	$(PYTHON) -m rowdec bench pattern --build $(BUILD)

cells: $(foreach cell,$(CELLS),$(BUILD)/gds/$(cell).gds) $(BUILD)/gds/drvtile.gds $(BUILD)/gds/wldrv2_long.gds \
	$(BUILD)/gds/slice16.gds

$(BUILD)/gds/drvtile.gds: $(foreach cell,$(CELLS),$(BUILD)/gds/$(cell).gds)

$(BUILD)/gds/slice16.gds: $(BUILD)/gds/sram6t.gds

$(BUILD)/gds/wldrv2_long.gds: $(SOURCES)
	$(PYTHON) -m rowdec cell wldrv2 $(LONG) --build $(BUILD)

$(BUILD)/gds/%.gds: $(SOURCES)
	$(PYTHON) -m rowdec cell $* --build $(BUILD)

test: $(GATES) $(BLOCK) $(LOAD) $(EXTRACTED_BLOCK)
	$(PYTHON) -m pytest -q

rules: cells block
	$(PYTHON) -m rowdec.rules $(foreach cell,$(CELLS) drvtile wldrv2_long slice16 rowdec64,$(BUILD)/gds/$(cell).gds)

signoff: all
	signoff run signoff/rowdec64.toml

clean:
	rm -rf $(BUILD)
