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
build/clock.inc: bgr/clock.py Makefile
	mkdir -p build
	$(PYTHON) -m bgr.clock --stop-us 450 -o $@

# the whole circuit chopping at typical: Vref, ripple, residual offset and supply current
chop: all
	signoff sim signoff/bandgap.toml chop --corner tt --samples 0

# supply ramps of 1 us to 1 ms at fast_hot in static phase 2, to look for a second state
ramp_phase2: all
	signoff sim tests/cases/ramp_phase2.toml ramp_phase2 --corner fast_hot --at ramp=1u,10u,100u,1m

# each block's shortest bench at the crossings of process, temperature, supply and passives
CROSSINGS := slow_cold_rc_low fast_hot_low_supply fast_hot_rc_high slow_hot_rc_low fast_cold_high_supply_rc_high \
	sf_cold_low_supply_rc_high
CROSSING_BENCHES := psrr stability slowramp trim chop startup_margin

# A missed row or a failed run does not stop the others, and fails the target at the end. The psrr
# bench runs at the lowest, centre and highest trim codes, because the code moves the tap's gain.
.PHONY: crossings settle_late_reset_mismatch startup_margin
crossings: all
	@missed=; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		case $$bench in psrr) at="--at code=0,16,31";; *) at=;; esac; \
		signoff sim tests/cases/crossings.toml $$bench --corner $$corner --samples 0 -j 1 $$at \
			--out build/crossings/$$corner/$$bench || missed="$$missed $$corner/$$bench"; \
	done; done; test -z "$$missed" || { echo "missed or failed:$$missed"; exit 1; }

# the start-up's margin over 20 samples at its worst point, ff, -40 C, 1.98 V with high passives
startup_margin: all
	signoff sim tests/cases/startup_margin.toml startup_margin --corner fast_cold_high_supply_rc_high --samples 20 \
		-j 2 --out build/startup_margin

# Sample 20 has the largest raw amplifier offset of the 20 mismatch samples (doc/crossings.md).
# signoff gives sample k the seed k and has no option for one sample alone, so samples 1 to 20 run.
LATE_RESET_SAMPLE := 20

settle_late_reset_mismatch: all
	signoff sim tests/cases/settle_late_reset_mismatch.toml startup --corner tt --samples $(LATE_RESET_SAMPLE) \
		--at release=60u -j 6 --out build/settle_late_reset_mismatch

# The startup bench with RST_N at the ramp's end and 50 us after it, at the sign-off corners, the crossings
# and ff, 125 C, 1.62 V with high passives (doc/crossings.md)
.PHONY: settle_release
settle_release: all
	signoff sim tests/cases/settle_release.toml startup_long --samples 0 -j 6 --out build/settle_release

# 2 fF planted from PI1 to INP, then from PO1 to the folding node fold_p, each over the chop bench's
# 20 samples at tt (doc/crossings.md)
COUPLING_CASES := pi1_inp po1_fold
COUPLING_OUT ?= build/coupling_stress

.PHONY: coupling_stress
coupling_stress: all
	@missed=; for case in $(COUPLING_CASES); do \
		signoff sim tests/cases/coupling_$$case.toml chop --corner tt --samples 20 -j 3 \
			--out $(COUPLING_OUT)/$$case || missed="$$missed $$case"; \
	done; test -z "$$missed" || { echo "missed or failed:$$missed"; exit 1; }

# The model's trim yield over 1000 parts, with the spread of 20 transistor samples, recorded in doc/
.PHONY: yield typical_parameters datasheet_plots
yield: all
	signoff sim signoff/bandgap.toml model --corner tt --samples 20 -j 6 --out build/yield
	$(PYTHON) -m bgr.trim_yield build/yield/spec/model --parts 1000 --seed 1 \
		--markdown doc/trim_yield.md --plot doc/trim_yield.png

# The production trim's model of the typical part, committed: the model bench's parameters at tt
typical_parameters: all
	signoff sim signoff/bandgap.toml model --corner tt --samples 0 --out build/typical_parameters
	$(PYTHON) -c 'import json, sys; found = json.load(open(sys.argv[1])); \
		found["generated_by"] = "make typical_parameters: the model bench at tt, extracted core"; \
		json.dump(found, open(sys.argv[2], "w"), indent=1)' \
		build/typical_parameters/spec/model/tt/parameters.json bgr/typical_parameters.json

# The datasheet's plots in doc/, from typical runs of trim, chop and startup
DATASHEET := build/datasheet
datasheet_plots: all
	signoff sim signoff/bandgap.toml trim --corner tt --samples 0 --out $(DATASHEET)/trim
	signoff sim signoff/bandgap.toml chop --corner tt --samples 0 --out $(DATASHEET)/chop
	signoff sim signoff/bandgap.toml startup --corner tt --samples 0 --out $(DATASHEET)/startup
	$(PYTHON) scripts/datasheet_plots.py --trim $(DATASHEET)/trim/spec/trim/tt --chop $(DATASHEET)/chop/spec/chop/tt \
		--startup $(DATASHEET)/startup/spec/startup/tt --view extracted -o doc \
		--run "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- bgr benches design rtl scripts || echo ' with uncommitted changes')"

unit:
	$(PYTHON) -m unittest discover -s tests -v

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: all unit signoff
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending

clean:
	rm -rf build
