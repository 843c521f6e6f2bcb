# config.mk: ORFS configuration of ars_cal on ihp-sg13g2 (stock sg13g2_stdcell flow), read by flow/run_flow.sh
ARS_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = ars_cal
export PLATFORM    = ihp-sg13g2

# the RTL is SystemVerilog (enum type, size cast): read by the slang frontend built into Yosys
export VERILOG_FILES      = $(abspath $(ARS_FLOW)/../rtl/ars_cal.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ARS_FLOW)/constraint.sdc

# repair at both libraries, not the typical one alone
export CORNERS = slow fast
# hold fixed past zero so that the derated fast corner, timed alone afterwards, keeps it
export HOLD_SLACK_MARGIN = 0.05

# a core sized from the cells (about 80 um square at 140 cells); the platform's margin of 17.5 um
# holds the supply ring
export CORE_UTILIZATION = 30

# liberty's fanout limit of 8 binds the clock tree too: leaves of 8 sinks at most, and a buffer
# distance for the root
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# tracks on the cells' grid and a routing layer adjustment of 0.3, written by run_flow.sh
export MAKE_TRACKS   = $(WORK_HOME)/ars_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/ars_fastroute.tcl
