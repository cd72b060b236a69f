PYTHON ?= python3
CORNER ?= tt_1p20V_27C
VIN ?= 0.1
CONFIG ?= signoff/banos.toml

.PHONY: all rtl layout convert pytest signoff check clean

KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout

all: rtl layout

rtl: build/rtl/sar_ctrl.spice

build/rtl/sar_ctrl.spice: rtl/sar_ctrl.sv rtl/synth.tcl rtl/spice_netlist.py
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -c rtl/synth.tcl

layout: build/layout/comparator.gds

build/layout/comparator.gds build/layout/latch.gds: layout/comparator.py layout/latch.py
	mkdir -p build/layout
	$(KLAYOUT) -zz -r layout/comparator.py

convert: rtl
	signoff sim $(CONFIG) adc --corner $(CORNER) --at vin=$(VIN)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

check: pytest signoff

clean:
	rm -rf build
