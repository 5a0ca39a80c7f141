# dac_core layout, included from the Makefile

MAGICRC       := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SIGNOFF_FLAGS ?=
CORE_SPICE    := spice/dac_core.spice spice/source_array.spice \
                 build/cells/bias_cell.spice build/cells/cell_unary.spice build/cells/cell_binary.spice

.PHONY: core-layout

# the schematic that LVS compares against, flat in one file
build/core/dac_core.spice: $(CORE_SPICE)
	@mkdir -p build/core
	cat $(CORE_SPICE) > $@

build/core/dac_core.gds: layout/dac_core.tcl spice/switching_order.txt scripts/measure.tcl
	@mkdir -p build/core
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dac_core.tcl > build/core/magic.log 2>&1 || { tail -20 build/core/magic.log; exit 1; }
	@grep -q '^dac_core bbox' build/core/magic.log || { echo "magic did not finish dac_core" >&2; tail -20 build/core/magic.log; exit 1; }

# Parallel fingers merged in the kit's finger form and the dummy ring dropped, for simulation. The wiring
# capacitance is extracted, so the models' pre-layout estimate of it is turned off (pre_layout=0),
# as signoff does for its own extraction.
build/core/dac_core.ext.spice: build/core/dac_core.gds build/core/dac_core.spice layout/extract_core.tcl scripts/compact_netlist.tcl
	@mkdir -p build/core/extract
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract_core.tcl < /dev/null > build/core/extract/magic.log 2>&1 || { tail -20 build/core/extract/magic.log; exit 1; }
	@grep -q '^extract_core done' build/core/extract/magic.log || { echo "magic did not finish the extraction of dac_core" >&2; grep -A3 '^extract_core failed' build/core/extract/magic.log || tail -20 build/core/extract/magic.log; exit 1; }
	tclsh scripts/compact_netlist.tcl -param pre_layout=0 dac_core build/core/dac_core.spice build/core/extract/dac_core_flat.spice $@

core-layout: build/core/dac_core.spice build/core/dac_core.gds build/core/dac_core.ext.spice
	signoff run $(SIGNOFF_FLAGS) signoff/dac_core.toml
