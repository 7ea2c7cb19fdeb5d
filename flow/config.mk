export DESIGN_NAME     = chortune_logic
export DESIGN_NICKNAME = chortune_logic
export PLATFORM        = sky130hd

export VERILOG_FILES = $(addprefix $(DESIGN_DIR)/../rtl/, \
                         chortune_logic.sv band_search.sv swallow_counter.sv)
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Synthesis sees only the typical Liberty, where the 2.9 ns divclk period at ss_n40C_1v60 is
# about 1 ns. Without the adder cells ABC builds the count's increment from gates, which is faster.
export ABC_CLOCK_PERIOD_IN_PS = 1000
export ADDER_MAP_FILE :=

# Repair at both sign-off corners, each with its own Liberty
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The hold repair's delay cell of choice, dlygate4sd3_1, adds 1.15 ns on mc at ss_n40C_1v60,
# which leaves less than the set-up margin of mc's window, so the repair gave up on mc. Without
# it the repair takes clkdlybuf4s50_1 (0.26 ns fast, 0.92 ns slow).
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd3_1

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.5

export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
