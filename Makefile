CONFIG := signoff/rimcalamp.toml
PYTHON ?= python3

.PHONY: all rtl typical test unit signoff clean

all: typical

rtl: build/rtl/rimcalamp_cal.vvp

build/rtl/rimcalamp_cal.vvp: rtl/rimcalamp_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the typical whole-circuit run: power-up, calibration, idle window, step
typical: rtl
	signoff sim $(CONFIG) cal --corner tt

# the core's layout; Magic exits with 0 on a script error, so the GDS is checked
.PHONY: layout layout-png
layout:
	rm -f build/layout/rimcalamp_cfoa.gds
	magic -dnull -noconsole -rcfile $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.tech/magic/sky130A.magicrc layout/rimcalamp_cfoa.tcl </dev/null
	test -s build/layout/rimcalamp_cfoa.gds

layout-png: layout
	$(or $(PYTHON_EXE),python3) scripts/layout_png.py build/layout/rimcalamp_cfoa.gds doc/rimcalamp_cfoa_layout.png

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

test: rtl unit signoff

clean:
	rm -rf build
