# ==========================================================================
# Makefile   arustep-atten build, tests and sign-off
# ==========================================================================

SHELL   := bash
CONFIGS := signoff/atten.toml signoff/atten_core.toml signoff/crossings.toml

# Cores of each configuration in make signoff, which runs them together
# atten takes every core, since its faults wait for the sideband
# transient and then run in parallel; the other two finish beside it in
# its first minutes.
JOBS_atten      := 8
JOBS_atten_core := 2
JOBS_crossings  := 2
TYPICAL_BENCHES := states sparams p1db sideband iq settle
RECORD_CORNERS := ss_cold_plow,ff_hot_phigh,ff_cold_lowv,ss_hot_highv_plow
MODEL_CORNER ?= tt
SCHEMATICS := $(wildcard xschem/*.sch)
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MODULES := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

.PHONY: all netlist layout model test signoff typical ci compensation crossings-record sideband-tenth sideband-tight model-record datasheet-plots section-terms section-wiring section-pair chain-bits centre-baseline centre flow glitch-fault clean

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

# atten_ctrl placed and routed by ORFS, and its transistor netlist
flow: build/flow/atten_ctrl.spice

build/flow/atten_ctrl.spice: rtl/atten_ctrl.sv $(wildcard flow/*) scripts/flow.tcl
	tclsh scripts/flow.tcl

# Catch of the planted LE fault by the glitch row, once at tt: a copy of the
# sources with the patch, its own flow, and the glitch bench (about 15
# minutes). signoff sim exits 1 when a row misses, so the figure is read.
FAULT_COPY := build/glitch_fault
glitch-fault:
	rm -rf $(FAULT_COPY)
	mkdir -p $(FAULT_COPY)/tree
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(FAULT_COPY)/tree
	cd $(FAULT_COPY)/tree && patch -p1 --quiet < tests/faults/atten_ctrl_le_direct.patch
	$(MAKE) -C $(FAULT_COPY)/tree netlist layout model flow > $(FAULT_COPY)/build.log 2>&1 \
	  || { cat $(FAULT_COPY)/build.log; exit 1; }
	cd $(FAULT_COPY)/tree && signoff sim signoff/atten.toml glitch --corner tt --samples 0 \
	  --out build/glitch > ../glitch.log 2>&1; true
	@value=$$(sed -n 's/^glitch tt: .*glitch_31_32_db=\([-0-9.]*\).*/\1/p' $(FAULT_COPY)/glitch.log); \
	test -n "$$value" || { cat $(FAULT_COPY)/glitch.log; echo "no glitch_31_32_db in $(FAULT_COPY)/glitch.log"; exit 1; }; \
	grep '^glitch tt:' $(FAULT_COPY)/glitch.log; \
	if awk -v value=$$value 'BEGIN { exit !(value > 0.5) }'; then \
	  echo "caught: glitch_31_32_db = $$value dB under the LE fault, against at most 0.5 dB"; \
	else \
	  echo "missed: glitch_31_32_db = $$value dB under the LE fault"; exit 1; \
	fi

# Measurement tests
test:
	tclsh tests/run_tests.tcl

# Sign-off, every configuration
signoff: netlist layout model flow
	@mkdir -p build/signoff_logs && rm -f build/signoff_logs/*.status
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in atten) jobs=$(JOBS_atten) ;; atten_core) jobs=$(JOBS_atten_core) ;; *) jobs=$(JOBS_crossings) ;; esac; \
	  ( signoff run $$config -j $$jobs > build/signoff_logs/$$name.log 2>&1; \
	    echo $$? > build/signoff_logs/$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/signoff_logs/$$name.log; \
	  test "$$(cat build/signoff_logs/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# Main job: the chain at typical, the results table
# The sideband transient (about 9.5 minutes of wall time) runs in CI and
# in the sideband targets, not here.
typical: netlist layout
	mkdir -p build/records
	signoff sim signoff/atten.toml $(TYPICAL_BENCHES) --corner tt --samples 0 -j $$(nproc) \
	  --out build/typical > build/records/typical.log 2>&1 || { cat build/records/typical.log; exit 1; }
	cat build/typical/spec/table.md

# Phase compensation of the 16 dB bit, with and without the CC, MCA and MCB
# of atten_8t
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
	signoff sim signoff/records/sideband_tran_tight.toml sideband_tran_tight --corner tt --samples 0 --at tight=1 \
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

# Datasheet curves into doc/, from the sparams and glitch runs of a signoff
# run of signoff/atten.toml (SPARAMS, GLITCH) and the model record; RUN
# names that run
CORNERS := tt ss_cold ss_hot ff_hot ff_cold
SPARAMS ?= build/signoff/atten/spec/sparams
GLITCH  ?= build/signoff/atten/spec/glitch/tt
datasheet-plots:
	@test -n "$(RUN)" || { echo "name the signoff run: make datasheet-plots RUN=NAME"; exit 1; }
	tclsh scripts/datasheet_plots.tcl --typical $(SPARAMS)/tt/sparams.raw \
	  $(foreach corner,$(CORNERS),--corner $(corner)=$(SPARAMS)/$(corner)/sparams.raw) \
	  --sweep build/records/model_sweep/model_sweep.csv \
	  --glitch $(GLITCH)/glitch.raw --unsequenced $(GLITCH)/glitch_unsequenced.raw --run $(RUN) --out doc

# Terms of a switched T section alone at the five corners and seven
# crossings: CELL is 8, 8t, 4 or 2, VIEW extracted (atten_8 and atten_8t
# only) or schematic
TERMS_CASES := tt,ss_cold,ss_hot,ff_hot,ff_cold,ss_hot_plow,ff_cold_phigh,ff_hot_lowv,$(RECORD_CORNERS)
CELL ?= 8
VIEW ?= $(if $(filter 8 8t,$(CELL)),extracted,schematic)
TERMS_OUT = build/records/terms_$(CELL)_$(VIEW)

# Fixed wiring of the extracted atten_8 from make section-wiring: shunt arm
# resistance (ohm) and capacitance across MS1 (fF)
WIRE_OHM := 3.10
WIRE_FF  := 66.7

# The wiring of atten_8t changes with each drawing, so it is read from the
# record of make section-wiring CELL=8t, which must be newer than its layout
# and netlist.
WIRING_8t := build/records/wiring_8t.txt

TERMS_OPTIONS_8_extracted  := --wire-ohm $(WIRE_OHM) --wire-ff $(WIRE_FF)
TERMS_OPTIONS_8t_extracted := --section tracking --wiring $(WIRING_8t)
TERMS_OPTIONS_8t_schematic := --section tracking

section-terms: netlist layout
	@case "$(CELL)-$(VIEW)" in 8-extracted|8t-extracted|[248]-schematic|8t-schematic) ;; \
	  *) echo "CELL is 8, 8t, 4 or 2, and VIEW is extracted (CELL 8 and 8t only) or schematic"; exit 1 ;; esac
	@if test "$(CELL)-$(VIEW)" = 8t-extracted; then \
	  test -f $(WIRING_8t) || { echo "no $(WIRING_8t): run make section-wiring CELL=8t first"; exit 1; }; \
	  for source in build/layout/atten_8t.gds build/xschem/atten_8t.spice; do \
	    test $(WIRING_8t) -nt $$source \
	      || { echo "$(WIRING_8t) is older than $$source: run make section-wiring CELL=8t again"; exit 1; }; \
	  done; \
	fi
	mkdir -p build/records
	signoff sim signoff/records/section_cases.toml terms_$(CELL) --corner $(TERMS_CASES) --samples 0 -j 2 \
	  $(if $(filter schematic,$(VIEW)),--schematic) --out $(TERMS_OUT) > $(TERMS_OUT).log 2>&1 || { cat $(TERMS_OUT).log; exit 1; }
	tclsh scripts/section_terms.tcl $(TERMS_OUT)/spec/terms_$(CELL) $(TERMS_OPTIONS_$(CELL)_$(VIEW)) \
	  --csv $(TERMS_OUT).csv > $(TERMS_OUT).md
	cat $(TERMS_OUT).md

# Match of the 16 dB pair with its link at the same cases, VIEW as above
PAIR_VIEW ?= extracted
section-pair: netlist layout
	mkdir -p build/records
	signoff sim signoff/records/section_cases.toml terms_16 --corner $(TERMS_CASES) --samples 0 -j 2 \
	  $(if $(filter schematic,$(PAIR_VIEW)),--schematic) --out build/records/pair_$(PAIR_VIEW) \
	  > build/records/pair_$(PAIR_VIEW).log 2>&1 || { cat build/records/pair_$(PAIR_VIEW).log; exit 1; }
	for case in $(subst $(comma), ,$(TERMS_CASES)); do \
	  grep -q "^terms_16 $$case: pair_s11_ref_db=" build/records/pair_$(PAIR_VIEW).log \
	    || { cat build/records/pair_$(PAIR_VIEW).log; echo "no pair figures at $$case"; exit 1; }; \
	done
	grep "^terms_16 " build/records/pair_$(PAIR_VIEW).log

# Fixed wiring at tt, extracted less schematic: CELL is 8 or 8t, and for
# atten_8t the drawn overhead of reference loss and added phase as well
WIRING_BENCH_8  := terms_wiring
WIRING_BENCH_8t := terms_wiring_8t
WIRING_RUNS_8   := build/records/wiring
WIRING_RUNS_8t  := build/records/wiring_8t

section-wiring: netlist layout
	@case "$(CELL)" in 8|8t) ;; *) echo "CELL is 8 or 8t"; exit 1 ;; esac
	mkdir -p build/records
	for view in extracted schematic; do \
	  signoff sim signoff/records/section_cases.toml $(WIRING_BENCH_$(CELL)) --corner tt --samples 0 -j 1 \
	    $$(test $$view = schematic && echo --schematic) --out $(WIRING_RUNS_$(CELL))_$$view \
	    > $(WIRING_RUNS_$(CELL))_$$view.log 2>&1 || { cat $(WIRING_RUNS_$(CELL))_$$view.log; exit 1; }; \
	done
	tclsh scripts/section_wiring.tcl $(WIRING_RUNS_$(CELL))_extracted/spec/$(WIRING_BENCH_$(CELL))/tt/run.log \
	  $(WIRING_RUNS_$(CELL))_schematic/spec/$(WIRING_BENCH_$(CELL))/tt/run.log \
	  $(WIRING_RUNS_$(CELL))_extracted/spec/$(WIRING_BENCH_$(CELL))/tt/cells.spice --cell atten_$(CELL) \
	  > build/records/wiring_$(CELL).new
	mv build/records/wiring_$(CELL).new build/records/wiring_$(CELL).txt
	cat build/records/wiring_$(CELL).txt

# Chain error by bit at the five corners and seven crossings, from sparams
# runs of the three configurations that hold them (NAME:CONFIG:CASES)
comma := ,
CHAIN_OUT := build/records/chain_bits
CHAIN_RUNS := corners:signoff/atten.toml:tt,ss_cold,ss_hot,ff_hot,ff_cold \
  crossings:signoff/crossings.toml:ss_hot_plow,ff_cold_phigh,ff_hot_lowv \
  crossings_more:signoff/records/crossings_more.toml:$(RECORD_CORNERS)

# sparams of every CHAIN_RUNS entry into OUT/NAME on JOBS cores
# signoff sim exits 1 when a row misses, as the crossings do, so every case
# is checked for its printed figures instead.
define sparams_runs
for run in $(CHAIN_RUNS); do \
	  IFS=: read name config cases <<< "$$run"; \
	  signoff sim $$config sparams --corner $$cases --samples 0 -j $(2) --out $(1)/$$name \
	    > $(1)/$$name.log 2>&1; \
	  for case in $${cases//,/ }; do \
	    grep -q "^sparams $$case: il_ref_db=" $(1)/$$name.log \
	      || { cat $(1)/$$name.log; echo "no sparams figures at $$case"; exit 1; }; \
	  done; \
	done
endef

CHAIN_CASES := $(foreach run,$(CHAIN_RUNS),$(foreach case,$(subst $(comma), ,$(word 3,$(subst :, ,$(run)))),\
  --case $(case)=$(CHAIN_OUT)/$(word 1,$(subst :, ,$(run)))/spec/sparams/$(case)/sparams.raw))

chain-bits: netlist layout
	mkdir -p $(CHAIN_OUT)
	$(call sparams_runs,$(CHAIN_OUT),2)
	tclsh scripts/bit_split.tcl $(CHAIN_CASES) --csv $(CHAIN_OUT).csv > $(CHAIN_OUT).md
	cat $(CHAIN_OUT).md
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
	$(call sparams_runs,$(CENTRE_SIGNOFF),$(CENTRE_JOBS))

centre:
	tclsh scripts/centre.tcl all --knobs $(CENTRE_KNOBS) --out build/centre --jobs $(CENTRE_JOBS) \
	  $(CENTRE_OPTIONS) $(CENTRE_RUNS)

# The builds run side by side, and the tests before the sign-off, because
# some of them put their own copies of build/layout/atten_8.gds in place.
ci:
	$(MAKE) --no-print-directory -j4 netlist layout model flow
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
