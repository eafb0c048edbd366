# ==============================================================================
# config.mk : ORFS settings of the encoder on sky130hd
# ==============================================================================
# HAALO_ROOT is exported by haalo/flow.py.

export DESIGN_NAME     = haalo_encoder
export DESIGN_NICKNAME = haalo_encoder
export PLATFORM        = sky130hd

# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------
export VERILOG_FILES      = $(HAALO_ROOT)/rtl/haalo_encoder.sv
export SDC_FILE           = $(HAALO_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The flow repairs timing at the cold library of each pair. At these supplies
# the cold slow library is the slower one for this encoder (its setup slack
# was 1.1 ns below the 100 C library's on a layout repaired at 100 C), and the
# cold fast one leaves the least hold slack. haalo/flow.py then times all four
# libraries one at a time.
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export SLOW_TIMING_LIBS = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib \
                          $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_TIMING_LIBS = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib \
                          $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(firstword $(SLOW_TIMING_LIBS))
export FAST_LIB_FILES = $(firstword $(FAST_TIMING_LIBS))

# ------------------------------------------------------------------------------
# Floorplan and repair
# ------------------------------------------------------------------------------
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
