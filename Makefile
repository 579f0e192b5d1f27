PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := flop nor3 inv clkgate lodrv rail path dac cascode damper bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/wethex.toml
CORNER ?= tt

.PHONY: all netlists seq layout layout-plot logen-plot flow test unit logic-unit logic model-spectra model-yield model-params model-corners signoff burst trim clean FORCE

all: netlists seq layout build/saves.spice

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

# ROUTED SEQUENCER
# The stock OpenROAD flow under $(FLOW_HOME); every product stays in build/flow.
flow:
	bash flow/run.sh

# SAVED VECTORS
# The burst bench keeps every device terminal of the netlists it simulates, extracted
# ones included. Extraction takes seconds and follows the layout, so it always runs.
build/saves.spice: benches/savelist.py benches/stress.py benches/fixture.spice $(CONFIG) spice/*.spice $(NETLISTS) build/seq/seq.spice layout FORCE
	python3 benches/savelist.py $(CONFIG) $@

# KIT MODELS
# Model includes of one corner for hand-run decks (.include build/kit/ss.spice);
# ss_low, ff_high and the like give the process with the other passives.
build/kit/%.spice: benches/kit.py
	@mkdir -p build/kit
	python3 benches/kit.py $* $@

# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/core.gds build/lvs/core.spice build/extracted/core_merged.spice \
	build/layout/logen.gds build/lvs/logen.spice build/extracted/logen_merged.spice

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1
	@grep -E "^$*:" build/layout/$*.log
	@! grep -iE "error|spacing:|must be at least" build/layout/$*.log
	@test -s $@

# committed plots of the layouts; need the klayout Python module
layout-plot: build/layout/core.gds
	$${PYTHON_EXE:-python3} layout/plot.py build/layout/core.gds doc/plots/core_layout.png 1000

logen-plot: build/layout/logen.gds
	$${PYTHON_EXE:-python3} layout/plot.py build/layout/logen.gds doc/plots/logen_layout.png 1000

# The LVS schematic is the core without the estimated wire and well capacitors.
build/lvs/core.spice: spice/core.spice build/xschem/path.spice build/xschem/dac.spice build/xschem/cascode.spice build/xschem/damper.spice
	@mkdir -p build/lvs
	cat build/xschem/path.spice build/xschem/dac.spice build/xschem/cascode.spice build/xschem/damper.spice > $@
	grep -v -i -E '^c(wire|well)_' spice/core.spice >> $@

# The LVS schematic of the LO generator is its SPICE level with its leaves. The drawn
# block carries its own wiring, so the SPICE level has no wire estimate.
build/lvs/logen.spice: spice/logen.spice build/xschem/flop.spice build/xschem/nor3.spice build/xschem/inv.spice build/xschem/clkgate.spice build/xschem/lodrv.spice
	@mkdir -p build/lvs
	cat build/xschem/flop.spice build/xschem/nor3.spice build/xschem/inv.spice build/xschem/clkgate.spice build/xschem/lodrv.spice spice/logen.spice > $@

# Magic writes one device a finger; the simulated netlist has the fingers merged.
# Magic's netlist comes from a copy of the configuration without the extracted key,
# because with the key signoff writes the project's netlist in its place.
build/extracted/%_merged.spice: build/layout/%.gds build/lvs/%.spice layout/merge_fingers.py signoff/%.toml
	grep -v '^extracted' signoff/$*.toml > build/lvs/$*_magic.toml
	signoff extract build/lvs/$*_magic.toml $*
	grep -q 'extracted by Magic' build/extracted/$*.spice
	python3 layout/merge_fingers.py build/extracted/$*.spice $@

# TESTS
unit:
	python3 -m pytest -q tests

# The bench has its own watchdog. The timeout also stops a hung simulator, and counts as a failure.
logic-unit: build/seq/tb_seq
	timeout 300 vvp -n build/seq/tb_seq

build/seq/tb_seq: tests/seq/tb_seq.sv rtl/seq.sv
	@mkdir -p build/seq
	iverilog -g2012 -o $@ tests/seq/tb_seq.sv rtl/seq.sv

# The logic bench around the real-number model, as signoff runs it
logic:
	python3 model/logic.py

test: all unit logic-unit signoff

# MODEL RUNS
# Long runs of the real-number model; each writes its table into doc/model.rst.
model-spectra:
	python3 model/sweeps.py spectra --periods 10

model-yield:
	python3 model/sweeps.py yield --draws 300 --seed 7 --scales 1 3 10

# The model's parameters at ss -40 C, ss 85 C and ff 85 C: the trim bench's paths
# run at each corner's own temperature and supply, nominal devices.
MODEL_RUNS := build/model_params
model-params: all
	TRIM_AT_CORNER=1 signoff sim $(CONFIG) trim --corner ss --samples 0 --at temp=-40,85 --out $(MODEL_RUNS)/ss
	TRIM_AT_CORNER=1 signoff sim $(CONFIG) trim --corner ff --samples 0 --at temp=85 --out $(MODEL_RUNS)/ff
	python3 model/sweeps.py params ss_cold=$(MODEL_RUNS)/ss/spec/trim/ss_temp_-40.0 \
		ss_hot=$(MODEL_RUNS)/ss/spec/trim/ss_temp_85.0 ff_hot=$(MODEL_RUNS)/ff/spec/trim/ff_temp_85.0

model-corners:
	python3 model/sweeps.py corners --periods 10

# Every configuration runs, and any failing fails the target.
CONFIGS := signoff/logen.toml signoff/core.toml $(CONFIG)
signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# DESIGN RUNS
# The output-power row adds both temperature ends to every corner's burst;
# tt and ff keep their own temperature here, ss runs at -40 C and 85 C.
# Each corner keeps its own folder, so a run at another corner leaves this one.
AT_tt := --at temp=27
AT_ff := --at temp=85
BURST_OUT = build/burst/$(CORNER)
burst: all
	signoff sim $(CONFIG) burst --corner $(CORNER) $(AT_$(CORNER)) --out $(BURST_OUT)
	@for run in $$(find $(BURST_OUT) -name burst.raw -printf '%h\n' | sort); do \
		echo "$$run: figures in run.log, waveforms in burst.raw"; done
	@echo "spectrum and wake-up plots: python3 doc/plots/make_plots.py RUN LABEL RUN LABEL (into build/plots)"

# PRODUCTION TRIM
# Each fixed-seed mismatch sample is one chip, trimmed at 27 C and 1.8 V as a tester
# would, with the rejection before and after. signoff takes no single sample, so the
# two that CI uses run side by side.
trim: all
	TRIM_BEFORE=1 signoff sim $(CONFIG) trim --corner tt --samples 2 -j 2

clean:
	rm -rf build
