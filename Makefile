# ever-hold -- SKY130 NCL threshold-gate standard cells.
#
#   make          build every cell: layout (.mag .gds), LEF, merged LEF, GDS,
#                 Verilog and the Liberty of both corners
#   make test     every check of every cell and of the library views, the
#                 damage tests and bad-input cases; ends with "N passed, N failed"
#   make views    copy the regenerated LEF and Verilog over the committed ones
#   make libviews copy the regenerated Liberty over the committed ones
#
# One graph: each cell's file under cells/<cell>/<cell>.tcl is the single
# source of its layout; everything else is derived under build/.

SHELL      := /bin/bash
# the cores the runs share (make test runs -j$(NPROC); a flow uses $(NPROC) threads)
NPROC      := $(shell nproc)
PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# Magic runs without address-space randomization: its extraction sums some
# parasitic capacitances in an order that follows heap addresses, and with
# ASLR one run in six of the kit's a22o_1 moved a capacitor's last digit
# (0.05687f / 0.05688f), enough to change the kit comparison's last digit
# (measured: 8 of 8 runs equal under setarch -R, in two environments)
MAGIC      := setarch $(shell uname -m) -R magic -dnull -noconsole -rcfile $(MAGICRC)
# the damage tests (tests/damage.sh) run Magic the same way
export MAGIC
STAGE      := tools/stage
B          := build
R          := $(B)/results
LIB        := sky130_eh_sc_hd

CELLS      := $(sort $(notdir $(wildcard cells/$(LIB)__*)))
# the list of cells as a file that changes only when the set changes, so the
# merged views rebuild when a cell is added or removed
CELLLIST   := $(B)/cells.list
$(shell mkdir -p $(B); echo "$(CELLS)" | cmp -s - $(CELLLIST) || echo "$(CELLS)" > $(CELLLIST))
GENSRC     := tcl/cellspec.tcl tcl/floorplan.tcl tcl/route.tcl tcl/gen.tcl
CHECKS     := drc-magic drc-klayout lvs rowinv kitxor func-tt func-ss lef-same

.PHONY: all views test checks clean cases damage report

all: $(B)/$(LIB).lef $(B)/$(LIB).gds $(B)/$(LIB).v liberty
	@echo "built $(words $(CELLS)) cells: $(CELLS)"

# ---- per cell --------------------------------------------------------------
# $(1) the cell, $(2) the folder of its source (cells, or tests/cases/static
# for the generator's proof cells)
# a cell that 'extends' another also depends on that cell's file
BASEOF = $(foreach b,$(shell sed -n 's/^extends *//p' $(2)/$(1)/$(1).tcl),$(2)/$(b)/$(b).tcl)
define CELL_RULES
$(B)/$(1)/$(1).gds: $(2)/$(1)/$(1).tcl $(call BASEOF,$(1),$(2)) $(GENSRC)
	@mkdir -p $(B)/$(1)
	@$(STAGE) "layout $(1)" $(B)/$(1)/gen.log env EH_CELLFILE=$(2)/$(1)/$(1).tcl EH_OUTDIR=$(B)/$(1) \
	    $(MAGIC) tcl/gen.tcl
$(B)/$(1)/$(1).mag $(B)/$(1)/$(1).lef $(B)/$(1)/$(1).wires: $(B)/$(1)/$(1).gds ;

$(B)/$(1)/$(1)_arr.gds: $(B)/$(1)/$(1).gds verify/array.tcl
	@$(STAGE) "benches $(1)" $(B)/$(1)/array.log env EH_TOP=$(1) EH_MAG=$(B)/$(1)/$(1).mag EH_OUTDIR=$(B)/$(1) \
	    $(MAGIC) verify/array.tcl
$(B)/$(1)/$(1)_taps.gds: $(B)/$(1)/$(1)_arr.gds ;

$(B)/$(1)/$(1).lvs.spice: $(B)/$(1)/$(1).gds verify/extract.tcl
	@$(STAGE) "extract-lvs $(1)" $(B)/$(1)/extract_lvs.log env EH_MAG=$(B)/$(1)/$(1).mag EH_TOP=$(1) EH_OUT=$$@ EH_MODE=lvs \
	    $(MAGIC) verify/extract.tcl
	@test -s $$@
$(B)/$(1)/$(1).rc.spice: $(B)/$(1)/$(1).gds verify/extract.tcl
	@$(STAGE) "extract-rc $(1)" $(B)/$(1)/extract_rc.log env EH_MAG=$(B)/$(1)/$(1).mag EH_TOP=$(1) EH_OUT=$$@ EH_MODE=rc \
	    $(MAGIC) verify/extract.tcl
	@test -s $$@

