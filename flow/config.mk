# ORFS configuration of the control logic (rtl/ctrl.sv) on sg13g2_stdcell
HERE := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT := $(patsubst %/,%,$(dir $(HERE)))

export DESIGN_NAME = ctrl
export PLATFORM = ihp-sg13g2
export WORK_HOME ?= $(PROJECT)/build/flow

export VERILOG_FILES = $(PROJECT)/rtl/ctrl.sv
export SDC_FILE = $(HERE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow drops SDC_FILE after synthesis, so the timing repair after the
# clock tree (cts.tcl) reads the constraints under this name.
export CTRL_SDC_FILE = $(SDC_FILE)

# Corners
# The PDK's own views, which are newer than the copies in the ORFS platform
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# Floorplan
# The power ring needs a core of 100 um or more and 20 um around it. The core
# edges lie on the site and row grid (0.48 um by 3.78 um) and on the tracks.
export DIE_AREA = 0 0 141.12 144.90
export CORE_AREA = 20.16 22.68 120.96 124.74

# The platform's tracks miss the cells' pin grid.
export MAKE_TRACKS = $(HERE)/make_tracks.tcl
export FASTROUTE_TCL = $(HERE)/fastroute.tcl

# Clock tree
# Liberty limits fanout to 8, on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree against port budgets at the mean clock arrival
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HERE)/post_cts.tcl
# Hold repair aims 0.1 ns above zero to cover the step from estimated to
# extracted parasitics.
export HOLD_SLACK_MARGIN = 0.1

# Fill goes in after detailed routing, so the decap cells, whose Metal1 reaches
# into the cell, are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# No IR drop analysis in the final report
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

export NUM_CORES = 1
