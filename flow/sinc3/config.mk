SINC3_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SINC3_ROOT := $(abspath $(SINC3_FLOW)/../..)
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = sinc3
export DESIGN_NICKNAME = sinc3
export PLATFORM        = sky130hd

export VERILOG_FILES = $(SINC3_ROOT)/rtl/sinc3.sv
export SDC_FILE      = $(SINC3_FLOW)/constraint.sdc

# The default reader writes code as a signed port, which OpenSTA can't read. slang writes it unsigned.
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is unset by the time of clock tree synthesis, so post_cts.tcl reads the constraints from here.
export SINC3_SDC = $(SINC3_FLOW)/constraint.sdc

# repair corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# abc takes the period in ps, and the flow can't parse it from the SDC, which holds it in a variable.
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 488000

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SINC3_FLOW)/post_cts.tcl
