export DESIGN_NAME     = gmc_digital
export DESIGN_NICKNAME = gmc_digital
export PLATFORM        = sky130hd

# One thread. With every core of a busy machine, global placement of the
# sequencer's hundred cells took half a minute.
export NUM_CORES = 1

export PROJECT_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/gmc_sequencer.sv \
                            $(PROJECT_ROOT)/rtl/gmc_tuner.sv \
                            $(PROJECT_ROOT)/rtl/gmc_digital.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# CORNERS
# ss at 100 C and 1.60 V and ff at -40 C and 1.95 V bracket the macro's
# supply of 1.71 to 1.89 V and its 0 to 85 C.
export HD_LIB_DIR     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# A buffer every 20 um keeps every branch of the clock tree at ten loads or
# fewer. Left to itself, CTS drove all 16 leaf buffers of clk from the root.
export CTS_BUF_DISTANCE = 20

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6
