FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = oramp_speed
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/oramp_speed.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# the kit's nearest libraries to the supply and temperature range (1.62 to 1.98 V, -40 to 105 C); at
# 1.60 V the cold ss library is slower than the hot one, by 0.19 ns on this design's worst path
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

# hold buffers
# magic's rules flag the kit's clkdlybuf4s15 (licon.8a) once it is read from GDS, so hold is fixed
# with plain buffers
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s* sky130_fd_sc_hd__dlygate4sd*

# clock tree
# twenty registers need no more than clkbuf_4; left free, the tree builder picks clkbuf_16
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4

# stream-out
# the platform's map writes a DEF pin on the pin layer only, which makes no mask, so a pin's outer
# end had no drawn metal; the kit's map draws it on the metal as well
export GDS_LAYER_MAP = $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.map
