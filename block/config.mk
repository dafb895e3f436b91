# ORFS design config of the routed block (issue 6): the structural netlist as
# it is, our cells added to the sky130hd platform. Paths are relative to the
# repository root; the Makefile runs the flow from there with WORK_HOME in build/.
export DESIGN_NAME      = ncl_add4
export DESIGN_NICKNAME  = ncl_add4
export PLATFORM         = sky130hd

# no synthesis: the hand-written netlist is placed as it is
export SYNTH_NETLIST_FILES = $(EH_ROOT)/block/ncl_add4.v
export SDC_FILE            = $(EH_ROOT)/block/ncl_add4.sdc

export ADDITIONAL_LEFS  = $(EH_ROOT)/build/sky130_eh_sc_hd.lef
export ADDITIONAL_LIBS  = $(EH_ROOT)/lib/sky130_eh_sc_hd__tt_025C_1v80.lib
export ADDITIONAL_GDS   = $(EH_ROOT)/build/sky130_eh_sc_hd.gds

# the flow must not swap, size, remove or add cells: ours are never chosen by
# the resizer, and every instance is dont_touch (hooks.tcl)
export DONT_USE_CELLS  += $(shell sed -n 's/^MACRO //p' $(EH_ROOT)/build/sky130_eh_sc_hd.lef)
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_FLOORPLAN_TCL  = $(EH_ROOT)/block/hooks.tcl
export PRE_PDN_TCL        = $(EH_ROOT)/block/hooks_pre_pdn.tcl
export POST_PDN_TCL       = $(EH_ROOT)/block/hooks.tcl

# a small block: 40 % utilisation, flat
export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
export OPENROAD_HIERARCHICAL = 0
