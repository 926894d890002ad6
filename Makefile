# Build, tests and sign-off of the bandgap reference

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

YOSYS ?= yosys
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.DELETE_ON_ERROR:
.PHONY: all layout test unit signoff chop ramp_phase2 clean

all: build/chopgen.spice build/clock.inc layout

layout: build/gds/bgr_core.gds

# abc hangs where TMPDIR is long
build/chopgen.json: rtl/chopgen.sv scripts/chopgen.tcl
	mkdir -p build
	TMPDIR=/tmp $(YOSYS) -q -l build/chopgen.yosys.log -c scripts/chopgen.tcl

build/chopgen.spice: build/chopgen.json bgr/gate_netlist.py
	$(PYTHON) bgr/gate_netlist.py --top chopgen -o $@ $<

build/gds/bgr_core.gds: scripts/draw_core.py
	$(PYTHON) scripts/draw_core.py -o $@

# the layout's picture in doc/, committed
doc/bgr_core_layout.png: build/gds/bgr_core.gds scripts/layout_png.py
	$(PYTHON) scripts/layout_png.py $< -o $@ --width 1000

# CLK for the clocked benches, as long as the longest of them
build/clock.inc: bgr/clock.py
	mkdir -p build
	$(PYTHON) -m bgr.clock --stop-us 250 -o $@

# the whole circuit chopping at typical: Vref, ripple, residual offset and supply current
chop: all
	signoff sim signoff/bandgap.toml chop --corner tt --samples 0

# supply ramps of 1 us to 1 ms at fast_hot in static phase 2, to look for a second state
ramp_phase2: all
	signoff sim tests/cases/ramp_phase2.toml ramp_phase2 --corner fast_hot --at ramp=1u,10u,100u,1m

unit:
	$(PYTHON) -m unittest discover -s tests -v

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: all unit signoff
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending

clean:
	rm -rf build
