export DESIGN_NAME = arbiter_bank
export DESIGN_NICKNAME = arbiter_bank
export PLATFORM = amber_a8t
export PLATFORM_DIR = $(AMBER_ROOT)/flow/platform

export VERILOG_FILES = $(AMBER_ROOT)/flow/arbiter_bank/arbiter_bank.v
export SDC_FILE = $(AMBER_ROOT)/flow/arbiter_bank/constraint.sdc

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 0.2
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.6
export OR_SEED = 1

# Every request enters through its own buffer already
export DONT_BUFFER_PORTS = 1

export PRE_FLOORPLAN_TCL = $(AMBER_ROOT)/flow/arbiter_bank/keep.tcl
