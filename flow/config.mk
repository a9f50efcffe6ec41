# ZAPCAP sequencer on sky130hd
PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = zapcap_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/zapcap_sequencer.sv
export SDC_FILE = $(PROJECT_DIR)/flow/zapcap_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# Keep every state register in the RTL's own codes. Yosys would otherwise recode a state
# machine one-hot with only its reachable states, and an upset code would no longer reach OFF.
export SYNTH_ARGS = -nofsm

# Corners
PDK_ROOT ?= /opt/pdk
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# A core sized from utilisation alone is too narrow for the met4 and met5 straps.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

export NUM_CORES = 2
