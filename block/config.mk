export OVEL_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export OVEL_BUILD ?= $(OVEL_ROOT)/build/block
# OpenROAD puts /opt/sys, with a python3 that lacks the project's packages, first on the PATH of its scripts, so the
# straps are planned by the python that runs make.
export OVEL_PYTHON ?= python3
include $(OVEL_BUILD)/cells.mk

export DESIGN_NAME = ovel_block
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(OVEL_BUILD)/ovel_block.v
export SDC_FILE = $(OVEL_ROOT)/block/constraint.sdc

# FLOORPLAN
export DIE_AREA = 0 0 170 170
export CORE_AREA = 25 25 145 145
export ADDITIONAL_SITES = ovel_dh
export MAKE_TRACKS = $(OVEL_ROOT)/block/tracks.tcl
export PDN_TCL = $(OVEL_ROOT)/block/pdn.tcl
export PRE_FLOORPLAN_TCL = $(OVEL_ROOT)/block/thick_nets.tcl
export POST_PDN_TCL = $(OVEL_ROOT)/block/shifters.tcl
export PWR_NETS_VOLTAGES = VDD 1.2 VDDH 3.3

# PLACE AND ROUTE
export PLACE_DENSITY = 0.60
export DONT_BUFFER_PORTS = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 1
