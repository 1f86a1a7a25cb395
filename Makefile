PYTHON ?= python3
BUILD := build
CONFIG := signoff/detector.toml

.PHONY: all gmid rtl unit channel test signoff clean

all: gmid rtl

gmid: $(BUILD)/gmid/nfet_01v8_tt.csv

$(BUILD)/gmid/nfet_01v8_tt.csv: scripts/gmid.py
	$(PYTHON) scripts/gmid.py $(BUILD)/gmid

rtl: $(BUILD)/rtl/sequencer.vvp

$(BUILD)/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ rtl/sequencer.sv

unit:
	$(PYTHON) -m pytest -q tests

# the channel at the typical corner, printing its figures
channel: rtl
	signoff sim $(CONFIG) function --corner tt

signoff: all
	signoff run $(CONFIG)

test: unit signoff

clean:
	rm -rf $(BUILD)
