# ==========================================================================
# Makefile   arustep-atten build, tests and sign-off
# ==========================================================================

SHELL   := bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := states sparams p1db sideband sideband_tran iq settle
SCHEMATICS := $(wildcard xschem/*.sch)

.PHONY: all netlist test signoff typical ci compensation clean

all: netlist

# Netlists
netlist: build/xschem/.stamp

build/xschem/.stamp: $(SCHEMATICS) $(wildcard xschem/*.sym) xschem/xschemrc scripts/netlist.sh
	rm -rf build/xschem
	bash scripts/netlist.sh build/xschem
	touch $@

# Measurement tests
test:
	tclsh tests/run_tests.tcl

# Sign-off, every configuration
signoff: netlist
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

ci: netlist test signoff

clean:
	rm -rf build
