# The amber_a8t platform for OpenROAD-flow-scripts. AMBER_ROOT is the project's root and
# AMBER_PLATFORM the folder in build/ where `make block` puts the kit files that the tools read.
export PROCESS = ihp-sg13g2

export TECH_LEF = $(AMBER_PLATFORM)/amber_a8t_tech.lef
export SC_LEF = $(AMBER_PLATFORM)/amber_a8t.lef
export GDS_FILES = $(sort $(wildcard $(AMBER_ROOT)/build/gds/*.gds))

export LIB_FILES = $(AMBER_ROOT)/lib/amber_a8t_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(AMBER_ROOT)/lib/amber_a8t_slow_1p08V_125C.lib
export TYP_LIB_FILES = $(LIB_FILES)

export PLACE_SITE = amber_a8t
export TAP_CELL_NAME = tap
export FILL_CELLS = fill1
export DONT_USE_CELLS = tap fill1
export TIEHI_CELL_AND_PORT = tiehi L_HI
export TIELO_CELL_AND_PORT = tielo L_LO

export MIN_BUF_CELL_AND_PORTS = buf_x2 A X
export ABC_DRIVER_CELL = buf_x2
export ABC_LOAD_IN_FF = 6.0

export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
export IO_PLACER_V = Metal2
export IO_PLACER_H = Metal3

export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export SET_RC_TCL = $(PLATFORM_DIR)/setRC.tcl

export KLAYOUT_TECH_FILE = $(AMBER_PLATFORM)/sg13g2.lyt

export PWR_NETS_VOLTAGES = VDD 1.2
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = Metal1

export POST_DETAIL_ROUTE_TCL = $(PLATFORM_DIR)/route_clean.tcl
