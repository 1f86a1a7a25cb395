PYTHON ?= python3
BUILD := build
CONFIG := signoff/detector.toml

.PHONY: all gmid rtl layout layout-png unit channel test signoff clean

all: gmid rtl

gmid: $(BUILD)/gmid/nfet_01v8_tt.csv

$(BUILD)/gmid/nfet_01v8_tt.csv: scripts/gmid.py
	$(PYTHON) scripts/gmid.py $(BUILD)/gmid

rtl: $(BUILD)/rtl/sequencer.vvp

$(BUILD)/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ rtl/sequencer.sv

layout: $(BUILD)/layout/core.gds

# magic would load a cell view left from an earlier run and draw over it, so the folder starts empty
$(BUILD)/layout/core.gds: layout/core.tcl
	rm -rf $(BUILD)/layout
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/core.tcl > magic.log 2>&1
	@grep -E '^(core|drc):' $(BUILD)/layout/magic.log
	test -s $@

layout-png: layout
	$(PYTHON_EXE) layout/png.py $(BUILD)/layout/core.gds doc/core_layout.png

unit:
	$(PYTHON) -m pytest -q tests

# the channel at the typical corner, printing its figures
channel: rtl layout
	signoff sim $(CONFIG) function --corner tt

signoff: all layout
	signoff run $(CONFIG)
	signoff run signoff/core.toml

test: unit signoff

clean:
	rm -rf $(BUILD)
