# Emmfit flow for one chip

CHIP ?= track_hold_20m
BLOCK := track_hold
BUILD := build/$(CHIP)
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

DESIGN := design/$(CHIP).toml
CHIPFILE := chips/$(CHIP).toml
SCHEMATIC := $(BUILD)/$(BLOCK).spice
DEVICE_LIST := $(BUILD)/devices.txt
LAYOUT := $(BUILD)/gds/$(BLOCK).gds

.PHONY: all check netlist devices layout build signoff png test clean

all: signoff

# Read the chip and size files
check:
	$(PYTHON) -m emmfit.design --chip $(CHIPFILE) $(DESIGN)

# Schematic netlist from xschem
netlist: check
	$(PYTHON) -m emmfit.netlist $(DESIGN) --out $(BUILD)

# Device cells from Magic's generators
devices: check
	mkdir -p $(BUILD)/devices
	$(PYTHON) -m emmfit.design --tcl $(DESIGN) > $(DEVICE_LIST)
	DEVICE_LIST=$(DEVICE_LIST) DEVICE_DIR=$(BUILD)/devices \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/devices.tcl < /dev/null

# Placed and wired block
layout: devices
	mkdir -p $(BUILD)/gds
	DEVICE_DIR=$(BUILD)/devices OUTPUT=$(LAYOUT) $(KLAYOUT_PYTHON) layout/track_hold.py

build: netlist layout

# Sign-off of the extracted block
signoff: build
	signoff run signoff/$(CHIP).toml

# Picture of the layout for the README
png: layout
	klayout -zz -r layout/snapshot.py -rd gds=$(LAYOUT) -rd png=doc/$(CHIP)_layout.png

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
