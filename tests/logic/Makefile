# Logic bench: make SIM=icarus or make SIM=verilator
SIM ?= icarus
TOPLEVEL_LANG = verilog
ROOT := $(abspath ../..)
VERILOG_SOURCES = $(sort $(wildcard $(ROOT)/rtl/*.sv))
COCOTB_TOPLEVEL = rislok_ctrl
COCOTB_TEST_MODULES = logic_bench
SIM_BUILD = $(ROOT)/build/logic/$(SIM)
COCOTB_RESULTS_FILE = $(ROOT)/build/logic/$(SIM)/results.xml
COCOTB_HDL_TIMEUNIT = 1ns
COCOTB_HDL_TIMEPRECISION = 1ps
export PYTHONPATH := $(ROOT):$(ROOT)/tests/logic:$(PYTHONPATH)
export LOGIC_BUILD := $(SIM_BUILD)

ifeq ($(SIM),icarus)
COMPILE_ARGS += -g2012
endif
ifeq ($(SIM),verilator)
COMPILE_ARGS += -Wno-fatal -Wno-lint -Wno-style
endif

include $(shell cocotb-config --makefiles)/Makefile.sim
