# ORFS design config of the routed block (issue 6): the structural netlist as
# it is, our cells added to the sky130hd platform (block/common.mk, shared
# with the stress block). Paths are relative to the repository root; the
# Makefile runs the flow from there with WORK_HOME in build/.
export DESIGN_NAME      = ncl_add4
export DESIGN_NICKNAME  = ncl_add4

# no synthesis: the hand-written netlist is placed as it is
export SYNTH_NETLIST_FILES = $(EH_ROOT)/block/ncl_add4.v
export SDC_FILE            = $(EH_ROOT)/block/ncl_add4.sdc

include $(EH_ROOT)/block/common.mk

# a small block: 40 % utilisation
export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
