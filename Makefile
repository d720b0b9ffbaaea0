# stavreg: build, run and test.
#   make          netlist every leaf cell and run the whole circuit at the typical corner
#   make test     the measurement tests, then signoff on every configuration, then the pending list
#   make netlist  xschem -> build/cells/*.spice
# Needs: xschem, ngspice, tclsh with tcllib, the sky130A kit under PDK_ROOT, and signoff.

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := en_buf bgr_core bgr_amp bgr_startup ldo_ea ldo_pass ldo_div cout_mos pg_comp
NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
# xschem writes its own settings under HOME: give it one that exists, also when HOME is empty
XHOME    := $(CURDIR)/build/xhome

.PHONY: all netlist main test signoff clean

all: main

netlist: $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/cells -N $*.spice $<
	@grep -qi '^\.subckt $* ' $@ || { echo "netlist of $* is missing or has no .subckt $*" >&2; rm -f $@; exit 1; }

# the whole circuit at the typical corner: function (10 ms after enable, 1 uA) and quiescent current
main: netlist
	signoff sim signoff/stavreg.toml function --corner tt
	signoff sim signoff/stavreg.toml iq --corner tt

# the tcltest files, signoff on every configuration, the pending list (tests/run.sh)
test: netlist
	bash tests/run.sh

signoff: netlist
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

clean:
	rm -rf build
