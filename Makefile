PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := flop nor3 inv clkgate lodrv path dac cascode damper bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/wethex.toml
CORNER ?= tt

.PHONY: all netlists seq test unit logic-unit signoff burst trim clean FORCE

all: netlists seq build/saves.spice

# SCHEMATICS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# SEQUENCER
seq: build/seq/seq.spice

build/seq/seq.spice: rtl/seq.sv rtl/seq.tcl rtl/seq_spice.py
	@mkdir -p build/seq
	TMPDIR=/tmp yosys -q -c rtl/seq.tcl
	python3 rtl/seq_spice.py build/seq/seq.json $@

# SAVED VECTORS
# The burst bench keeps every device terminal of the netlists it simulates, extracted
# ones included. Extraction takes seconds and follows the layout, so it always runs.
build/saves.spice: benches/savelist.py benches/stress.py benches/fixture.spice $(CONFIG) spice/*.spice $(NETLISTS) build/seq/seq.spice FORCE
	python3 benches/savelist.py $(CONFIG) $@

# KIT MODELS
# Model includes of one corner for hand-run decks (.include build/kit/ss.spice);
# ss_low, ff_high and the like give the process with the other passives.
build/kit/%.spice: benches/kit.py
	@mkdir -p build/kit
	python3 benches/kit.py $* $@

# TESTS
unit:
	python3 -m pytest -q tests

logic-unit: build/seq/tb_seq
	vvp -n build/seq/tb_seq

build/seq/tb_seq: tests/seq/tb_seq.sv rtl/seq.sv
	@mkdir -p build/seq
	iverilog -g2012 -o $@ tests/seq/tb_seq.sv rtl/seq.sv

test: all unit logic-unit signoff

signoff: all
	signoff run $(CONFIG)

# DESIGN RUNS
# The output-power row adds both temperature ends to every corner's burst;
# tt and ff keep their own temperature here, ss runs at -40 C and 85 C.
AT_tt := --at temp=27
AT_ff := --at temp=85
burst: all
	signoff sim $(CONFIG) burst --corner $(CORNER) $(AT_$(CORNER))

# PRODUCTION TRIM
# Each fixed-seed mismatch sample is one chip, trimmed at 27 C and 1.8 V as a tester
# would, with the rejection before and after. signoff takes no single sample, so the
# two that CI uses run side by side.
trim: all
	TRIM_BEFORE=1 signoff sim $(CONFIG) trim --corner tt --samples 2 -j 2

clean:
	rm -rf build