$(R)/$(1).drc-magic.res: $(B)/$(1)/$(1)_arr.gds verify/drc_magic.tcl verify/check.tcl
	@$(STAGE) "drc-magic $(1)" $(B)/$(1)/drc_magic.log tclsh verify/check.tcl drc-magic $$@ cell=$(1) dir=$(B)/$(1)
$(R)/$(1).drc-klayout.res: $(B)/$(1)/$(1)_arr.gds verify/check.tcl verify/drc_klayout.sh
	@$(STAGE) "drc-klayout $(1)" $(B)/$(1)/drc_klayout.log tclsh verify/check.tcl drc-klayout $$@ cell=$(1) dir=$(B)/$(1)
$(R)/$(1).lvs.res: $(B)/$(1)/$(1).lvs.spice $(2)/$(1)/$(1).cdl verify/check.tcl
	@$(STAGE) "lvs $(1)" $(B)/$(1)/lvs.log tclsh verify/check.tcl lvs $$@ cell=$(1) layout=$(B)/$(1)/$(1).lvs.spice \
	    cdl=$(2)/$(1)/$(1).cdl dir=$(B)/$(1)
$(R)/$(1).rowinv.res: $(B)/$(1)/$(1).gds verify/rowinv.py
	@$(STAGE) "rowinv $(1)" $(B)/$(1)/rowinv.log tclsh verify/check.tcl rowinv $$@ cell=$(1) gds=$(B)/$(1)/$(1).gds \
	    lef=$(B)/$(1)/$(1).lef
$(R)/$(1).kitxor.res: $(B)/$(1)/$(1).gds verify/kitxor.py
	@$(STAGE) "kitxor $(1)" $(B)/$(1)/kitxor.log tclsh verify/check.tcl kitxor $$@ cell=$(1) gds=$(B)/$(1)/$(1).gds
$(R)/$(1).func-%.res: $(B)/$(1)/$(1).rc.spice char/bench.tcl tcl/ncl.tcl verify/check.tcl
	@$(STAGE) "func-$$* $(1)" $(B)/$(1)/func_$$*.log tclsh verify/check.tcl func $$@ cell=$(1) corner=$$* \
	    spec=$(2)/$(1)/$(1).tcl netlist=$(B)/$(1)/$(1).rc.spice dir=$(B)/$(1)
$(R)/$(1).lef-same.res: $(B)/$(1)/$(1).lef $(2)/$(1)/$(1).lef verify/check.tcl
	@tclsh verify/check.tcl same $$@ committed=$(2)/$(1)/$(1).lef built=$(B)/$(1)/$(1).lef > /dev/null
endef
$(foreach c,$(CELLS),$(eval $(call CELL_RULES,$(c),cells)))
# the generator's proof cells (issue 12): static forms of TH33, TH44, TH23w2,
# TH54w22 built, DRC and LVS checked, walked, and their pins reached, like a
# library cell; they join the library in the static-gates issue
PROOFDIR   := tests/cases/static
PROOFCELLS := $(sort $(notdir $(wildcard $(PROOFDIR)/$(LIB)__*)))
$(foreach c,$(PROOFCELLS),$(eval $(call CELL_RULES,$(c),$(PROOFDIR))))
PROOFCHECKS := drc-magic drc-klayout lvs rowinv func-tt pinaccess-alone pinaccess-crowded


# ---- MOS-NDR cells (issue 5) ------------------------------------------------
# The load's DC sweep (the extracted cell, inputs high, yb forced): the check
# asserts a falling region; its data feeds the datasheet and the plot. The
# levels check holds every state and compares yb with the output inverter's
# unity-gain points.
NDRCELLS   := $(filter %ndr_1,$(CELLS))
define NDR_RULES
$(R)/$(1).ndr-sweep-$(2).res: $(B)/$(1)/$(1).rc.spice cells/$(1)/$(1).tcl char/bench.tcl verify/check.tcl
	@$(STAGE) "ndr-sweep-$(2) $(1)" $(B)/$(1)/ndr_sweep_$(2).log tclsh verify/check.tcl ndr-sweep $$@ cell=$(1) corner=$(2) \
	    spec=cells/$(1)/$(1).tcl netlist=$(B)/$(1)/$(1).rc.spice node=yb dir=$(B)/$(1)/ndr pvcr=1.5
