# Pointer logic on ihp-sg13g2

export DESIGN_NAME = dwa
export DESIGN_NICKNAME = dwa
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(HOMAD_ROOT)/rtl/dwa.sv
export SDC_FILE = $(HOMAD_ROOT)/flow/dwa.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC would take the 100 ns period from the SDC and map for area. Map for the 1 ns THERM-to-SEL budget instead.
export ABC_CLOCK_PERIOD_IN_PS = 1000

# repair both corners
# The stock flow repairs the typical corner only, and sign-off judges the slow and fast ones.
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.5

# Port buffers would add about 0.4 ns to the 1 ns from THERM to SEL.
export DONT_BUFFER_PORTS = 1

# clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing grid on the cells' pitch
export MAKE_TRACKS = $(HOMAD_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(HOMAD_ROOT)/flow/fastroute.tcl

# Decap cells break rule M1.b, so fill with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
export NUM_CORES = 2
