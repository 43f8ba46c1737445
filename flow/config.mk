# Sequencer flow configuration

export DESIGN_NAME = jesrange_seq
export DESIGN_NICKNAME = jesrange_seq
export PLATFORM = sky130hd

export JESRANGE_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export JESRANGE_SDC = $(JESRANGE_ROOT)/rtl/jesrange_seq.sdc
export VERILOG_FILES = $(JESRANGE_ROOT)/rtl/jesrange_seq.sv
export SDC_FILE = $(JESRANGE_SDC)
export SYNTH_HDL_FRONTEND = slang

# Keep out the cells that the kit lists as failing its own DRC
# Hold repair otherwise picks clkdlybuf4s15_1, which breaks licon.8a in Magic.
DRC_EXCLUDE_CELLS := $(PDK_ROOT)/sky130A/libs.tech/openlane/sky130_fd_sc_hd/drc_exclude.cells
export DONT_USE_CELLS := $(or $(shell cat $(DRC_EXCLUDE_CELLS) 2>/dev/null),$(error $(DRC_EXCLUDE_CELLS) is missing))

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Timing corners
export SKY130HD_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair after the clock tree instead of in the flow's own CTS step, which times ideal clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(JESRANGE_ROOT)/flow/post_cts.tcl
