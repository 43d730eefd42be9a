# ==========================================================================
# config.mk        stock ORFS set-up of mdac_logic on sky130hd
# ==========================================================================

export DESIGN_NAME     = mdac_logic
export DESIGN_NICKNAME = mdac_logic
export PLATFORM        = sky130hd

FLOW_SETUP := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT    := $(abspath $(FLOW_SETUP)..)
PDK_ROOT   ?= /opt/pdk
KIT_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# --------------------------------------------------------------------------
# Sources and constraints
# --------------------------------------------------------------------------

export VERILOG_FILES      = $(PROJECT)/rtl/mdac_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SETUP)mdac_logic.sdc

# The SDC sets its own period of 50 ns. ABC reads picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 50000

# --------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------

# Both corners lie beyond the stage's supply range (1.71 to 1.89 V). The
# slow view is the slower of the two at 1.60 V, and the fast view is the
# coldest at 1.95 V.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# --------------------------------------------------------------------------
# Floorplan and placement
# --------------------------------------------------------------------------

export DIE_AREA          = 0 0 80 80
export CORE_AREA         = 10 10 70 70
export PLACE_DENSITY     = 0.40

# The phase drivers face the ports directly, so that the routed logic keeps
# the drive of the mapped netlist.
export DONT_BUFFER_PORTS = 1

# --------------------------------------------------------------------------
# Repair
# --------------------------------------------------------------------------

export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT   = 100

# Worst slack of each corner, written after extraction
export POST_FINAL_REPORT_TCL = $(FLOW_SETUP)corner_slack.tcl

# --------------------------------------------------------------------------
# Run
# --------------------------------------------------------------------------

export NUM_CORES = 2

# Adder cells only obscure the decoder
export ADDER_MAP_FILE :=
