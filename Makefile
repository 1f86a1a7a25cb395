PYTHON ?= python3
BUILD := build
CONFIG := signoff/detector.toml

.PHONY: all gmid rtl sequencer layout layout-png unit channel flow test signoff datasheet datasheet-check clean crossings crossing-runs records record-runs wakeup-corners

all: gmid rtl

gmid: $(BUILD)/gmid/nfet_01v8_tt.csv

$(BUILD)/gmid/nfet_01v8_tt.csv: scripts/gmid.py
	$(PYTHON) scripts/gmid.py $(BUILD)/gmid

rtl: $(BUILD)/rtl/sequencer.vvp

$(BUILD)/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ rtl/sequencer.sv

# both sequencer testbenches, failing on any nonzero count
sequencer:
	mkdir -p $(BUILD)/sequencer
	$(PYTHON) rtl/tb/sequencer.py $(BUILD)/sequencer > $(BUILD)/sequencer/figures.txt
	cat $(BUILD)/sequencer/figures.txt
	grep -qx 'failures = 0' $(BUILD)/sequencer/figures.txt
	grep -qx 'power_down_clock_edges = 0' $(BUILD)/sequencer/figures.txt
	grep -qx 'unknown_outputs = 0' $(BUILD)/sequencer/figures.txt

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

# the sequencer through the stock OpenROAD flow, printing its routing, slack and power-down figures
flow:
	$(PYTHON) benches/flow.py $(BUILD)/flow

signoff: all layout
	signoff run $(CONFIG)
	signoff run signoff/core.toml

# the datasheet's table and curves from the last sign-off run of the channel: into build/ for a check, into doc/ to commit
RUN_FOLDERS := $(BUILD)/signoff/detector/spec
DATASHEET_RUN ?= signoff run of $(CONFIG) on commit $(shell git rev-parse --short HEAD)

datasheet-check:
	rm -rf $(BUILD)/datasheet
	mkdir -p $(BUILD)/datasheet
	cp doc/datasheet.md $(BUILD)/datasheet/datasheet.md
	$(PYTHON) scripts/datasheet.py $(RUN_FOLDERS) --run "$(DATASHEET_RUN)" --doc $(BUILD)/datasheet/datasheet.md
	$(PYTHON) scripts/plots.py $(RUN_FOLDERS) --run "$(DATASHEET_RUN)" --out $(BUILD)/datasheet/plots --records doc/model_records

datasheet:
	$(PYTHON) scripts/datasheet.py $(RUN_FOLDERS) --run "$(DATASHEET_RUN)"
	$(PYTHON) scripts/plots.py $(RUN_FOLDERS) --run "$(DATASHEET_RUN)" --out doc/plots --records doc/model_records

test: unit signoff datasheet-check

# crossings of the supply and temperature ranges, outside CI
CROSSINGS := $(BUILD)/crossings
CROSSING_CONFIG := benches/crossings.toml
CROSSING_BENCHES := startup function noise stability linearity switches powerdown wakeup
CROSSING_NAMES := ss_cold_1v71 ss_cold_1v89 ff_hot_1v71 ss_cold_passives_low ff_hot_passives_high tt_cold tt_hot

crossing_ss_cold_1v71 := --corner slow_cold --at vdd=1.71 --at temp=-40
crossing_ss_cold_1v89 := --corner slow_cold --at vdd=1.89 --at temp=-40
crossing_ff_hot_1v71 := --corner fast_hot --at vdd=1.71 --at temp=85
crossing_ss_cold_passives_low := --corner slow_cold_passives_low
crossing_ff_hot_passives_high := --corner fast_hot_passives_high
crossing_tt_cold := --corner tt --at temp=-40
crossing_tt_hot := --corner tt --at temp=85

# the passive crossings are corners of a configuration of their own
config_ss_cold_passives_low := $(CROSSING_CONFIG)
config_ff_hot_passives_high := $(CROSSING_CONFIG)

# startup first, since it is the longest
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach name,$(CROSSING_NAMES),$(CROSSINGS)/$(name)-$(bench).txt))

crossings:
	rm -rf $(CROSSINGS)
	$(MAKE) -j2 crossing-runs
	$(PYTHON) scripts/crossings.py $(CROSSINGS)

