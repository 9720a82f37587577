CELLS := bias lo_buffer mixer_core tia trim_dac comparator
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
XSCHEMRC := xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: all netlists cosim channel crossings check test clean

all: netlists cosim

netlists: $(NETLISTS)

# xschem exits 1 without a ~/.xschem, and parallel runs need the in-memory undo
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) $(XSCHEMRC)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o $(abspath $(@D)) $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "netlist of $* has no top subcircuit"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* misses a subcircuit"; rm -f $@; exit 1; }

channel: all
	signoff sim signoff/tumbler_quad.toml channel --corner tt

# the specification's crossings of supply, temperature and passives, outside CI
# benches/crossings.toml lies outside signoff/, so make check never runs it
CROSSINGS := ss_cold_bcs,ff_hot_low,ff_hot_wcs

crossings: all
	signoff sim benches/crossings.toml gm_bias lo_gates tia_loop tia_start dac_search cg \
		--corner $(CROSSINGS) --samples 0 -j 2 --out build/signoff/crossings
	signoff sim benches/crossings.toml cmp_offset --corner $(CROSSINGS) --samples 2 -j 2 \
		--out build/signoff/crossings_cmp

test:
	$(PYTHON) -m pytest -q tests

check: all test
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build

-include rtl/cosim.mk
