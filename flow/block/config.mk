# ORFS design config of the routed sine-clock block (platform ihp-sg13g2).
# Fixed flow choices live here.  Everything that comes from spec.yaml or from the chosen flop
# (design name, corners, seed, extra library files, clock port) is in $(BLOCK_INPUTS)/generated.mk,
# written by ivrclk.block together with the netlist, the SDC and the per-corner RC file.
BLOCK_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ifeq ($(BLOCK_INPUTS),)
  $(error BLOCK_INPUTS is not set: run the block through ivrclk.block, which writes the inputs)
endif
include $(BLOCK_INPUTS)/generated.mk

export PLATFORM = ihp-sg13g2

# Hand-instantiated gate-level netlist: no synthesis.
export SYNTH_NETLIST_FILES = $(BLOCK_INPUTS)/netlist.v
export SDC_FILE = $(BLOCK_INPUTS)/constraint.sdc
export LAYER_PARASITICS_FILE = $(BLOCK_INPUTS)/layer_rc.tcl

# The platform pdn.tcl wants the core about 17.5 um inside the die and >= ~56 um wide (PDN-0185).
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80

# Fillers only: decaps are LVS-visible devices that write_cdl would have to carry as well.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The sine net is the clock tree: it is marked dont_touch after synthesis, and a hook takes the
# place of CTS (clock_tree_synthesis aborts on a dont_touch clock net, ODB-0372).
export POST_SYNTH_TCL = $(BLOCK_FLOW)/post_synth.tcl
export PRE_CTS_TCL = $(BLOCK_FLOW)/pre_cts.tcl
