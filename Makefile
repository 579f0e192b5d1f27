PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := flop nor3 inv clkgate lodrv rail path dac cascode damper bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/wethex.toml
CORNER ?= tt

.PHONY: all netlists seq kitcells test unit logic-unit signoff burst trim clean

all: netlists seq kitcells build/saves.spice

# SCHEMATICS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# SEQUENCER
seq: build/seq/seq.spice

build/seq/seq.spice: rtl/seq.sv rtl/seq.ys rtl/seq_spice.py
	@mkdir -p build/seq
	ln -sf $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib build/seq/cells.lib
	TMPDIR=/tmp yosys -q -s rtl/seq.ys
	python3 rtl/seq_spice.py build/seq/seq.json $@

# KIT CELLS
# The sequencer's kit cells as every bench simulates them, extracted from the kit's layouts.
KITCELLS := sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__clkinv_1
kitcells: $(KITCELLS:%=build/extracted/%.spice)

build/extracted/%.spice: $(CONFIG)
	signoff extract $(CONFIG) $*

# SAVED VECTORS
# The burst bench keeps every device terminal and nothing inside the device models.
build/saves.spice build/asleep.spice: benches/savelist.py benches/stress.py benches/fixture.spice spice/*.spice $(NETLISTS) build/seq/seq.spice kitcells
	python3 benches/savelist.py $@

# TESTS
unit:
	python3 -m pytest -q tests

# The bench has its own watchdog. The timeout also stops a hung simulator, and counts as a failure.
logic-unit: build/seq/tb_seq
	timeout 300 vvp -n build/seq/tb_seq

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

# production trim at tt, with the rejection before and after
trim: all
	TRIM_BEFORE=1 signoff sim $(CONFIG) trim --corner tt --samples 0

clean:
	rm -rf build
