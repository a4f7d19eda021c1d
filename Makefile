# Emmfit flow for one chip

CHIP ?= track_hold_20m
BLOCK := track_hold
BUILD := build/$(CHIP)
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

DESIGN := design/$(CHIP).toml
CHIPFILE := chips/$(CHIP).toml
LIMITS := signoff/$(CHIP).limits.toml
SCHEMATIC := $(BUILD)/$(BLOCK).spice
DEVICE_LIST := $(BUILD)/devices.txt
LAYOUT := $(BUILD)/gds/$(BLOCK).gds
CHECK = $(PYTHON) -m emmfit.design --chip $(CHIPFILE) --limits $(LIMITS) $(DESIGN)
TABLES := build/lut
GAIN_CASES := chips/gain_cases.toml
SIZING := build/sizing

.PHONY: all tables tables-plot sizes design-sizes block-sizes design-block check netlist devices layout build signoff sfdr-long crossing png test clean

all: tables signoff

# Lookup tables at all five process corners at -40, 27 and 125 C, swept again only where the kit or code changed
tables:
	$(PYTHON) -m emmfit.lut --all --out $(TABLES)

# PNG plots of the chip's tables
tables-plot:
	$(PYTHON) -m emmfit.lut --chip $(CHIPFILE) --out $(TABLES) --plot

# Gain-stage cases, sized from the tables, for sign-off to hold against the committed files
sizes: tables
	rm -rf $(SIZING)
	$(PYTHON) -m emmfit.sizing $(GAIN_CASES) --tables $(TABLES) --out $(SIZING)/gain_cases.toml --compare $(SIZING)/method_compare.rst

# Write the committed size file and comparison table again after a change of the cases or tables
design-sizes: tables
	$(PYTHON) -m emmfit.sizing $(GAIN_CASES) --tables $(TABLES) --out design/gain_cases.toml --compare doc/method_compare.rst

# Switch terms of the block: its size file and sizing report, from the wiring of the last extraction
block-sizes: tables
	rm -rf $(SIZING)/$(CHIP)
	$(PYTHON) -m emmfit.sizing $(CHIPFILE) --tables $(TABLES) --wiring design/$(CHIP)_wiring.toml \
	  --out $(SIZING)/$(CHIP)/$(CHIP).toml --report $(SIZING)/$(CHIP)/$(CHIP)_sizing.md

# Write the committed block sizes again from the wiring and the pedestal bench of the last sign-off
design-block: tables
	$(PYTHON) -m emmfit.sizing.track_hold wiring build/signoff/$(CHIP)/netlists/$(BLOCK).spice --out design/$(CHIP)_wiring.toml
	$(PYTHON) -m emmfit.sizing.track_hold pedestal build/signoff/$(CHIP)/spec/pedestal --design $(DESIGN) \
	  --out design/$(CHIP)_pedestal.toml
	$(PYTHON) -m emmfit.sizing $(CHIPFILE) --tables $(TABLES) --wiring design/$(CHIP)_wiring.toml

# Read the chip, size and limits files
check:
	$(CHECK)

# Schematic netlist from xschem
netlist:
	rm -f $(SCHEMATIC) $(BUILD)/$(BLOCK).sch
	$(CHECK)
	$(PYTHON) -m emmfit.netlist $(DESIGN) --out $(BUILD)

# Device cells from Magic's generators
devices:
	rm -rf $(BUILD)/devices $(DEVICE_LIST) $(LAYOUT)
	@test -n "$(PDK_ROOT)" || { echo "make devices: PDK_ROOT is not set; set it to the folder that holds sky130A" >&2; exit 1; }
	@test -f "$(MAGICRC)" || { echo "make devices: Magic start-up file $(MAGICRC) not found; check PDK_ROOT" >&2; exit 1; }
	$(CHECK)
	mkdir -p $(BUILD)/devices
	$(PYTHON) -m emmfit.design --tcl $(DESIGN) > $(DEVICE_LIST).tmp
	mv $(DEVICE_LIST).tmp $(DEVICE_LIST)
	DEVICE_LIST=$(DEVICE_LIST) DEVICE_DIR=$(BUILD)/devices \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/devices.tcl < /dev/null
	@for name in $$(awk 'NF && $$1 !~ /^#/ {print $$1}' $(DEVICE_LIST)); do \
	  test -s $(BUILD)/devices/$$name.gds || { echo "make devices: Magic wrote no cell for $$name ($(BUILD)/devices/$$name.gds)" >&2; exit 1; }; \
	done

# Placed and wired block
layout: devices
	mkdir -p $(BUILD)/gds
	DEVICE_LIST=$(DEVICE_LIST) DEVICE_DIR=$(BUILD)/devices OUTPUT=$(LAYOUT) $(KLAYOUT_PYTHON) layout/track_hold.py

build: netlist layout

# Sign-off of the extracted block
signoff: build sizes block-sizes
	signoff run signoff/$(CHIP).toml

# SFDR from 512 held samples at every corner, for the datasheet; not run in CI
sfdr-long: build
	signoff sim signoff/$(CHIP).toml sfdr --at samples=512 --out build/sfdr_long

# Stress, SFDR and settling at ff, 1.89 V, 125 C with high R and C alone, the configuration's fourth corner
crossing: build
	signoff sim signoff/$(CHIP).toml stress sfdr settling --corner ff_hot_high_rc --out build/crossings

# Picture of the layout for the README
png: layout
	klayout -zz -r layout/snapshot.py -rd gds=$(LAYOUT) -rd png=doc/$(CHIP)_layout.png

test: tables
	EMMFIT_LUT=$(TABLES) $(PYTHON) -m pytest -q tests

clean:
	rm -rf build
