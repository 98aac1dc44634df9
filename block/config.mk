export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = zd_periphery

export VERILOG_FILES = $(PROJECT_ROOT)/block/zd_periphery.v
export SDC_FILE = $(PROJECT_ROOT)/block/constraint.sdc

# ZONEDECK SLICES
# Only the row slices are added. The column's GDS holds its own copies of zd_inv_2 and zd_nand4_1,
# and the GDS merge would add their shapes into the slices' cells.
SLICES ?= zd_inv_2 zd_nand4_1 zd_nor4_1 zd_aoi22_1 zd_buf_2 zd_tgmux4_1
export ADDITIONAL_LEFS = $(SLICES:%=$(PROJECT_ROOT)/lef/%.lef)
export ADDITIONAL_GDS = $(SLICES:%=$(PROJECT_ROOT)/build/gds/%.gds)
export ADDITIONAL_TYP_LIBS = $(PROJECT_ROOT)/lib/zonedeck_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT_ROOT)/lib/zonedeck_slow_1p08V_125C.lib
export CORNERS = slow typ

# Repair and resizing use kit cells only.
export DONT_USE_CELLS += zd_*

# FLOORPLAN
# The platform's power ring needs 20 um between core and die. The core starts a whole number of
# sites and rows from the die origin, so every row keeps the slices' pins on the tracks.
export DIE_AREA = 0 0 140.64 147.42
export CORE_AREA = 20.16 22.68 120.48 124.74

export MAKE_TRACKS = $(PROJECT_ROOT)/block/tracks.tcl
export PRE_FLOORPLAN_TCL = $(PROJECT_ROOT)/block/dont_touch.tcl

# PLACE AND ROUTE
export DONT_BUFFER_PORTS = 1

# The platform's list adds decap cells, whose Metal1 fails rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 42
