# make mc SEED=7 [CORNER=tt TEMP=27 VDD=1.2]: the linearity bench on one fixed-seed mismatch sample

CORNER ?= tt
TEMP   ?= 27
VDD    ?= 1.2

.PHONY: mc

mc: netlists
	@test -n "$(SEED)" || { echo "make mc needs a seed, for example make mc SEED=7" >&2; exit 2; }
	tclsh scripts/run_bench.tcl -seed $(SEED) linearity $(CORNER) $(TEMP) $(VDD) \
	  benches/linearity_post.tcl scripts/spreads.tcl
