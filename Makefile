XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
# Every xschem/NAME.sch is a source. The DAC's, a regular array, is written
# by tools/mkdac.py and committed beside it.
SCHEMATICS := xschem/ligaf_dac.sch
NETLISTS := $(sort $(patsubst xschem/%.sch,build/xschem/%.spice,$(wildcard xschem/*.sch) $(SCHEMATICS)))

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build netlists schematics demo targets test clean crossings records period-step mismatch-groups dac-line pictures
.DELETE_ON_ERROR:

all: build demo

build: netlists logic layout

# drawn Q=2.94 section
.PHONY: layout
layout: build/layout/ligaf_s1.gds

build/layout/ligaf_s1.gds: layout/ligaf_s1.tcl
	@mkdir -p $(@D)
	sh layout/build.sh

# whole circuit and logic at tt: calibrate from power-up, then the filter's cutoff
demo: build
	signoff sim signoff/ligaf.toml whole_cal --corner tt

# typical codes and race targets for the RTL, from the transistors at tt
targets: build
	signoff sim signoff/ligaf.toml targets --corner tt

# Runs kept outside CI, recorded in doc/records.rst and doc/crossings.rst
# RECORDS_50_CORNER is the corner whose calibrated cutoff at 50 Hz and the
# lowest reference lies furthest from the setting in the crossings.
RECORDS_50_CORNER ?= ss
CROSSINGS := ss_cold,ff_hot_low,ss_rc_low,ff_rc_high,sf,fs

records: build
	signoff sim benches/records.toml calibrated_both -j 4 --samples 30 --at fsel=150 --out build/records
	signoff sim benches/records.toml calibrated_both -j 4 --samples 30 --at fsel=50 --corner $(RECORDS_50_CORNER) --out build/records_50

crossings: build
	signoff sim benches/records.toml osc cmfb power --corner $(CROSSINGS) --out build/crossings/blocks
	signoff sim benches/records.toml calibrated --corner $(CROSSINGS) --samples 0 --at fsel=50,150 --out build/crossings/calibrated

dac-line: build
	signoff sim benches/records.toml dac_line -j 4 --out build/dac_line

mismatch-groups: build
	signoff sim benches/records.toml mismatch_groups --corner tt --schematic --out build/mismatch_groups

# datasheet curves and generated tables (doc/*.png, doc/error_terms.rst ...)
.PHONY: datasheet
datasheet: build
	python3 tools/datasheet.py

period-step: build
	signoff sim benches/records.toml period_step --corner tt --out build/period_step

test: build
	python3 -m pytest -q tests
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# schematic pictures for the docs, headless; CI does not need them
PICTURES := ligaf_s1 ligaf_osc
pictures: $(patsubst %,doc/%_schematic.png,$(PICTURES))

doc/%_schematic.png: xschem/%.sch
	@mkdir -p $(HOME)/.xschem
	xvfb-run -a xschem -q --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0' --png --plotfile $(abspath $@) $<

schematics: $(SCHEMATICS)
netlists: $(NETLISTS)

# the logic through the kit's stock OpenROAD flow on sky130hd, into build/flow
.PHONY: flow
flow:
	sh flow/run.sh build/flow

.PHONY: logic
logic: rtl/ligaf_cal.sv rtl/ligaf_cal_cosim.sv
	@mkdir -p build
	iverilog -g2012 -s ligaf_cal_cosim -o build/ligaf_cal.vvp $^

xschem/ligaf_dac.sch: tools/mkdac.py
	python3 tools/mkdac.py $@

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) --netlist_filename $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build
