# clockgen on ihp-sg13g2

FLOW_DIR := $(dir $(DESIGN_CONFIG))

export DESIGN_NAME = clockgen
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)../rtl/clockgen.sv
export SDC_FILE = $(FLOW_DIR)clockgen.sdc
export SYNTH_HDL_FRONTEND = slang

# Liberty from the kit, so that the flow repairs against the views that the flow bench times
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export TYP_LIB_FILES = $(LIB_FILES)
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast

# floorplan
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.5

# Leave the ports unbuffered. Every cell in clockgen is simulated as transistors in every
# stage run, and its loads are a few gates each.
export DONT_BUFFER_PORTS = 1

# margins
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# clock net left to the port's driver
export PRE_CTS_TCL = $(FLOW_DIR)pre_cts.tcl

# Fill without decap cells, because every transistor in clockgen costs time in every stage simulation.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
