CELLS := bias lo_buffer mixer_core tia trim_dac comparator
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
XSCHEMRC := xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

comma := ,
space := $(subst ,, )

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists cosim layout antenna channel crossings band plots model_smoke linearity im3_transistors logic flow iip2 im2_trim check test clean

all: netlists cosim layout

netlists: $(NETLISTS)

# xschem exits 1 without a ~/.xschem, and parallel runs need the in-memory undo
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) $(XSCHEMRC)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o $(abspath $(@D)) $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "netlist of $* has no top subcircuit"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* misses a subcircuit"; rm -f $@; exit 1; }

# drawn cells, each built in a folder of its own, since Magic names generated devices by a random suffix
DRAWN := mixer_core bias

layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/layout/%.spice)

# magic exits 0 after a tcl error, so its log is checked
# a cell whose schematic holds no rppd needs no EXTBlock, and extblock.py refuses it
build/layout/%.gds: layout/%.tcl layout/extblock.py build/netlist/%.spice
	rm -rf build/layout/$* $@ && mkdir -p build/layout/$*
	cd build/layout/$* && $(MAGIC) $(abspath layout/$*.tcl) > magic.log 2>&1
	@! grep -q '^Error' build/layout/$*/magic.log || { grep '^Error' build/layout/$*/magic.log; exit 1; }
	if grep -q ' rppd ' build/netlist/$*.spice; then \
		$(PYTHON) layout/extblock.py build/layout/$*/$*.gds $@; \
	else \
		cp build/layout/$*/$*.gds $@; \
	fi

build/layout/%.spice: build/layout/%.gds layout/extract.tcl layout/netlist.py
	cd build/layout/$* && CELL=$* $(MAGIC) $(abspath layout/extract.tcl) > extract.log 2>&1
	@grep -q '^.subckt $* ' build/layout/$*/$*_all.spice || { echo "extraction of $* failed"; exit 1; }
	$(PYTHON) layout/netlist.py build/layout/$*/$*_all.spice $@

# the kit's antenna deck on each drawn cell, since signoff's drc leaves antennas aside
antenna: $(DRAWN:%=build/antenna/%.pass)

build/antenna/%.pass: build/layout/%.gds layout/antenna.py
	@rm -f $@
	$(PYTHON) layout/antenna.py $< $* $(@D)/$*
	touch $@

# committed picture for the readme
doc/%_layout.png: build/layout/%.gds layout/png.py
	$(PYTHON) layout/png.py $< $@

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
	signoff sim benches/crossings.toml model --corner $(CROSSINGS) --samples 0 -j 3 \
		--out build/signoff/crossings_model

# conversion gain across the band at the three corners, outside CI
BAND := $(foreach corner,tt ss_cold ff_hot,$(foreach lo,2400 2420 2440 2460 2476,$(corner)_$(lo)))

band: all
	signoff sim benches/band.toml cg --corner $(subst $(space),$(comma),$(BAND)) -j 2 --out build/signoff/band

# datasheet plots from the runs that make them; matplotlib is needed for these alone
RUN := build/signoff/tumbler_quad/spec
IM3_RUN := build/signoff/im3_level
SEARCH_RUN ?= $(RUN)/trim/tt_sample_3/trim.txt

plots: doc/search.png doc/cg_band.png doc/iip2_samples.png doc/im3_level.png doc/im3_transistors.png doc/iip2_seed2.png \
	doc/im2_trim_seed2.png

build/matplotlib.stamp:
	@mkdir -p $(@D)
	$(PYTHON) -m pip install matplotlib
	touch $@

doc/search.png: doc/plots/search.py $(SEARCH_RUN) | build/matplotlib.stamp
	$(PYTHON) $^ $@

doc/cg_band.png: doc/plots/cg_band.py build/signoff/band/spec/values.csv | build/matplotlib.stamp
	$(PYTHON) $^ $@

doc/iip2_samples.png: doc/plots/iip2_samples.py $(RUN)/values.csv | build/matplotlib.stamp
	$(PYTHON) $^ $@

