# hunt-octal build and verification

PDK_ROOT ?= /opt/pdk
KIT      := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc

CELLS := trim_mirror bias_dist bias_cell cell_unary cell_binary retime_latch latch_clock load_res
CELL_NETLISTS := $(patsubst %,build/cells/%.spice,$(CELLS))

.PHONY: all netlists clean

all: netlists

netlists: $(CELL_NETLISTS)

# xschem leaves the top cell's .subckt and .ends commented out
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells $<
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt line" >&2; exit 1; }

clean:
	rm -rf build
