PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK ?= sky130A
export PDK

CELLS := pumice_latch pumice_srlatch pumice_ladder pumice_clkdrv
NETLISTS := $(CELLS:%=build/netlist/%.spice)

# xschem needs a writable ~/.xschem, which an empty HOME lacks
XSCHEM_HOME := $(CURDIR)/build/xschem_home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
	--tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlist layout layout-png schematics setup model-test test typical crossings threshold-mismatch \
	trim-yield datasheet-plots datasheet-table clean

PYTHON ?= python3
BENCHES := function trim_range trim trim_dnl delay step memory ramp trim_running threshold noise power model

all: netlist

netlist: $(NETLISTS)

$(XSCHEM_HOME)/.xschem:
	mkdir -p $@

build/netlist/%.spice: xschem/%.sch xschem/%.sym | $(XSCHEM_HOME)/.xschem
	mkdir -p build/netlist
	$(XSCHEM) -o build/netlist -N $*.spice $<
	grep -q '^\.subckt $* ' $@

# LAYOUT
# Each drawn cell is one Magic script, run from the project root, that writes build/gds/CELL.gds.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/*.tcl))

layout: $(LAYOUTS)

# Magic exits 0 after a Tcl error, so the old GDS goes first and a missing one fails the rule.
build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds
	rm -f $@
	$(MAGIC) $< </dev/null >build/gds/$*.log 2>&1 || (tail -20 build/gds/$*.log; exit 1)
	test -s $@

layout-png: doc/pumice_srlatch.png doc/pumice_latch.png

doc/%.png: build/gds/%.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@

# The latch and ladder schematics and symbols are typed out by their generators and committed.
# The SR latch and the clock driver are drawn by hand in xschem.
schematics:
	cd xschem && for generator in gen_*.py; do $(PYTHON) $$generator || exit 1; done

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib

# MODEL
# vvp exits non-zero when the testbench ends in $fatal.
model-test: build/model/pumice_tb.vvp
	vvp -n $<

build/model/pumice_tb.vvp: model/pumice.sv model/pumice_tb.sv
	mkdir -p build/model
	iverilog -g2012 -Wall -o $@ -s pumice_tb $^

test: setup model-test
	$(PYTHON) -m pytest -q tests

# Every testbench at tt, with two mismatch samples where a row has samples.
typical: setup netlist layout
	signoff sim signoff/pumice.toml $(BENCHES) --corner tt --samples 2

# The crossings of the specification's ranges, once, outside CI, on the schematics and on the extracted core.
# Each run keeps its own folder, and the second runs even when the first ends in a miss.
crossings: setup netlist layout
	status=0; \
	signoff run crossings/pumice_crossings.toml || status=$$?; \
	signoff run crossings/pumice_crossings_extracted.toml || status=$$?; \
	exit $$status

# The threshold errors on mismatch samples, nine long runs on the extracted latch, outside CI.
threshold-mismatch: setup netlist layout
	signoff run sweeps/pumice_threshold_mismatch.toml

# The trim search on 1000 model parts a corner, with the model's parameters and the trim_dnl
# samples' spreads, outside CI (about 15 minutes on 8 cores, most of it the two signoff runs). The
# second record draws the offsets at 7.5 mV rms, the widest spread that the trim reach covers to
# 4 sigma, because the four mismatch draws give a much narrower one.
trim-yield: setup netlist layout
	signoff sim signoff/pumice.toml model --corner tt,ss_cold,ss_hot,ff_hot --out build/datasheet/model
	signoff sim signoff/pumice.toml trim_dnl --corner tt,ss_cold,ss_hot,ff_hot --samples 4 --out build/trim_yield/dnl
	$(PYTHON) -m pumice.trim_yield build/datasheet/model build/trim_yield/dnl doc/trim_yield.rst doc/trim_yield.png
	$(PYTHON) -m pumice.trim_yield build/datasheet/model build/trim_yield/dnl doc/trim_yield_stress.rst \
		doc/trim_yield_stress.png --sigma-os-mv 7.5

# DATASHEET
# The curves come from the model bench at the three corners and the ramp bench at tt and 0.9 V, outside
# CI. The table of figures is typed out from the values of a whole sign-off, after `.ci/run`:
# make datasheet-table RUN="the run's name".
datasheet-plots: COMMIT := $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD || echo ' with uncommitted changes')
datasheet-plots: TODAY := $(shell date +'%d %B %Y')
datasheet-plots: setup netlist layout
	signoff sim signoff/pumice.toml model --corner tt,ss_cold,ss_hot,ff_hot --out build/datasheet/model
	signoff sim signoff/pumice.toml ramp --corner tt --samples 0 --at vcm=0.9 --out build/datasheet/ramp
	$(PYTHON) doc/plots.py build/datasheet doc "make datasheet-plots of commit $(COMMIT) on $(TODAY)"

datasheet-table:
	test -n "$(RUN)" || { echo 'name the run: make datasheet-table RUN="..."' >&2; exit 1; }
	$(PYTHON) doc/datasheet_table.py build/signoff/pumice/spec/values.csv "$(RUN)" doc/datasheet_table.rst

clean:
	rm -rf build
