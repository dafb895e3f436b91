# block/block.mk -- the routed blocks (issue 13), included by the Makefile.
#
# Each block: a structural netlist placed and routed by OpenROAD-flow-scripts
# (sky130hd, our cells added through ADDITIONAL_LEFS/LIBS/GDS), then signed
# off from its GDS. One line per block below; everything else is per block.
#   block        config (ORFS DESIGN_CONFIG)   source netlist
BLOCKS       := ncl_add4
BLOCKCFG_ncl_add4 := block/config.mk
BLOCKNET_ncl_add4 := block/ncl_add4.v
# the checks every block passes
BLOCKCHECKS  := block-route block-count block-drc-klayout block-drc-magic block-lvs
# the flow's physical-only cells (taps, fill): the only instances it may add
BLOCKPHYS    := sky130_fd_sc_hd__tapvpwrvgnd_1 $(foreach n,1 2 4 8,sky130_fd_sc_hd__fill_$(n))
export BLOCKPHYS
BLOCKSRC     := block/common.mk block/hooks.tcl block/hooks_pre_pdn.tcl

# $(1) block. The flow runs in a fresh folder each time (a hand-made netlist
# makes ORFS rerun from synthesis on every later target anyway) and without
# the caller's make flags (its own steps are sequential; NUM_CORES threads).
# The checks' outputs go to $(B)/$(1); each is rewritten when its inputs change.
FLOWDIR = $(B)/flow/$(1)
FLOWRES = $(B)/flow/$(1)/results/sky130hd/$(1)/base
define BLOCK_RULES
$(call FLOWRES,$(1))/6_final.gds: $(BLOCKCFG_$(1)) $(BLOCKNET_$(1)) $(wildcard $(BLOCKSRC) block/$(1).sdc) \
        $(B)/$(LIB).lef $(B)/$(LIB).gds lib/$(LIBNAME_tt).lib
	@rm -rf $(call FLOWDIR,$(1))
	@mkdir -p $(B)/$(1)
	@$(STAGE) "flow $(1) (ORFS sky130hd, $(NPROC) threads)" $(B)/$(1)/flow.log env -u MAKEFLAGS -u MFLAGS \
	    make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/$(BLOCKCFG_$(1)) EH_ROOT=$(CURDIR) \
	    WORK_HOME=$(CURDIR)/$(call FLOWDIR,$(1)) NUM_CORES=$(NPROC)
	@awk '/^Log  *Elapsed/ {t = ""} {t = t $$$$0 "\n"} /^Total +[0-9]+ +[0-9]+ *$$$$/ {printf "%s", t; exit}' $(B)/$(1)/flow.log > $(B)/$(1)/stages.txt
$(call FLOWRES,$(1))/6_final.odb $(call FLOWRES,$(1))/6_final.v $(call FLOWRES,$(1))/6_final.def \
    $(call FLOWRES,$(1))/6_final.spef: $(call FLOWRES,$(1))/6_final.gds ;
# the sign-off GDS: the flow's, with the pin shapes drawn (block/signoff/pins_drawn.py)
$(B)/$(1)/$(1).gds: $(call FLOWRES,$(1))/6_final.gds block/signoff/pins_drawn.py
	@klayout -b -r block/signoff/pins_drawn.py -rd input=$$< -rd top=$(1) -rd output=$$@ > $(B)/$(1)/pins.log
$(R)/$(1).block-route.res: $(call FLOWRES,$(1))/6_final.gds verify/check.tcl
	@tclsh verify/check.tcl block-route $$@ top=$(1) gds=$$< log=$(call FLOWDIR,$(1))/logs/sky130hd/$(1)/base/5_2_route.log \
	    flowlog=$(B)/$(1)/flow.log > $(B)/$(1)/route.log
$(R)/$(1).block-count.res: $(call FLOWRES,$(1))/6_final.v $(BLOCKNET_$(1)) verify/check.tcl
	@tclsh verify/check.tcl block-count $$@ top=$(1) source=$(BLOCKNET_$(1)) final=$$< phys="$(BLOCKPHYS)" > $(B)/$(1)/count.log
