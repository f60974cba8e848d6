# ORFS design configuration of the deserialiser on sky130hd, with aglet_dbl rows for the double-height cells
BLOCK_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT := $(abspath $(BLOCK_FLOW)/../..)

# DESIGN
export DESIGN_NAME = deser
export PLATFORM = sky130hd
export SYNTH_NETLIST_FILES = $(PROJECT)/build/block/deser_synth.v
export SDC_FILE = $(BLOCK_FLOW)/deser.sdc

# OUR CELLS
# Every committed cell LEF, with the GDS that make views builds for it
AGLET_LEFS := $(sort $(wildcard $(PROJECT)/lef/aglet_*_[0-9].lef))
export ADDITIONAL_LEFS = $(PROJECT)/lef/aglet_site.lef $(AGLET_LEFS)
export ADDITIONAL_LIBS = $(PROJECT)/lib/aglet__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(patsubst $(PROJECT)/lef/%.lef,$(PROJECT)/build/gds/%.gds,$(AGLET_LEFS))
export ADDITIONAL_SITES = aglet_dbl

# FLOORPLAN
# The core's lower edge is a unithd row edge with VGND, so every aglet_dbl row has VGND at its outer edges.
export DIE_AREA = 0 0 60.72 59.84
export CORE_AREA = 5.52 5.44 55.20 54.40
export TAPCELL_TCL = $(BLOCK_FLOW)/tapcell.tcl
# The platform's own PDN_TCL draws the grid.
export PRE_PDN_TCL = $(BLOCK_FLOW)/pdn_pre.tcl
export POST_PDN_TCL = $(BLOCK_FLOW)/pdn_post.tcl

# PLACE AND ROUTE
export PLACE_DENSITY = 0.60
export OR_SEED = 1

# The outputs drive the next block directly. Port buffers would add 21 cells (about 218 um2) that switch with
# every word, for no timing need at this period.
export DONT_BUFFER_PORTS = 1
