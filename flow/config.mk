# medro_trim on sky130hd
export DESIGN_NAME     = medro_trim
export DESIGN_NICKNAME = medro_trim
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(MEDRO_ROOT)/rtl/medro_trim.sv
export VERILOG_INCLUDE_DIRS = $(MEDRO_ROOT)/rtl
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(MEDRO_ROOT)/flow/medro_trim.sdc

# Repair at both ends of the supply range. Of the two 1.40 V views, ss at -40 C is the slower
# for this block. The hold margin covers the 5% derate, which takes about 0.4 ns from the
# reset removal checks at the slow corner.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.5

# Small fixed die
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

export NUM_CORES = 2