$(R)/$(1).block-drc-klayout.res: $(B)/$(1)/$(1).gds verify/drc_klayout.sh verify/check.tcl
	@$(STAGE) "block-drc-klayout $(1)" $(B)/$(1)/drc_klayout.log tclsh verify/check.tcl block-drc-klayout $$@ top=$(1) \
	    gds=$$< dir=$(B)/$(1)/drc_klayout
$(R)/$(1).block-drc-magic.res: $(B)/$(1)/$(1).gds $(call FLOWRES,$(1))/6_final.def block/signoff/drc_magic.tcl verify/check.tcl
	@$(STAGE) "block-drc-magic $(1)" $(B)/$(1)/drc_magic.log tclsh verify/check.tcl block-drc-magic $$@ top=$(1) \
	    gds=$$< def=$(call FLOWRES,$(1))/6_final.def
$(R)/$(1).block-lvs.res: $(B)/$(1)/$(1).gds $(call FLOWRES,$(1))/6_final.odb block/signoff/lvs.sh block/signoff/lvs.tcl \
        block/signoff/lvs_extract.tcl $(wildcard cells/*/*.cdl) verify/check.tcl
	@$(STAGE) "block-lvs $(1)" $(B)/$(1)/lvs.log tclsh verify/check.tcl block-lvs $$@ top=$(1) \
	    gds=$$< odb=$(call FLOWRES,$(1))/6_final.odb dir=$(B)/$(1)/lvs
endef
$(foreach b,$(BLOCKS),$(eval $(call BLOCK_RULES,$(b))))

# the adder's function after routing: the four-phase testbench on the routed
# netlist (our Verilog models, the kit's for its cells, taps and fill)
$(R)/ncl_add4.block-func-routed.res: $(call FLOWRES,ncl_add4)/6_final.v block/tb_ncl_add4.v $(B)/$(LIB).v verify/check.tcl
	@$(STAGE) "block-func routed ncl_add4 (512 vectors)" $(B)/ncl_add4/func_routed.log tclsh verify/check.tcl block-func $@ \
	    netlist=$< tb=block/tb_ncl_add4.v models=$(B)/$(LIB).v dir=$(B)/ncl_add4/func_routed

# the adder's timing: its SDC and corner table against the spec of issue 13,
# and OpenSTA reading every corner of the table with the routed block's SPEF
# (block/signoff/sta.tcl); a corner's verdict judges its limits. tt is in
# 'make test'; ss is not (our semi-static cells' output edges pass the 0.75 ns
# max_transition there: a row of UNMET.md) and 'make block' runs it.
TIMINGSRC := block/ncl_add4.sdc block/corners.txt block/signoff/corners.tcl block/signoff/sta_load.tcl lib/$(LIBNAME_tt).lib lib/$(LIBNAME_ss).lib
$(R)/ncl_add4.block-spec.res: block/spec_test.tcl $(TIMINGSRC)
	@mkdir -p $(B)/ncl_add4
	@tclsh block/spec_test.tcl $@ sdc=block/ncl_add4.sdc corners=block/corners.txt > $(B)/ncl_add4/spec.log
$(R)/ncl_add4.block-sta-%.res: $(call FLOWRES,ncl_add4)/6_final.v $(call FLOWRES,ncl_add4)/6_final.spef block/signoff/sta.tcl $(TIMINGSRC)
	@$(STAGE) "block-sta-$* ncl_add4" $(B)/ncl_add4/sta_$*.log env EH_JUDGE=$* EH_RES=$@ EH_TOP=ncl_add4 \
	    EH_NETLIST=$< EH_SDC=block/ncl_add4.sdc EH_SPEF=$(call FLOWRES,ncl_add4)/6_final.spef sta -no_init -exit block/signoff/sta.tcl
BLOCKUNMET := $(R)/ncl_add4.block-sta-ss.res

# the adder at transistor level: the sign-off GDS extracted flat with
# parasitic C (block/signoff/lvs_extract.tcl EH_MODE=c), driven through the
# four-phase handshake by an XSPICE environment at each corner
# (block/spice/bench.tcl); its DATA-to-DATA cycle beside the STA estimate of
# the same loop (block/signoff/loop.tcl, reported, not judged)
$(B)/ncl_add4/ncl_add4.c.spice: $(B)/ncl_add4/ncl_add4.gds block/signoff/lvs_extract.tcl
	@$(STAGE) "extract-c ncl_add4 (flat)" $(B)/ncl_add4/extract_c.log env EH_GDS=$< EH_TOP=ncl_add4 EH_OUT=$@ \
	    EH_MODE=c EH_FLAT=1 $(MAGIC) block/signoff/lvs_extract.tcl
	@grep -q '^EXTRACT ncl_add4 ' $(B)/ncl_add4/extract_c.log
$(B)/ncl_add4/loop.txt: $(call FLOWRES,ncl_add4)/6_final.v $(call FLOWRES,ncl_add4)/6_final.spef block/signoff/loop.tcl \
        block/spice/bench.tcl $(TIMINGSRC)
	@$(STAGE) "loop estimate ncl_add4 (STA)" $(B)/ncl_add4/loop.log env EH_TOP=ncl_add4 EH_NETLIST=$< \
	    EH_SPEF=$(call FLOWRES,ncl_add4)/6_final.spef sta -no_init -exit block/signoff/loop.tcl
	@grep '^LOOP ' $(B)/ncl_add4/loop.log > $@
$(R)/ncl_add4.block-spice-%.res: $(B)/ncl_add4/ncl_add4.c.spice $(B)/ncl_add4/loop.txt $(call FLOWRES,ncl_add4)/6_final.v \
        block/spice/bench.tcl char/bench.tcl $(wildcard cells/*/*.cdl)
	@$(STAGE) "block-spice-$* ncl_add4 (ngspice, handshake)" $(B)/ncl_add4/spice_$*.log env OMP_NUM_THREADS=1 \
	    tclsh block/spice/bench.tcl corner=$* netlist=$< verilog=$(call FLOWRES,ncl_add4)/6_final.v \
	    dir=$(B)/ncl_add4/spice_$* res=$@ estimate=$(B)/ncl_add4/loop.txt

