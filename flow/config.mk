# jamrect controller for OpenROAD-flow-scripts

JAMRECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = jamrect_ctrl
export DESIGN_NICKNAME = jamrect_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(JAMRECT_ROOT)/rtl/jamrect_ctrl.sv
export SDC_FILE           = $(JAMRECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
# The power ring of the platform needs a core of 100 um or more, 20 um inside
# the die. The core's corners sit on the site and row grid (0.48 by 3.78 um).
export DIE_AREA  = 0 0 140.64 147.42
export CORE_AREA = 20.16 22.68 120.48 124.74
export PLACE_DENSITY = 0.5

# Time and repair both corners, because the stock flow repairs only the one
# that it is given.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# clock tree
# Liberty limits every net to a fanout of 8, the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
# Put the tracks on the cells' grid, which the platform's tracks miss.
export MAKE_TRACKS   = $(JAMRECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(JAMRECT_ROOT)/flow/fastroute.tcl

# Fill with filler cells alone, because decap cells inserted after detailed
# routing are not clean on this kit.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
