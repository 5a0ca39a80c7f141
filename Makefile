# hunt-octal build and verification

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KIT      := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
STDCELL  := $(KIT)/libs.ref/sg13g2_stdcell
CONFIG   := signoff/hunt_octal.toml

CORNER ?= tt
CORE_CORNER ?= tt
TEMP   ?= 27
VDD    ?= 1.2

CELLS    := trim_mirror bias_dist bias_cell cell_unary cell_binary retime_latch latch_clock load_res supply_decap
BENCHES  := sim sim_full settle kick power
NETLISTS := $(CELLS:%=build/cells/%.spice) build/logic/dac_logic.spice
ROUTED   := build/flow/results/ihp-sg13g2/dac_logic/base
LOADS    := build/logic/dac_logic_loads.spice build/logic/dac_logic_routed.spice
STIMULUS := $(BENCHES:%=build/stim/%.spice)

.PHONY: all loads latch-window netlists stimulus test test-measure test-wiring signoff sim trim crossings core flow logic sfdr model-check datasheet clean

all: netlists stimulus build/logic/dac_logic_cosim.vvp build/core/dac_core.ext.spice $(LOADS)

netlists: $(NETLISTS)

stimulus: $(STIMULUS)

# xschem leaves the top cell's .subckt and .ends commented out
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells $<
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line" >&2; exit 1; }

build/logic/dac_logic.v: rtl/dac_logic.sv scripts/synth.tcl $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
	@mkdir -p build/logic
	TMPDIR=/tmp yosys -q -c scripts/synth.tcl

build/logic/dac_logic.spice: build/logic/dac_logic.v scripts/verilog_to_spice.tcl $(STDCELL)/spice/sg13g2_stdcell.spice
	yosys -q -p "tcl scripts/verilog_to_spice.tcl $< $@"

# The routed design's wire loads for the power bench, which needs the flow to have run
$(ROUTED)/6_final.spef: rtl/dac_logic.sv $(wildcard flow/*) scripts/flow.tcl scripts/flow_timing.tcl
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL tclsh scripts/flow.tcl

build/logic/dac_logic_loads.spice: $(ROUTED)/6_final.spef build/logic/dac_logic.spice scripts/logic_loads.tcl spice/hunt_octal.spice benches/fixture.sp
	tclsh scripts/logic_loads.tcl $< build/logic/dac_logic.spice $@

build/logic/dac_logic_routed.spice: $(ROUTED)/6_final.spef scripts/verilog_to_spice.tcl
	yosys -q -p "tcl scripts/verilog_to_spice.tcl $(ROUTED)/6_final.v $@"

loads: $(LOADS)

# the same netlist for d_cosim in the sim, kick and settle decks
build/logic/dac_logic_cosim.vvp: benches/logic_cosim.v build/logic/dac_logic.v $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v
	iverilog -g2012 -s dac_logic_cosim -o $@ $^ 2> build/logic/dac_logic_cosim.log || { cat build/logic/dac_logic_cosim.log; exit 1; }

build/stim/%.spice: scripts/stimulus.tcl scripts/measure.tcl spice/switching_order.txt
	tclsh scripts/stimulus.tcl $* build/stim

test-measure:
	tclsh tests/measure_test.tcl
	tclsh tests/order_test.tcl
	tclsh tests/spreads_test.tcl
	tclsh tests/compact_test.tcl
	tclsh tests/verilog_to_spice_test.tcl

test-wiring: netlists
	tclsh tests/wiring_test.tcl

# the whole sign-off, then what is still open
signoff: all
	signoff run signoff/dac_core.toml; core=$$?; \
	signoff run $(CONFIG); status=$$?; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	[ $$core -eq 0 ] && [ $$status -eq 0 ]

test: all test-measure test-wiring signoff

# the main job, about a hundred updates, at any corner (default typical)
SIM_RUN := build/run/sim_full-$(CORNER)-$(TEMP)-$(VDD)
sim: all
	tclsh scripts/run_bench.tcl sim_full $(CORNER) $(TEMP) $(VDD)
	SIGNOFF_DIR=$(SIM_RUN) tclsh benches/sim_post.tcl build/stim/sim_full.codes

# the production trim search at any corner, for example make trim CORNER=fs TEMP=85
trim: netlists
	tclsh scripts/run_bench.tcl trim $(CORNER) $(TEMP) $(VDD)

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: all
	tclsh scripts/crossings.tcl

# the logic's self-checking bench and reset test on the synthesised netlist
logic: build/logic/dac_logic.v
	tclsh scripts/logic_bench.tcl

# the drawn core: layout, DRC, LVS and extraction, then INL and settling on the extracted netlist
core: all core-layout
	signoff sim $(CONFIG) linearity --corner $(CORE_CORNER) --samples 0
	signoff sim $(CONFIG) settle --corner $(CORE_CORNER)

# dac_logic through the kit's stock OpenROAD flow, timed at the slow and fast corners
flow:
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL tclsh scripts/flow.tcl

# t_open and t_close of the latch clock at tt, slow and fast, for flow/dac_logic.sdc
latch-window: netlists
	tclsh scripts/latch_window.tcl

# the real-number model at any corner, for example make sfdr CORNER=ff TEMP=85 VDD=1.32 SEED=3
SFDR_SEED := $(if $(SEED),-seed $(SEED))
SFDR_RUN  := build/run/model-$(CORNER)-$(TEMP)-$(VDD)$(if $(SEED),-seed$(SEED))
sfdr: all
	tclsh scripts/run_bench.tcl $(SFDR_SEED) model $(CORNER) $(TEMP) $(VDD)
	@echo "spectrum: $(SFDR_RUN)/model_spectrum.dat"

# the model's update averages against the power bench's transistor run, at typical
model-check: all
	tclsh scripts/run_bench.tcl power tt 27 1.2
	tclsh scripts/run_bench.tcl model tt 27 1.2
	tclsh scripts/model_check.tcl build/run/power-tt-27-1.2 build/run/model-tt-27-1.2

# doc/datasheet.md and its plots from the last make signoff, which this never starts
datasheet:
	tclsh scripts/datasheet.tcl

include layout/core.mk
include mk/mc.mk

clean:
	rm -rf build