$(B)/$(1)/ndr/iv_$(2).txt: $(R)/$(1).ndr-sweep-$(2).res ;
$(R)/$(1).ndr-levels-$(2).res: $(B)/$(1)/$(1).rc.spice cells/$(1)/$(1).tcl char/bench.tcl verify/check.tcl
	@$(STAGE) "ndr-levels-$(2) $(1)" $(B)/$(1)/ndr_levels_$(2).log tclsh verify/check.tcl ndr-levels $$@ cell=$(1) corner=$(2) \
	    spec=cells/$(1)/$(1).tcl netlist=$(B)/$(1)/$(1).rc.spice node=yb dir=$(B)/$(1)/ndr_levels_$(2)
endef
$(foreach c,$(NDRCELLS),$(foreach k,tt ss,$(eval $(call NDR_RULES,$(c),$(k)))))
# Monte Carlo (mismatch): 'make mc' writes reports/ndr_mc.md (MCN samples
# per cell and corner, one ngspice session each; not in 'make test', which
# runs mc-small: 4 samples must all be measured and differ)
MCN        ?= 200
MCSEED     ?= 1
define MC_RULES
$(B)/mc/$(1).$(2).dat: $(B)/$(1)/$(1).rc.spice cells/$(1)/$(1).tcl char/mc.tcl char/bench.tcl
	@mkdir -p $(B)/mc
	@set -o pipefail; env OMP_NUM_THREADS=1 tclsh char/mc.tcl job cells/$(1)/$(1).tcl $(B)/$(1)/$(1).rc.spice $(2) $(MCN) $(MCSEED) \
	    $(B)/mc/$(1)_$(2) $$@ < /dev/null 2>&1 | tee $(B)/mc/$(1).$(2).log
endef
$(foreach c,$(NDRCELLS),$(foreach k,tt ss,$(eval $(call MC_RULES,$(c),$(k)))))
.PHONY: mc
mc: $(foreach c,$(NDRCELLS),$(foreach k,tt ss,$(B)/mc/$(c).$(k).dat))
	@tclsh char/mc.tcl report reports/ndr_mc.md $^
	@echo "reports/ndr_mc.md written ($(MCN) samples per cell and corner)"
$(R)/mc-small.res: $(B)/sky130_eh_sc_hd__th22ndr_1/sky130_eh_sc_hd__th22ndr_1.rc.spice char/mc.tcl char/bench.tcl verify/check.tcl
	@$(STAGE) "mc-small th22ndr_1" $(B)/mc_small.log tclsh verify/check.tcl mc-small $@ cell=sky130_eh_sc_hd__th22ndr_1 corner=tt n=4 \
	    spec=cells/sky130_eh_sc_hd__th22ndr_1/sky130_eh_sc_hd__th22ndr_1.tcl \
	    netlist=$(B)/sky130_eh_sc_hd__th22ndr_1/sky130_eh_sc_hd__th22ndr_1.rc.spice dir=$(B)/mc_small
$(R)/damage.mc_no_mismatch.res: $(B)/sky130_eh_sc_hd__th22ndr_1/sky130_eh_sc_hd__th22ndr_1.rc.spice

NDRRES     := $(foreach c,$(NDRCELLS),$(foreach k,tt ss,$(R)/$(c).ndr-sweep-$(k).res $(R)/$(c).ndr-levels-$(k).res)) $(if $(NDRCELLS),$(R)/mc-small.res)
# the damage cases simulate copies of th22ndr_1's extracted netlist
$(R)/damage.ndr_sweep_no_peak.res $(R)/damage.ndr_levels_strong_pfets.res: $(B)/sky130_eh_sc_hd__th22ndr_1/sky130_eh_sc_hd__th22ndr_1.rc.spice

# ---- library views ---------------------------------------------------------
$(B)/$(LIB).lef: $(foreach c,$(CELLS),$(B)/$(c)/$(c).lef) tcl/merge_lef.tcl $(CELLLIST)
	@$(STAGE) "merge LEF" $(B)/merge_lef.log tclsh tcl/merge_lef.tcl $@ $(filter %.lef,$^)
$(B)/$(LIB).gds: $(foreach c,$(CELLS),$(B)/$(c)/$(c).gds) verify/merge_gds.py $(CELLLIST)
	@$(STAGE) "merge GDS" $(B)/merge_gds.log python3 verify/merge_gds.py $@ $(filter %.gds,$^)
$(B)/$(LIB).v: $(foreach c,$(CELLS),cells/$(c)/$(c).tcl) tcl/verilog.tcl tcl/ncl.tcl tcl/cellspec.tcl $(CELLLIST)
	@$(STAGE) "Verilog models" $(B)/verilog.log tclsh tcl/verilog.tcl $@ $(filter cells/%,$^)
$(R)/lib-v-same.res: $(B)/$(LIB).v lib/$(LIB).v
	@tclsh verify/check.tcl same $@ committed=lib/$(LIB).v built=$(B)/$(LIB).v > /dev/null