doc/im3_level.png: doc/plots/im3_level.py doc/linearity.md | build/matplotlib.stamp
	$(PYTHON) $^ $@

doc/iip2_seed2.png: doc/plots/iip2_record.py doc/iip2_seed2.csv | build/matplotlib.stamp
	$(PYTHON) $^ $@

doc/im2_trim_seed2.png: doc/plots/im2_record.py doc/im2_trim_seed2.csv | build/matplotlib.stamp
	$(PYTHON) $^ $@

doc/im3_transistors.png: doc/plots/im3_transistors.py $(IM3_RUN)/spec/im3_level/tt/command.log | build/matplotlib.stamp
	$(PYTHON) $< $(IM3_RUN) $@

# the real-number model's own testbench in Icarus: a trim step, two comparator decisions and a converted tone
model_smoke:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/smoke rtl/tumbler_quad_model.sv rtl/tumbler_quad_model_tb.sv
	vvp -n build/model/smoke

# trim_search around the model and its reset test in Icarus, and trim_search through the kit's stock OpenROAD flow
logic:
	signoff sim signoff/tumbler_quad.toml logic --corner tt --out build/signoff/logic

flow:
	signoff sim signoff/tumbler_quad.toml flow --corner tt --out build/signoff/flow

# the model's fundamental and IM3 against tone level at tt, outside CI; the model bench runs first if it has not
MODEL_RUN := signoff sim signoff/tumbler_quad.toml model --corner tt --out build/signoff/linearity
MODEL_PARAMETERS := build/signoff/linearity/spec/model/tt/model_parameters.txt

$(MODEL_PARAMETERS):
	$(MODEL_RUN)

linearity: $(MODEL_PARAMETERS)
	$(PYTHON) benches/model/linearity.py $(MODEL_PARAMETERS) doc/linearity.md doc/im3_vs_level.png --run "$(MODEL_RUN)"

# the channel's IM3 on transistors against tone level at the three corners, and its table, outside CI
im3_transistors: all
	signoff sim benches/linearity.toml im3_level --corner tt,ss_cold,ff_hot -j 3 --out $(IM3_RUN)
	$(PYTHON) doc/plots/im3_table.py $(IM3_RUN) doc/im3_transistors.md

# iip2 samples at tt and their table in doc/, outside CI: CI's draw by default, another with SEED and SAMPLES
# the table is written after a failed sample too, and the target then fails
SAMPLES ?= 10
IIP2_NAME := $(if $(SEED),iip2_seed$(SEED),iip2_samples)
IIP2_RUN := build/signoff/$(IIP2_NAME)

iip2: all
	status=0; signoff sim signoff/tumbler_quad.toml model_mismatch --corner tt --samples $(SAMPLES) \
		$(if $(SEED),--seed $(SEED)) -j 4 --out $(IIP2_RUN) || status=$$?; \
	$(PYTHON) doc/plots/iip2_csv.py $(IIP2_RUN)/spec/values.csv doc/$(IIP2_NAME).csv && exit $$status

# production im2 trim search at tt, outside CI: CI's draw by default, another with SEED and SAMPLES. Its table goes
# to doc/ and its codes into the committed code table, which the trim and model_mismatch benches read
IM2_NAME := $(if $(SEED),im2_trim_seed$(SEED),im2_trim_samples)
IM2_RUN := build/signoff/$(IM2_NAME)

im2_trim: all
	status=0; signoff sim benches/im2.toml im2_search --corner tt --samples $(SAMPLES) \
		$(if $(SEED),--seed $(SEED)) -j 4 --out $(IM2_RUN) || status=$$?; \
	$(PYTHON) doc/plots/im2_table.py $(IM2_RUN)/spec doc/$(IM2_NAME).csv tests/cases/im2_codes.csv && exit $$status

test:
	$(PYTHON) -m pytest -q tests

check: all test antenna
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build

-include rtl/cosim.mk
