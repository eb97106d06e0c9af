# FAGUS logic bench: cocotb on Icarus around the real-number model

SIM ?= icarus
TOPLEVEL_LANG = verilog
COCOTB_TOPLEVEL = fagus_tb
COCOTB_TEST_MODULES = test_fagus
COCOTB_HDL_TIMEUNIT = 1ps
COCOTB_HDL_TIMEPRECISION = 1fs

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SIM_BUILD ?= sim_build

# list the logic first: it carries no timescale and takes the default below
VERILOG_SOURCES = $(sort $(wildcard $(ROOT)/rtl/*.sv)) \
                  $(ROOT)/model/rnm/fagus_rnm_pkg.sv \
                  $(sort $(wildcard $(ROOT)/model/rnm/fagus_*_rnm.sv)) \
                  $(ROOT)/tb/fagus_tb.sv

# shorten BIAS_WAIT from 6250 to 256 reference cycles, as no case is about the bias
COMPILE_ARGS += -P fagus_tb.BIAS_WAIT=256

# name the file where each case writes its model parameters before it pulses reload
RNM_FILE ?= $(abspath $(SIM_BUILD))/rnm_case.txt
COCOTB_PLUSARGS += +rnm=$(RNM_FILE)
CUSTOM_SIM_DEPS += $(RNM_FILE)

export PYTHONPATH := $(ROOT)/tb:$(PYTHONPATH)
export FAGUS_ROOT := $(ROOT)

PYTHON ?= python3
include $(shell $(PYTHON) -m cocotb_tools.config --makefiles)/Makefile.sim

$(RNM_FILE): | $(SIM_BUILD)
	touch $@
