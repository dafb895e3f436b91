# stress.mk -- the dense stress block (issue 13), included by the Makefile
# after block/block.mk (it uses BLOCK_RULES and FLOWRES from there, and B, R,
# LIB, STAGE, KITLEF, NPROC).
#
#   $(B)/stress.v              the generated netlist (block/stress/gen.tcl, seed 13);
#                              not in $(B)/stress/, which the block rules clear
#   $(R)/stress-netlist.res    the generator run twice: byte-equal; every input
#                              driven, every output loaded or a port, 4 of each cell
#   $(R)/stress.block-*.res    the routed blocks' checks (block/block.mk): the
#                              flow in $(B)/flow/stress, route, count, both DRC, LVS
#   make stress                all of them, with a summary
STRESSV    := $(B)/stress.v
$(STRESSV): block/stress/gen.tcl $(B)/$(LIB).lef $(wildcard $(KITLEF))
	@tclsh block/stress/gen.tcl $(B)/$(LIB).lef $(KITLEF) $@
$(R)/stress-netlist.res: block/stress/gen.tcl block/stress/check_gen.tcl block/stress/check_netlist.tcl \
                         $(B)/$(LIB).lef $(wildcard $(KITLEF))
	@$(STAGE) "stress-netlist (generator x2, every input driven)" $(B)/stress_netlist.log \
	    tclsh block/stress/check_gen.tcl $@ block/stress/gen.tcl $(B)/$(LIB).lef $(KITLEF) $(B)/stress_netlist

# the block, as every routed block (the config names $(B)/stress.v by default)
BLOCKCFG_stress := block/stress/config.mk
BLOCKNET_stress := $(STRESSV)
$(eval $(call BLOCK_RULES,stress))
# (listed after its rules: the report covers it; its checks are STRESSRES)
BLOCKS          += stress
$(call FLOWRES,stress)/6_final.gds: block/stress/stress.sdc

STRESSRES  := $(R)/stress-netlist.res $(foreach k,$(BLOCKCHECKS),$(R)/stress.$(k).res)
.PHONY: stress
stress:
	@$(MAKE) --no-print-directory -k -j$(NPROC) $(STRESSRES); \
	 tclsh tests/summary.tcl $(R) $(STRESSRES)

# the damage cases (tests/damage/stress_*.sh)
$(R)/damage.stress_netlist_undriven.res: block/stress/gen.tcl block/stress/check_netlist.tcl
$(R)/damage.stress_gen_clock_seed.res: block/stress/gen.tcl block/stress/check_gen.tcl block/stress/check_netlist.tcl
$(R)/damage.stress_pin_covered.res: $(call FLOWRES,stress)/6_final.gds $(STRESSV) $(BLOCKCFG_stress) block/common.mk block/stress/gen.tcl block/stress/stress.sdc \
    block/hooks.tcl block/hooks_pre_pdn.tcl \
    tests/damage/lef_obs.tcl tcl/merge_lef.tcl