$(R)/vlint.res: $(B)/$(LIB).v verify/check.tcl
	@$(STAGE) "Verilog iverilog+verilator" $(B)/vlint.log tclsh verify/check.tcl vlint $@ verilog=$< dir=$(B)

# the proof: all gates in one ngspice session per corner, against the models
PROOFIN := $(foreach c,$(CELLS),cells/$(c)/$(c).tcl=$(B)/$(c)/$(c).rc.spice)
$(R)/proof-%.res: $(foreach c,$(CELLS),$(B)/$(c)/$(c).rc.spice) $(B)/$(LIB).v char/proof.tcl char/bench.tcl
	@$(STAGE) "proof $* ($(words $(CELLS)) gates, one session)" $(B)/proof_$*.log \
	    tclsh char/proof.tcl $(B)/proof_$* $(B)/$(LIB).v $* $(PROOFIN)
	@cp $(B)/proof_$*/proof-$*.res $@
	@sed -n '/^gate /,$$p' $(B)/proof_$*.log
	@grep -q ^PASS $@

$(R)/lib-lef-same.res: $(B)/$(LIB).lef lib/$(LIB).lef
	@tclsh verify/check.tcl same $@ committed=lib/$(LIB).lef built=$(B)/$(LIB).lef > /dev/null

views: $(B)/$(LIB).lef
	@mkdir -p lib
	@for c in $(CELLS); do cp $(B)/$$c/$$c.lef cells/$$c/$$c.lef; done
	@cp $(B)/$(LIB).lef lib/$(LIB).lef
	@$(MAKE) --no-print-directory $(B)/$(LIB).v && cp $(B)/$(LIB).v lib/$(LIB).v
	@echo "views updated: cells/*/*.lef lib/$(LIB).lef lib/$(LIB).v"


# ---- Liberty (issue 4) -----------------------------------------------------
# One job per cell x corner: char/liberty.tcl drives ngspice through the bench
# harness (one session, models loaded once) on the R+C extracted netlist and
# writes the cell's Liberty group (progress: cell k/n, corner, point, arcs;
# a summary table at the end); the groups merge into one library per corner.
# `make liberty` builds both; `make libviews` copies them over the committed
# lib/ files (a test requires them byte-equal).
CORNERS    := tt ss
LIBNAME_tt := $(LIB)__tt_025C_1v80
LIBNAME_ss := $(LIB)__ss_100C_1v60
CHARSRC    := char/liberty.tcl char/bench.tcl tcl/ncl.tcl tcl/cellspec.tcl
LIBCHECKS  := lib-interp-tt lib-interp-ss
# the cells in the libraries (all by default)
LIBCELLS   ?= $(CELLS)
define LIBERTY_RULES
$(B)/$(1)/$(1).$(2).lib: $(B)/$(1)/$(1).rc.spice cells/$(1)/$(1).tcl $(CHARSRC)
	@set -o pipefail; env -u MAKEFLAGS -u MFLAGS OMP_NUM_THREADS=1 tclsh char/liberty.tcl cell cells/$(1)/$(1).tcl \
	    $(B)/$(1)/$(1).rc.spice $(2) $$@ "$(LIBCELLS)" $(B)/$(1)/char < /dev/null 2>&1 | tee $(B)/$(1)/liberty_$(2).log
$(R)/$(1).lib-interp-$(2).res: $(B)/$(LIBNAME_$(2)).lib $(B)/$(1)/$(1).rc.spice verify/check.tcl $(CHARSRC)
	@$(STAGE) "lib-interp-$(2) $(1)" $(B)/$(1)/lib_interp_$(2).log env OMP_NUM_THREADS=1 tclsh verify/check.tcl lib-interp $$@ \
	    cell=$(1) corner=$(2) lib=$(B)/$(LIBNAME_$(2)).lib spec=cells/$(1)/$(1).tcl netlist=$(B)/$(1)/$(1).rc.spice dir=$(B)/$(1)/interp_$(2)
endef
$(foreach c,$(LIBCELLS),$(foreach k,$(CORNERS),$(eval $(call LIBERTY_RULES,$(c),$(k)))))

define LIBMERGE_RULES
$(B)/$(LIBNAME_$(1)).lib: $(foreach c,$(LIBCELLS),$(B)/$(c)/$(c).$(1).lib) char/liberty.tcl $(CELLLIST)
	@tclsh char/liberty.tcl merge $(1) $$@ $$(filter %.$(1).lib,$$^)
