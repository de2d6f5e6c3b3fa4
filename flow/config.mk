# ORFS design configuration of the sequencer, read from flow/seq_flow.py (MANRAIL_ROOT)

export DESIGN_NAME = manrail_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(MANRAIL_ROOT)/rtl/manrail_seq.sv
export SDC_FILE = $(MANRAIL_ROOT)/flow/manrail_seq.sdc

# The stock flow repairs only the corner it is given, so it gets both.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The flow reads the SDC's period as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# The stock power grid needs a core of about 30 um for its met4 and met5 straps.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# before every legalisation
export PRE_DETAIL_PLACE_TCL = $(MANRAIL_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(MANRAIL_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(MANRAIL_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(MANRAIL_ROOT)/flow/padding.tcl
