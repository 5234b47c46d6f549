# ==========================================================================
# Makefile   arustep-atten build, tests and sign-off
# ==========================================================================

SHELL   := bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := states sparams p1db sideband sideband_tran iq settle
SCHEMATICS := $(wildcard xschem/*.sch)
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist layout test signoff typical ci compensation clean

all: netlist layout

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

# Measurement tests
test:
	tclsh tests/run_tests.tcl

# Sign-off, every configuration
signoff: netlist layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# Main job: the chain at typical, one bench at a time
typical: netlist
	@for bench in $(BENCHES); do \
	  signoff sim signoff/atten.toml $$bench --corner tt --samples 0 | head -n 1 || exit 1; \
	done

# Phase compensation of the 16 dB bit, with and without Cc
compensation: netlist
	tclsh scripts/compensation.tcl build/xschem build/compensation

ci: netlist layout test signoff

clean:
	rm -rf build
