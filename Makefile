# ==========================================================================
# Makefile   arustep-atten build, tests and sign-off
# ==========================================================================

SHELL   := bash
CONFIGS := signoff/atten.toml signoff/atten_core.toml signoff/crossings.toml
TYPICAL_BENCHES := states sparams p1db sideband iq settle
RECORD_CORNERS := ss_cold_plow,ff_hot_phigh,ff_cold_lowv,ss_hot_highv_plow
MODEL_CORNER ?= tt
SCHEMATICS := $(wildcard xschem/*.sch)
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MODULES := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

.PHONY: all netlist layout model test signoff typical ci compensation crossings-record sideband-tenth sideband-tight model-record datasheet-plots centre-baseline centre clean

all: netlist layout model

# Netlists
netlist: build/xschem/.stamp

build/xschem/.stamp: $(SCHEMATICS) $(wildcard xschem/*.sym) xschem/xschemrc scripts/netlist.sh
	rm -rf build/xschem
	bash scripts/netlist.sh build/xschem
	touch $@

# Layouts
# Each script runs in build/layout and writes CELL.gds there.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null > $*.log 2>&1 || { cat $*.log; exit 1; }
	test -s $@ || { cat build/layout/$*.log; echo "no $@ written"; exit 1; }

# Verilog-A model, compiled by OpenVAF
model: $(MODULES)

build/model/%.osdi: model/%.va
	mkdir -p build/model
	openvaf $< -o $@

# Measurement tests
test:
	tclsh tests/run_tests.tcl

# Sign-off, every configuration
signoff: netlist layout model
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# Main job: the chain at typical, the results table
# The sideband transient (about 19 CPU-minutes) runs in CI and in the
# sideband targets, not here.
typical: netlist layout
	mkdir -p build/records
	signoff sim signoff/atten.toml $(TYPICAL_BENCHES) --corner tt --samples 0 -j $$(nproc) \
	  --out build/typical > build/records/typical.log 2>&1 || { cat build/records/typical.log; exit 1; }
	cat build/typical/spec/table.md

# Phase compensation of the 16 dB bit, with and without Cc
compensation: netlist
	tclsh scripts/compensation.tcl build/xschem build/compensation

# Further crossings of the ranges, outside CI
crossings-record: netlist layout
	mkdir -p build/records
	signoff sim signoff/records/crossings_more.toml states sparams --corner $(RECORD_CORNERS) \
	  -j $$(nproc) --out build/records/crossings > build/records/crossings.log 2>&1 || { cat build/records/crossings.log; exit 1; }
	cat build/records/crossings/spec/table.md

# Sideband transient at a tenth of the ripple, and with tight settings
sideband-tenth: netlist layout
	mkdir -p build/records
	signoff sim signoff/atten.toml sideband_tran --corner tt --samples 0 --at ripple=0.003 \
	  --out build/records/sideband_tenth > build/records/sideband_tenth.log 2>&1 || { cat build/records/sideband_tenth.log; exit 1; }
	cat build/records/sideband_tenth.log

sideband-tight: netlist layout
	mkdir -p build/records
	signoff sim signoff/records/sideband_tran_tight.toml sideband_tran_tight --corner tt --samples 0 \
	  --out build/records/sideband_tight > build/records/sideband_tight.log 2>&1 || { cat build/records/sideband_tight.log; exit 1; }
	cat build/records/sideband_tight.log

# Model sweep from 0.5 to 4 GHz and a Touchstone file for each state, from
# the model fitted at MODEL_CORNER by the model bench
model-record: netlist layout model
	mkdir -p build/records
	signoff sim signoff/atten.toml model --corner $(MODEL_CORNER) --samples 0 \
	  --out build/records/model > build/records/model.log 2>&1 || { cat build/records/model.log; exit 1; }
	cat build/records/model.log
	tclsh scripts/model_record.tcl build/records/model/spec/model/$(MODEL_CORNER) \
	  build/records/model_sweep build/touchstone

# Datasheet curves into doc/, from the sparams runs of a signoff run of
# signoff/atten.toml (SPARAMS) and the model record; RUN names that run
CORNERS := tt ss_cold ss_hot ff_hot ff_cold
SPARAMS ?= build/signoff/atten/spec/sparams
datasheet-plots:
	@test -n "$(RUN)" || { echo "name the signoff run: make datasheet-plots RUN=NAME"; exit 1; }
	tclsh scripts/datasheet_plots.tcl --typical $(SPARAMS)/tt/sparams.raw \
	  $(foreach corner,$(CORNERS),--corner $(corner)=$(SPARAMS)/$(corner)/sparams.raw) \
	  --sweep build/records/model_sweep/model_sweep.csv --run $(RUN) --out doc

# Centring of the pads and inductors from a linear model over many cases
# centre-baseline runs sparams at the five corners and the seven crossings
# into CENTRE_SIGNOFF; centre perturbs every knob of CENTRE_KNOBS in copies
# of the CENTRE_RUNS run folders, solves and verifies on the full grid.
CENTRE_JOBS     ?= 2
CENTRE_KNOBS    ?= scripts/centre.knobs
CENTRE_SIGNOFF  := build/centre/signoff
CENTRE_RUNS     ?= $(CENTRE_SIGNOFF)/corners $(CENTRE_SIGNOFF)/crossings $(CENTRE_SIGNOFF)/crossings_more
CENTRE_OPTIONS  ?= --primary tt,ss_cold,ss_hot,ff_hot,ff_cold --primary-match -12 --match -10 --reach 5

centre-baseline: netlist layout
	mkdir -p $(CENTRE_SIGNOFF)
	signoff sim signoff/atten.toml sparams --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0 \
	  -j $(CENTRE_JOBS) --out $(CENTRE_SIGNOFF)/corners > $(CENTRE_SIGNOFF)/corners.log 2>&1 || { cat $(CENTRE_SIGNOFF)/corners.log; exit 1; }
	signoff sim signoff/crossings.toml sparams --corner ss_hot_plow,ff_cold_phigh,ff_hot_lowv --samples 0 \
	  -j $(CENTRE_JOBS) --out $(CENTRE_SIGNOFF)/crossings > $(CENTRE_SIGNOFF)/crossings.log 2>&1 || { cat $(CENTRE_SIGNOFF)/crossings.log; exit 1; }
	signoff sim signoff/records/crossings_more.toml sparams --corner $(RECORD_CORNERS) --samples 0 \
	  -j $(CENTRE_JOBS) --out $(CENTRE_SIGNOFF)/crossings_more > $(CENTRE_SIGNOFF)/crossings_more.log 2>&1 || { cat $(CENTRE_SIGNOFF)/crossings_more.log; exit 1; }

centre:
	tclsh scripts/centre.tcl all --knobs $(CENTRE_KNOBS) --out build/centre --jobs $(CENTRE_JOBS) \
	  $(CENTRE_OPTIONS) $(CENTRE_RUNS)

ci: netlist layout model test signoff

clean:
	rm -rf build