$(R)/lib-liberty-same-$(1).res: $(B)/$(LIBNAME_$(1)).lib lib/$(LIBNAME_$(1)).lib
	@tclsh verify/check.tcl same $$@ committed=lib/$(LIBNAME_$(1)).lib built=$(B)/$(LIBNAME_$(1)).lib > /dev/null
$(R)/lib-sta-$(1).res: $(B)/$(LIBNAME_$(1)).lib verify/check.tcl
	@$(STAGE) "OpenSTA read $(1)" $(B)/sta_$(1).log tclsh verify/check.tcl lib-sta $$@ lib=$(B)/$(LIBNAME_$(1)).lib \
	    cells="$(LIBCELLS)"
endef
$(foreach k,$(CORNERS),$(eval $(call LIBMERGE_RULES,$(k))))

.PHONY: liberty libviews
liberty: $(foreach k,$(CORNERS),$(B)/$(LIBNAME_$(k)).lib)
libviews: liberty
	@$(foreach k,$(CORNERS),cp $(B)/$(LIBNAME_$(k)).lib lib/$(LIBNAME_$(k)).lib;)
	@echo "views updated: $(foreach k,$(CORNERS),lib/$(LIBNAME_$(k)).lib)"
LIBERTYRES := $(foreach k,$(CORNERS),$(R)/lib-liberty-same-$(k).res $(R)/lib-sta-$(k).res)
# the Verilog models' specify delays come from the committed tt Liberty
$(B)/$(LIB).v: $(wildcard lib/$(LIBNAME_tt).lib) char/liberty.tcl
# the damage test edits a copy of the merged tt library
$(R)/damage.liberty_delay_halved.res: $(B)/$(LIBNAME_tt).lib

# The tables' time-step settings against a 10x tighter run (char/README.md):
# a cell with plain static stages and the slowest-edged one, at tt
CONVCELLS  := $(filter %__th22_1 %__th44_1,$(LIBCELLS))
define CONVERGE_RULES
$(R)/$(1).lib-converge-tt.res: $(B)/$(1)/$(1).rc.spice verify/check.tcl $(CHARSRC)
	@$(STAGE) "lib-converge-tt $(1)" $(B)/$(1)/lib_converge_tt.log env OMP_NUM_THREADS=1 tclsh verify/check.tcl lib-converge $$@ \
	    cell=$(1) corner=tt tol=0.03 spec=cells/$(1)/$(1).tcl netlist=$(B)/$(1)/$(1).rc.spice dir=$(B)/$(1)/converge_tt
endef
$(foreach c,$(CONVCELLS),$(eval $(call CONVERGE_RULES,$(c))))
# the convergence damage case runs ngspice on th22_1's extracted netlist
$(R)/damage.lib_converge_chgtol.res: $(B)/sky130_eh_sc_hd__th22_1/sky130_eh_sc_hd__th22_1.rc.spice

# every Liberty check (also in 'make test'; 'make libtest' runs them alone)
LIBTESTRES := $(LIBERTYRES) $(foreach c,$(LIBCELLS),$(foreach k,$(LIBCHECKS),$(R)/$(c).$(k).res)) \
              $(foreach c,$(CONVCELLS),$(R)/$(c).lib-converge-tt.res) $(R)/kit-compare-same.res \
              $(if $(NDRCELLS),$(R)/ndr-compare-same.res)
.PHONY: libtest
libtest:
	@$(MAKE) --no-print-directory -k -j$(NPROC) $(LIBTESTRES) $(R)/damage.liberty_delay_halved.res $(R)/damage.lib_converge_chgtol.res; \
	 tclsh tests/summary.tcl $(R) $(LIBTESTRES) $(R)/damage.liberty_delay_halved.res $(R)/damage.lib_converge_chgtol.res

# ---- kit comparison (issue 4) ------------------------------------------------
# Each cell and its kit composite (char/kitcomp.tcl) in the same ngspice
# transients, both extracted with R and C (the kit cells from the kit's own
# layout); one job per cell x corner, one report (committed; a test requires
# the regenerated one byte-equal).
KITMAG     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
KITDIR     := $(B)/kit
KITCELLS   := $(shell echo 'source char/kitcomp.tcl; puts [kitcomp::kitcells]' | tclsh)
KITNETS    := $(foreach k,$(KITCELLS),$(KITDIR)/sky130_fd_sc_hd__$(k).rc.spice)
CMPSRC     := char/compare.tcl char/kitcomp.tcl $(CHARSRC)
$(KITDIR)/%.rc.spice: $(KITMAG)/%.mag verify/extract.tcl
	@mkdir -p $(KITDIR)
	@$(STAGE) "extract-rc kit $*" $(KITDIR)/$*.log env EH_MAG=$< EH_TOP=$* EH_OUT=$@ EH_MODE=rc $(MAGIC) verify/extract.tcl
	@test -s $@