BLOCKRES := $(foreach b,$(BLOCKS),$(foreach k,$(BLOCKCHECKS),$(R)/$(b).$(k).res)) $(R)/ncl_add4.block-func-routed.res \
            $(R)/ncl_add4.block-spec.res $(R)/ncl_add4.block-sta-tt.res $(R)/ncl_add4.block-spice-tt.res \
            $(R)/ncl_add4.block-spice-ss.res
# the damage cases (tests/damage/block_*.sh) edit copies of the routed adder
$(patsubst tests/damage/%.sh,$(R)/damage.%.res,$(wildcard tests/damage/block_*.sh)): \
    $(B)/ncl_add4/ncl_add4.gds $(call FLOWRES,ncl_add4)/6_final.v $(call FLOWRES,ncl_add4)/6_final.spef \
    tests/damage/block.inc tests/damage/timing.inc tests/damage/gds_edit.py block/spec_test.tcl block/signoff/sta.tcl $(TIMINGSRC) \
    $(B)/ncl_add4/ncl_add4.c.spice block/spice/bench.tcl char/bench.tcl

# a picture of the routed adder for block/README.md (the one renderer)
$(B)/ncl_add4/ncl_add4.png: $(B)/ncl_add4/ncl_add4.gds verify/render.py
	@klayout -b -r verify/render.py -rd gds=$< -rd cell=ncl_add4 -rd out=$@ -rd px=600 -rd metals=all

.PHONY: block blockpicture blockreport
# 'make block': place, route and sign off every block (the stress block's
# checks, STRESSRES, come from block/stress/stress.mk), with a summary
block:
	@$(MAKE) --no-print-directory -k -j$(NPROC) $(BLOCKRES) $(STRESSRES) $(BLOCKUNMET); \
	 echo "not in make test (UNMET.md): $(notdir $(BLOCKUNMET))"; tclsh tests/summary.tcl $(R) $(BLOCKRES) $(STRESSRES) $(BLOCKUNMET)
blockpicture: $(B)/ncl_add4/ncl_add4.png
	@cp $< block/ncl_add4.png
	@echo "block/ncl_add4.png updated"
# reports/block.md: the blocks' figures from the last run (after make test)
blockreport:
	@tclsh tools/blockreport.tcl reports/block.md $(B) $(BLOCKS)
