# make mc SEED=7 [CORNER=tt TEMP=27 VDD=1.2 CORE=schematic]: the linearity bench on one fixed-seed
# mismatch sample, with the extracted core unless CORE=schematic

CORNER ?= tt
TEMP   ?= 27
VDD    ?= 1.2
CORE   ?= extracted

.PHONY: mc

mc: netlists
	@test -n "$(SEED)" || { echo "make mc needs a seed, for example make mc SEED=7" >&2; exit 2; }
	tclsh scripts/run_bench.tcl -seed $(SEED) -core $(CORE) linearity $(CORNER) $(TEMP) $(VDD) \
	  benches/linearity_post.tcl scripts/spreads.tcl