define COMPARE_RULES
$(B)/compare/$(1).$(2).dat: $(B)/$(1)/$(1).rc.spice $(KITNETS) $(CMPSRC)
	@mkdir -p $(B)/compare
	@set -o pipefail; env OMP_NUM_THREADS=1 tclsh char/compare.tcl job cells/$(1)/$(1).tcl $(B)/$(1)/$(1).rc.spice $(2) $$@ \
	    $(B)/compare/$(1)_$(2) $(KITDIR) "$(LIBCELLS)" < /dev/null 2>&1 > $(B)/compare/$(1).$(2).log || \
	    { tail -20 $(B)/compare/$(1).$(2).log; exit 1; }
	@grep -h " ours \| kit " $(B)/compare/$(1).$(2).log
endef
$(foreach c,$(LIBCELLS),$(foreach k,$(CORNERS),$(eval $(call COMPARE_RULES,$(c),$(k)))))
CMPDATS    := $(foreach c,$(LIBCELLS),$(foreach k,$(CORNERS),$(B)/compare/$(c).$(k).dat))
$(B)/kit_compare.md: $(CMPDATS) $(CMPSRC)
	@tclsh char/compare.tcl report $@ $(CMPDATS)
# MOS-NDR cells: power against cycle rate, with our cell of the same function
# (th22ndr_1 -> th22_1) and the kit composite
STATICOF   = $(subst ndr_,_,$(1))
define POWER_RULES
$(B)/compare/$(1).power.$(2).dat: $(B)/$(1)/$(1).rc.spice $(B)/$(call STATICOF,$(1))/$(call STATICOF,$(1)).rc.spice $(KITNETS) $(CMPSRC)
	@mkdir -p $(B)/compare
	@set -o pipefail; env OMP_NUM_THREADS=1 tclsh char/compare.tcl power cells/$(1)/$(1).tcl $(B)/$(1)/$(1).rc.spice \
	    cells/$(call STATICOF,$(1))/$(call STATICOF,$(1)).tcl $(B)/$(call STATICOF,$(1))/$(call STATICOF,$(1)).rc.spice \
	    $(2) $$@ $(B)/compare/$(1)_power_$(2) $(KITDIR) < /dev/null 2>&1 > $(B)/compare/$(1).power.$(2).log || \
	    { tail -20 $(B)/compare/$(1).power.$(2).log; exit 1; }
	@grep -h "power W" $(B)/compare/$(1).power.$(2).log
endef
$(foreach c,$(NDRCELLS),$(foreach k,$(CORNERS),$(eval $(call POWER_RULES,$(c),$(k)))))
PWRDATS    := $(foreach c,$(NDRCELLS),$(foreach k,$(CORNERS),$(B)/compare/$(c).power.$(k).dat))
$(B)/ndr_compare.md: $(PWRDATS) $(CMPSRC)
	@tclsh char/compare.tcl ndrreport $@ $(PWRDATS)
$(R)/ndr-compare-same.res: $(B)/ndr_compare.md reports/ndr_compare.md
	@tclsh verify/check.tcl same $@ committed=reports/ndr_compare.md built=$(B)/ndr_compare.md > /dev/null
$(R)/kit-compare-same.res: $(B)/kit_compare.md reports/kit_compare.md
	@tclsh verify/check.tcl same $@ committed=reports/kit_compare.md built=$(B)/kit_compare.md > /dev/null
.PHONY: compare
compare: $(B)/kit_compare.md $(B)/ndr_compare.md
	@cp $(B)/kit_compare.md reports/kit_compare.md
	@cp $(B)/ndr_compare.md reports/ndr_compare.md
	@echo "reports/kit_compare.md and reports/ndr_compare.md written"

# ---- datasheets (issue 4) -----------------------------------------------------
# One page per cell from its file and the committed Liberty, and a layout
# picture (KLayout); `make datasheets` copies them to docs/datasheets/ (a test
# requires the committed pages equal to the regenerated ones).
DSDIR      := $(B)/datasheets
DSLIBS     := lib/$(LIBNAME_tt).lib lib/$(LIBNAME_ss).lib
$(DSDIR)/README.md: $(foreach c,$(CELLS),cells/$(c)/$(c).tcl) $(DSLIBS) tools/datasheet.tcl char/liberty.tcl char/kitcomp.tcl \
                    $(foreach c,$(NDRCELLS),$(foreach k,$(CORNERS),$(B)/$(c)/ndr/iv_$(k).txt)) $(CELLLIST)
	@mkdir -p $(DSDIR)
	@tclsh tools/datasheet.tcl $(DSDIR) $(DSLIBS) $(B) $(foreach c,$(CELLS),cells/$(c)/$(c).tcl)
