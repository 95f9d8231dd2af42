PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sinc3
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sinc3.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# results, logs, reports and objects, out of the tree
export WORK_HOME ?= $(PROJECT_ROOT)/build/flow

# The kit has no views at -20 C or 85 C; its -40 C views at 1.60 V and 1.95 V
# stand for the slow and fast ends, the fast one being the harder for hold.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# abc would map the adders to slow ripple chains
export SYNTH_ARGS = -noabc

# yosys-abc hangs where TMPDIR is long
export TMPDIR = /tmp

export CORE_UTILIZATION = 40

# two cores at most, because other jobs share the machine
export NUM_CORES ?= $(shell n=$$(nproc); echo $$(( n < 2 ? n : 2 )))
