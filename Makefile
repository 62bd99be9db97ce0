# zarvel anti-alias filter

override PDK := ihp-sg13g2
export PDK

CELLS := gm gm_master level_shifter error_amp tuning_amp tune_shift trim_string string_select mode_switch tune_ref bias caps_biquad1 caps_biquad2 caps_loop
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIG := signoff/zarvel.toml
CORNER ?= tt

.PHONY: all netlist sim corners mismatch trim test check clean layout extract crossings model model-check \
        model-records datasheet nodeset

all: netlist

netlist: $(NETLISTS) build/netlist/biquad2_lvs.spice

# xschem needs a ~/.xschem of its own, and takes only its last --tcl option
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< > $(@D)/$*.log 2>&1
	@if grep -q "IS MISSING" $@; then echo "$@: missing symbol"; rm -f $@; exit 1; fi
	@grep -q "^\.subckt $* " $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# biquad 2's LVS schematic: its leaves without the estimated wire loads
build/netlist/biquad2_lvs.spice: build/netlist/gm.spice build/netlist/level_shifter.spice build/netlist/caps_biquad2.spice
	grep -hv cparasitic $^ > $@

# biquad 2 layout, drawn by a Magic script from the kit's generators
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: build/layout/biquad2.gds doc/biquad2_layout.png

# Magic exits 0 after a script error, so the GDS is removed first and checked after.
build/layout/biquad2.gds: layout/biquad2.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/biquad2.log 2>&1
	@test -s $@ || { echo "$@ not written, see build/layout/biquad2.log"; exit 1; }

doc/biquad2_layout.png: build/layout/biquad2.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

extract: build/layout/biquad2.gds build/netlist/biquad2_lvs.spice
	signoff extract signoff/zarvel_biquad.toml biquad2

clean:
	rm -rf build

# signoff runs; JOBS cores, one ngspice thread each
JOBS ?= $(shell nproc)
BENCHES := operating function input_cm thd noise psrr startup fsel_settle fsel_ratio loops trim

sim: netlist build/layout/biquad2.gds
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(JOBS)

corners: netlist build/layout/biquad2.gds
	signoff sim $(CONFIG) $(BENCHES) --corner slow,fast --samples 0 -j $(JOBS)

mismatch: netlist build/layout/biquad2.gds
	signoff sim $(CONFIG) psrr operating_mismatch fsel_ratio --corner tt --samples 30 -j $(JOBS)

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS := slow,fast_hot_low,slow_hot_low,fast_cold_high,slow_mos_fast_passives,fast_mos_slow_passives,sf_cold_low,fs_hot_high

CROSSING_BENCHES := operating loops startup fsel_settle function thd
CROSSING_RUN := build/signoff/crossings.sim.$(subst $(eval) ,+,$(CROSSING_BENCHES))

# A row missed at a crossing fails the run, but the table is written first, since it shows the miss.
crossings: netlist build/layout/biquad2.gds
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS); \
	status=$$?; \
	python3 -m zarvel.crossings doc/crossings.rst $(CONFIG) \
	  "The run was make crossings on commit $$(git rev-parse --short HEAD)." $(CROSSING_RUN)/spec/values.csv && \
	exit $$status

# Newton's starting points for the benches, from a power-up at each corner and crossing in both
# modes. Run again after a change to the circuit or the layout, when Newton no longer converges.
NODESET_RUN := build/signoff/nodeset.sim.nodeset
TRIM_POINTS := tt_-40C_3.0V,tt_-40C_3.6V,tt_85C_3.0V,tt_85C_3.6V,slow_27C_3.3V,slow_-40C_3.6V,slow_85C_3.0V,slow_85C_3.6V,\
               fast_27C_3.3V,fast_-40C_3.0V,fast_-40C_3.6V,fast_85C_3.0V

nodeset: netlist build/layout/biquad2.gds
	signoff sim bench/nodeset.toml nodeset --corner tt,fast,$(CROSSINGS),$(subst $(eval) ,,$(TRIM_POINTS)) \
	  --at fsel=0,1 --samples 0 -j $(JOBS)
	python3 -m zarvel.nodeset bench/nodeset.inc bench/nodeset_biquad2.inc $(NODESET_RUN)/spec/nodeset/*/run.log

# Verilog-A model; the model bench compiles its own copy in each run folder
model: build/model/zarvel.osdi

build/model/zarvel.osdi: model/zarvel.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# the model fitted at one corner and compared with the transistors, CORNER = tt, slow or fast (ss, ff)
MODEL_CORNER = $(patsubst ss,slow,$(patsubst ff,fast,$(CORNER)))

model-check: netlist build/layout/biquad2.gds
	signoff sim $(CONFIG) model --corner $(MODEL_CORNER) --samples 0 -j 1

# records too long for CI, on the model fitted at every corner, plus one transistor two-tone run at tt
model-records: netlist build/layout/biquad2.gds
	signoff sim $(CONFIG) model --corner tt,slow,fast --samples 0 -j 3
	signoff sim bench/records.toml two_tone --corner tt --samples 0 -j 1
	python3 -m zarvel.records

# datasheet from the last make check and the model's records
datasheet:
	python3 -m zarvel.datasheet

# production trim as a tester runs it, CORNER = tt, ss or ff
trim: netlist
	python3 -m zarvel.trimbench --tester --process $(CORNER)

test:
	python3 -m pytest -q tests

check: netlist build/layout/biquad2.gds test
	signoff run signoff/zarvel_biquad.toml -j $(JOBS)
	signoff run $(CONFIG) -j $(JOBS)