$(foreach c,$(CELLS),$(DSDIR)/$(c).md): $(DSDIR)/README.md ;
define PNG_RULES
$(DSDIR)/$(1).png: $(B)/$(1)/$(1).gds verify/render.py
	@mkdir -p $(DSDIR)
	@klayout -b -r verify/render.py -rd gds=$$< -rd cell=$(1) -rd out=$$@ -rd px=700
endef
$(foreach c,$(CELLS),$(eval $(call PNG_RULES,$(c))))
$(R)/datasheets-same.res: $(DSDIR)/README.md $(wildcard docs/datasheets/*.md) verify/check.tcl
	@tclsh verify/check.tcl same-files $@ committed=docs/datasheets built=$(DSDIR) \
	    files="README.md $(foreach c,$(CELLS),$(c).md)" > /dev/null
# the damage case edits a copy of the committed pages against these
$(R)/damage.datasheet_edited.res: $(DSDIR)/README.md
# an MOS-NDR cell's load I(V) plot
define IVPNG_RULES
$(DSDIR)/$(1)_iv.png: $(foreach k,$(CORNERS),$(B)/$(1)/ndr/iv_$(k).txt) verify/plot.py
	@mkdir -p $(DSDIR)
	@klayout -b -r verify/plot.py -rd out=$$@ -rd title="$(1): MOS-NDR load I(V), extracted" \
	    -rd xlabel="V(yb) V" -rd ylabel="I uA" -rd yscale=1e6 \
	    -rd curves="$(foreach k,$(CORNERS),$(k)=$(B)/$(1)/ndr/iv_$(k).txt)" -rd px=600
endef
$(foreach c,$(NDRCELLS),$(eval $(call IVPNG_RULES,$(c))))
.PHONY: datasheets
datasheets: $(DSDIR)/README.md $(foreach c,$(CELLS),$(DSDIR)/$(c).png) $(foreach c,$(NDRCELLS),$(DSDIR)/$(c)_iv.png)
	@mkdir -p docs/datasheets
	@cp $(DSDIR)/*.md $(DSDIR)/*.png docs/datasheets/
	@echo "docs/datasheets/ updated"

# ---- routed blocks (issues 6, 13) ---------------------------------------------
# block/ncl_add4.v: a dual-rail 4-bit adder of every cell (block/README.md).
# block-func simulates it (in 'make test'); block/block.mk and
# block/stress/stress.mk (included below) place, route, sign off and time it
# and the stress block. 'make pinaccess' asks OpenROAD's detailed router for
# an access point on every pin of every cell, alone and crowded.
FLOW_HOME  ?= /opt/orfs/flow
export FLOW_HOME
$(R)/block-func.res: block/ncl_add4.v block/tb_ncl_add4.v $(B)/$(LIB).v verify/check.tcl
	@$(STAGE) "block-func ncl_add4 (512 vectors)" $(B)/block_func.log tclsh verify/check.tcl block-func $@ \
	    netlist=block/ncl_add4.v tb=block/tb_ncl_add4.v models=$(B)/$(LIB).v dir=$(B)/block_func
$(R)/damage.block_func_carry.res: $(B)/$(LIB).v

# Two settings (verify/pinaccess.tcl): 'alone' (the cell in N FN FS S, 4
# sites apart) and 'crowded' (abutting itself and the kit cells PINKIT, plain
# and mirrored, on both sides, in both row flips; every pin of every instance
# must be reached, and no neighbour may block an access via pin_access chose).
# The kit cells themselves are checked the same way: the reference line.
PINKIT     := inv_1 nand2_1 a21oi_1 dfxtp_1
PINSETTINGS := alone crowded
KITLEF     := $(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef
PINKITCELLS := $(foreach k,$(PINKIT),sky130_fd_sc_hd__$(k))
define PINACCESS_RULES
$(R)/$(1).pinaccess-%.res: $(B)/$(1)/$(1).lef $(wildcard $(KITLEF)) verify/pinaccess.tcl verify/check.tcl
	@$(STAGE) "pinaccess-$$* $(1)" $(B)/$(1)/pinaccess-$$*.log tclsh verify/check.tcl pinaccess $$@ cell=$(1) \
	    setting=$$* lef=$(B)/$(1)/$(1).lef dir=$(B)/$(1)/pinaccess-$$* kitlef=$(KITLEF) kit="$(PINKITCELLS)"
endef
$(foreach c,$(CELLS) $(PROOFCELLS),$(eval $(call PINACCESS_RULES,$(c))))
define PINKIT_RULES
$(R)/kit.$(1).pinaccess-%.res: $(wildcard $(KITLEF)) verify/pinaccess.tcl verify/check.tcl
	@$(STAGE) "pinaccess-$$* kit $(1)" $(B)/kit/$(1)/pinaccess-$$*.log tclsh verify/check.tcl pinaccess $$@ \
	    cell=sky130_fd_sc_hd__$(1) setting=$$* lef=$(KITLEF) dir=$(B)/kit/$(1)/pinaccess-$$* kitlef=$(KITLEF) \
	    kit="$(PINKITCELLS)"
endef
$(foreach k,$(PINKIT),$(eval $(call PINKIT_RULES,$(k))))
PINACCESSRES    := $(foreach c,$(CELLS),$(foreach s,$(PINSETTINGS),$(R)/$(c).pinaccess-$(s).res))
PINACCESSKITRES := $(foreach k,$(PINKIT),$(foreach s,$(PINSETTINGS),$(R)/kit.$(k).pinaccess-$(s).res))
$(foreach k,pinaccess_alone_pin_covered pinaccess_crowded_pin_covered pinaccess_crowded_edge_metal,$(R)/damage.$(k).res): \
    verify/pinaccess.tcl verify/check.tcl tests/damage/pinaccess.inc tests/damage/lef_obs.tcl
.PHONY: pinaccess
pinaccess:
	@$(MAKE) --no-print-directory -k -j$(NPROC) $(PINACCESSKITRES) $(PINACCESSRES); \
	 tclsh tests/summary.tcl $(R) $(PINACCESSKITRES) $(PINACCESSRES)

# the routed blocks: place and route, sign-off, timing (issue 13)
include block/block.mk
include block/stress/stress.mk

# ---- tests -----------------------------------------------------------------
CELLRES   := $(foreach c,$(CELLS),$(foreach k,$(CHECKS),$(R)/$(c).$(k).res))
CASES     := $(sort $(basename $(notdir $(wildcard tests/cases/*.case))))
CASERES   := $(foreach k,$(CASES),$(R)/case.$(k).res)
DAMAGES   := $(sort $(basename $(notdir $(wildcard tests/damage/*.sh))))
DAMAGERES := $(foreach k,$(DAMAGES),$(R)/damage.$(k).res)

$(R)/case.%.res: tests/cases/%.case tests/case.sh $(GENSRC) $(wildcard cells/*/*.tcl) $(wildcard tests/cases/*/*.tcl)
	@$(STAGE) "case $*" $(B)/case_$*.log tests/case.sh $* $@
$(R)/damage.%.res: tests/damage.sh all tests/damage/%.sh
	@$(STAGE) "damage $*" $(B)/damage_$*.log tests/damage.sh $* $@

$(R)/functions.res: tests/functions.tcl tests/cases/ncl_gates.txt tcl/ncl.tcl $(foreach c,$(CELLS),cells/$(c)/$(c).tcl)
	@$(STAGE) "functions vs the gate table" $(B)/functions.log tclsh tests/functions.tcl $@ tests/cases/ncl_gates.txt $(filter cells/%,$^)

PROOFRES  := $(foreach c,$(PROOFCELLS),$(foreach k,$(PROOFCHECKS),$(R)/$(c).$(k).res))
PINRES    := $(PINACCESSKITRES) $(PINACCESSRES)
LIBRES    := $(R)/functions.res $(R)/block-func.res $(R)/datasheets-same.res $(R)/lib-lef-same.res $(R)/lib-v-same.res $(R)/vlint.res $(R)/proof-tt.res $(R)/proof-ss.res
checks: $(CELLRES) $(PINRES) $(PROOFRES) $(NDRRES) $(LIBRES) $(LIBTESTRES) $(BLOCKRES) $(STRESSRES) $(CASERES) $(DAMAGERES)

test:
	@rm -rf $(R) $(B)/stage-times.txt
	@$(MAKE) --no-print-directory -k -j$(NPROC) checks; \
	 tclsh tests/summary.tcl $(R) $(CELLRES) $(PINRES) $(PROOFRES) $(NDRRES) $(LIBRES) $(LIBTESTRES) $(BLOCKRES) $(STRESSRES) $(CASERES) $(DAMAGERES)

report: 
	@tclsh tools/report.tcl reports/cells.md $(R) $(foreach c,$(CELLS),cells/$(c)/$(c).tcl) > /dev/null
	@echo "reports/cells.md written from the verdicts in $(R)"

clean:
	rm -rf $(B)
