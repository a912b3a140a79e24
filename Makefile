CONFIG := signoff/rimcalamp.toml
PYTHON ?= python3

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RECORDS := records/rimcalamp_records.toml
CORNERS := tt,ss_cold,ss_hot,ff_hot,sf_cold,fs_hot
CROSSINGS := ss_cold,cross_ff_hot_4v5,cross_ss_cold_rc_low,cross_ff_hot_rc_high
JOBS ?= 4

.PHONY: all rtl typical test unit signoff clean headroom crossings gain8 core-thd

all: typical

rtl: build/rtl/rimcalamp_cal.vvp

build/rtl/rimcalamp_cal.vvp: rtl/rimcalamp_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the typical whole-circuit run: power-up, calibration, idle window, step,
# with the drawn core's extraction
typical: rtl layout
	signoff sim $(CONFIG) cal --corner tt --samples 0

# the controller through the stock OpenROAD flow, into build/flow
.PHONY: flow flow-png
flow:
	bash flow/flow.sh

flow-png: flow
	$(or $(PYTHON_EXE),python3) scripts/layout_png.py build/flow/results/sky130hd/rimcalamp_cal/base/6_final.gds doc/datasheet/controller_layout.png 600

# the core's layout; Magic exits with 0 on a script error, so the GDS is checked
.PHONY: layout layout-png
layout:
	rm -f build/layout/rimcalamp_cfoa.gds
	magic -dnull -noconsole -rcfile $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.tech/magic/sky130A.magicrc layout/rimcalamp_cfoa.tcl </dev/null
	test -s build/layout/rimcalamp_cfoa.gds

layout-png: layout
	$(or $(PYTHON_EXE),python3) scripts/layout_png.py build/layout/rimcalamp_cfoa.gds doc/rimcalamp_cfoa_layout.png

# the datasheet's curves from one signoff run; RUN_LABEL names that run on each
RUN ?= build/signoff/rimcalamp
RUN_LABEL ?= $(RUN)
.PHONY: datasheet-plots
datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py $(RUN) doc/datasheet "$(RUN_LABEL)"

unit:
	$(PYTHON) -m pytest -q tests

# every configuration whole, the core's layout first
signoff: rtl layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# records outside CI, kept in doc/crossings.rst, and ac at gain 8
headroom: rtl
	mkdir -p build/records
	signoff sim $(RECORDS) headroom dac_headroom --corner $(CORNERS) --at vdd=4.5 --schematic --samples 0 -j $(JOBS) --out build/records/headroom > build/records/headroom.log 2>&1; status=$$?; cat build/records/headroom.log; exit $$status

gain8: rtl
	mkdir -p build/records
	signoff sim $(RECORDS) ac_gain8 --corner $(CORNERS) --schematic --samples 0 -j $(JOBS) --out build/records/gain8 > build/records/gain8.log 2>&1; status=$$?; cat build/records/gain8.log; exit $$status

# the core alone at 4.5 V: THD and the X pair's and Z mirrors' drain headroom
core-thd:
	mkdir -p build/records
	signoff sim records/rimcalamp_core_records.toml core_thd --corner $(CORNERS) --at vdd=4.5 --schematic --samples 0 -j $(JOBS) --out build/records/core_thd > build/records/core_thd.log 2>&1; status=$$?; cat build/records/core_thd.log; exit $$status

crossings: rtl
	mkdir -p build/records
	signoff sim $(RECORDS) ac bias trim dac_loops cal --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/records/crossings > build/records/crossings.log 2>&1; status=$$?; cat build/records/crossings.log; exit $$status

# records outside CI from the model: the calibration of 10,000 offsets, and
# THD against swing at 4.5 V beside the transistors' thd runs
MODEL_RECORDS := build/records/model
.PHONY: calibration distortion

calibration:
	mkdir -p $(MODEL_RECORDS)
	signoff sim $(CONFIG) model --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/records/model_runs > $(MODEL_RECORDS)/model_runs.log 2>&1; status=$$?; \
	$(PYTHON) model/calibration_record.py build/records/model_runs $(MODEL_RECORDS) > $(MODEL_RECORDS)/calibration.log 2>&1 || status=1; \
	cat $(MODEL_RECORDS)/calibration.log; exit $$status

# thd's own status is left out, as its sf_cold row is a known miss; the record
# fails any corner whose thd figure is missing
distortion: rtl
	mkdir -p $(MODEL_RECORDS)
	signoff sim $(CONFIG) model --corner $(CORNERS) --at vdd=4.5 --samples 0 -j $(JOBS) --out build/records/model_runs_4v5 > $(MODEL_RECORDS)/model_runs_4v5.log 2>&1; status=$$?; \
	signoff sim $(CONFIG) thd --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/records/thd_runs > $(MODEL_RECORDS)/thd_runs.log 2>&1; \
	$(PYTHON) model/distortion_record.py build/records/model_runs_4v5 $(MODEL_RECORDS) build/records/thd_runs > $(MODEL_RECORDS)/distortion.log 2>&1 || status=1; \
	cat $(MODEL_RECORDS)/distortion.log; exit $$status

test: rtl unit signoff

clean:
	rm -rf build
