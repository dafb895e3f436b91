# Settings shared by the routed blocks' ORFS configs (block/config.mk, the
# adder; block/stress/config.mk, the dense stress block): the sky130hd
# platform with our cells added, and a flow that places and routes the
# netlist as it is. Included by each config after its design lines; paths are
# relative to EH_ROOT, the repository root, given on the make command line.
export PLATFORM         = sky130hd

# our cells' views; EH_LEF may be given on the command line (a damage case
# routes the block with one cell's LEF edited)
EH_LEF                 ?= $(EH_ROOT)/build/sky130_eh_sc_hd.lef
export ADDITIONAL_LEFS  = $(EH_LEF)
export ADDITIONAL_LIBS  = $(EH_ROOT)/lib/sky130_eh_sc_hd__tt_025C_1v80.lib
export ADDITIONAL_GDS   = $(EH_ROOT)/build/sky130_eh_sc_hd.gds

# the flow must not swap, size, remove or add cells: ours are never chosen by
# the resizer, and every instance is dont_touch (hooks.tcl)
export DONT_USE_CELLS  += $(shell sed -n 's/^MACRO //p' $(EH_LEF))
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_FLOORPLAN_TCL  = $(EH_ROOT)/block/hooks.tcl
export PRE_PDN_TCL        = $(EH_ROOT)/block/hooks_pre_pdn.tcl
export POST_PDN_TCL       = $(EH_ROOT)/block/hooks.tcl

# flat: the sign-off's netlist is one module
export OPENROAD_HIERARCHICAL = 0