crossing-runs: $(CROSSING_RUNS)

crossing_name = $(firstword $(subst -, ,$*))
crossing_command = signoff sim $(or $(config_$(crossing_name)),$(CONFIG)) $(lastword $(subst -, ,$*)) \
  $(crossing_$(crossing_name)) --samples 0 -j 1 --out $(CROSSINGS)/$*

# A run that misses a row still leaves its figures, so the summary judges completeness, not the exit status.
$(CROSSINGS)/%.txt: $(BUILD)/rtl/sequencer.vvp
	@mkdir -p $(CROSSINGS)
	@echo '$$ $(crossing_command)' > $@.part
	/usr/bin/time -f 'cpu_seconds = %U + %S' -o $(CROSSINGS)/$*.time $(crossing_command) >> $@.part 2>&1; \
	  echo "exit = $$?" >> $@.part
	mv $@.part $@

# the wake-up at the corners that CI leaves out
WAKEUP := $(BUILD)/wakeup
WAKEUP_CORNERS := tt fast_hot

wakeup-corners:
	rm -rf $(WAKEUP)
	$(MAKE) -j2 $(foreach corner,$(WAKEUP_CORNERS),$(WAKEUP)/$(corner).txt)
	grep -H -E '^(wakeup_us|wakeup_silicon_us|wake_full_scale_v|exit) = ' $(foreach corner,$(WAKEUP_CORNERS),$(WAKEUP)/$(corner).txt)
	@for corner in $(WAKEUP_CORNERS); do \
	  grep -qx 'exit = 0' $(WAKEUP)/$$corner.txt || { echo "wakeup: the run at $$corner failed"; exit 1; }; done

wakeup_command = signoff sim $(CONFIG) wakeup --corner $* --samples 0 -j 1 --out $(WAKEUP)/$*

$(WAKEUP)/%.txt: $(BUILD)/rtl/sequencer.vvp
	@mkdir -p $(WAKEUP)
	@echo '$$ $(wakeup_command)' > $@.part
	@echo "commit $$(git rev-parse --short HEAD)" >> $@.part
	/usr/bin/time -f 'cpu_seconds = %U + %S' -o $(WAKEUP)/$*.time $(wakeup_command) >> $@.part 2>&1; \
	  echo "exit = $$?" >> $@.part
	mv $@.part $@

# the model over temperature at each process corner, outside CI
RECORDS := $(BUILD)/records
RECORD_CONFIG := benches/records.toml
RECORD_CORNERS := tt slow_cold fast_hot
RECORD_TEMPERATURES := m40 0 27 55 85
RECORD_NAMES := $(foreach corner,$(RECORD_CORNERS),$(foreach temperature,$(RECORD_TEMPERATURES),$(corner)_$(temperature)))

# A failed run still leaves its printout, and the document lists it, so the script judges the runs and fails
# after writing the document.
records:
	rm -rf $(RECORDS)
	mkdir -p $(RECORDS)
	git rev-parse --short HEAD > $(RECORDS)/commit
	git status --porcelain --untracked-files=no > $(RECORDS)/changes
	$(MAKE) -j2 record-runs
	$(PYTHON) scripts/model_records.py $(RECORDS) $(RECORD_NAMES) --doc doc/model_records.md

record-runs: $(foreach name,$(RECORD_NAMES),$(RECORDS)/$(name).txt)

record_temperature = $(lastword $(subst _, ,$*))
record_command = signoff sim $(RECORD_CONFIG) records --corner $(patsubst %_$(record_temperature),%,$*) \
  --at temp=$(subst m,-,$(record_temperature)) --samples 0 -j 1 --out $(RECORDS)/$*

$(RECORDS)/%.txt: $(BUILD)/rtl/sequencer.vvp $(BUILD)/layout/core.gds
	@mkdir -p $(RECORDS)
	@echo '$$ $(record_command)' > $@.part
	/usr/bin/time -f 'cpu_seconds = %U + %S' -o $(RECORDS)/$*.time $(record_command) >> $@.part 2>&1; \
	  echo "exit = $$?" >> $@.part
	mv $@.part $@

clean:
	rm -rf $(BUILD)
