# ==================================================================================================
# Makefile  stavreg: netlists, layouts, model, tests, sign-off, records
# ==================================================================================================

# ---- settings ------------------------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := en_buf uvlo bgr_core bgr_amp bgr_startup ldo_ea ldo_pass ldo_div cout_mos pg_comp
NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
comma    := ,

# xschem's settings: a HOME that exists, also when HOME is empty
XHOME    := $(CURDIR)/build/xhome

# a recipe that fails leaves no target behind
.DELETE_ON_ERROR:

.PHONY: all netlist layout layout-png model main test signoff plots records crossings r10 clean

all: main

# ---- netlists: xschem -> build/cells/CELL.spice --------------------------------------------------
netlist: $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/cells -N $*.spice $<
	@grep -qi '^\.subckt $* ' $@ || { echo "netlist of $* is missing or has no .subckt $*" >&2; rm -f $@; exit 1; }

# ---- model: OpenVAF -> build/model/stavreg.osdi --------------------------------------------------
model: build/model/stavreg.osdi

build/model/stavreg.osdi: model/stavreg.va
	@mkdir -p build/model
	openvaf $< -o $@

# ---- layout: one Magic Tcl script a drawn cell -> build/layout/CELL.mag and CELL.gds -------------
LAYOUTS  := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout && rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null
	@test -s $@ || { echo "layout of $* wrote no $@" >&2; exit 1; }

# ---- layout pictures: docs/plots/CELL.png from the cell's GDS (KLayout, committed) ---------------
LAYOUT_PNGS := $(patsubst layout/%.tcl,docs/plots/%.png,$(wildcard layout/*.tcl))
KLAYOUT_LYP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

layout-png: $(LAYOUT_PNGS)

docs/plots/%.png: build/layout/%.gds docs/plots/layout_png.py
	klayout -zz -r docs/plots/layout_png.py -rd cell=$* -rd gds=$< -rd out=$@ -rd lyp=$(KLAYOUT_LYP)
	@test -s $@ || { echo "no picture of $* was written" >&2; exit 1; }

# ---- main: function and quiescent current at tt, on the netlists and layouts they simulate -------
main: netlist layout
	signoff sim signoff/stavreg.toml function --corner tt
	signoff sim signoff/stavreg.toml iq --corner tt

# ---- test and sign-off ---------------------------------------------------------------------------
test: netlist layout model
	bash tests/run.sh

signoff: netlist layout model
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

# ---- plots: the datasheet's curves (gnuplot) -----------------------------------------------------
PBENCHES := wakeup startup vref_temp line_step pg_dist psrr pg_seq model
plots: netlist layout model
	@set -e; for b in $(PBENCHES); do signoff sim signoff/stavreg.toml $$b --corner tt --out build/plots/$$b; done
	signoff sim signoff/stavreg.toml vin_min --corner tt,ss_cold,ff_hot -j 3 --out build/plots/vin_min
	gnuplot docs/plots/plots.gp

# ---- records: outside CI, long runs on the model beside short ones on transistors ----------------
RCORNERS := tt ss_cold ff_hot
RECORDS  := $(foreach r,duty temp,$(foreach c,$(RCORNERS),build/records/$(r)/$(c)/result.txt))

records: netlist layout model
	rm -rf build/records
	signoff sim signoff/stavreg.toml model --corner $(subst $(eval) ,$(comma),$(RCORNERS)) -j 3 --out build/records/model
	$(MAKE) -j 3 $(RECORDS)
	tclsh benches/records.tcl report

build/records/duty/%/result.txt:
	tclsh benches/records.tcl duty $*

build/records/temp/%/result.txt:
	tclsh benches/records.tcl temp $*

# ---- crossings: outside CI, each block's short benches at the ranges' crossings ------------------
XCORNERS := sf_27,fs_27,ss_hot_low,ff_cold_high,tt_hot_1v5,ss_cold_low
XJOBS    ?= 8
XBENCHES := function regulation ldo_loop bgr_loop psrr startup line_step short
crossings: netlist layout
	-signoff sim benches/crossings.toml $(XBENCHES) --corner $(XCORNERS) --samples 0 -j $(XJOBS) --out build/crossings/corners
	-signoff sim benches/crossings.toml regulation --corner ss_cold,ff_hot --samples 30 -j $(XJOBS) --out build/crossings/mismatch
	tclsh measure/crossings.tcl build/crossings/table.md \
	  build/crossings/corners/spec/values.csv build/crossings/mismatch/spec/values.csv

# ---- r10: outside CI, every bench at tt on a copy whose core never starts ------------------------
R10BENCHES := function regulation wakeup iq ldo_loop psrr bgr_loop startup pg_seq pg_dist reenable vin_min \
              line_step brownout short pg_thr pg_ramp startup_bgr
r10:
	rm -rf build/r10 && mkdir -p build/r10/tree
	git ls-files | tar -cf - -T - | tar -xf - -C build/r10/tree
	cd build/r10/tree && patch -s -p1 < tests/faults/start_enable_polarity.patch && $(MAKE) -s netlist layout
	cd build/r10/tree && signoff sim signoff/stavreg.toml $(R10BENCHES) --corner tt --samples 0 \
	  --out $(CURDIR)/build/r10/out > $(CURDIR)/build/r10/rows.txt 2>&1; grep "^row" $(CURDIR)/build/r10/rows.txt

# ---- clean ---------------------------------------------------------------------------------------
clean:
	rm -rf build
