# dac_core layout, included from the Makefile

MAGICRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_SPICE  := spice/dac_core.spice spice/source_array.spice \
               build/cells/bias_cell.spice build/cells/cell_unary.spice build/cells/cell_binary.spice

.PHONY: core-layout

# the schematic that LVS compares against, flat in one file
build/core/dac_core.spice: $(CORE_SPICE)
	@mkdir -p build/core
	cat $(CORE_SPICE) > $@

build/core/dac_core.gds: layout/dac_core.tcl
	@mkdir -p build/core
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dac_core.tcl > build/core/magic.log 2>&1 || { tail -20 build/core/magic.log; exit 1; }
	@grep -q '^dac_core bbox' build/core/magic.log || { echo "magic did not finish dac_core" >&2; tail -20 build/core/magic.log; exit 1; }

core-layout: build/core/dac_core.spice build/core/dac_core.gds
	signoff run signoff/dac_core.toml
