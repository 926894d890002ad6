# Gate netlists for the analog benches

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

YOSYS ?= yosys
PYTHON ?= python3

.DELETE_ON_ERROR:
.PHONY: all

all: build/chopgen.spice

# abc hangs where TMPDIR is long
build/chopgen.json: rtl/chopgen.sv scripts/chopgen.tcl
	mkdir -p build
	TMPDIR=/tmp $(YOSYS) -q -l build/chopgen.yosys.log -c scripts/chopgen.tcl

build/chopgen.spice: build/chopgen.json bgr/gate_netlist.py
	$(PYTHON) bgr/gate_netlist.py --top chopgen -o $@ $<
