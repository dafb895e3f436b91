# ORFS design config of the dense stress block (issue 13): the generated
# netlist (block/stress/gen.tcl: 4 instances of every cell of ours among kit
# cells, every input driven) placed at 65 % utilisation and routed as it is.
# Paths are relative to EH_ROOT, the repository root; the netlist is
# generated into build/stress.v (EH_STRESS_V may name another copy).
export DESIGN_NAME      = stress
export DESIGN_NICKNAME  = stress

EH_STRESS_V            ?= $(EH_ROOT)/build/stress.v
export SYNTH_NETLIST_FILES = $(EH_STRESS_V)
export SDC_FILE            = $(EH_ROOT)/block/stress/stress.sdc

include $(EH_ROOT)/block/common.mk

# dense: 65 % of the core is cells (before taps)
export CORE_UTILIZATION  = 65
export PLACE_DENSITY     = 0.75
