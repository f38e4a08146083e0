# DESIGN
# flow/run.sh sets BAMPIPE_ROOT
export PLATFORM        = sky130hd
export DESIGN_NAME     = bampipe_ctrl
export DESIGN_NICKNAME = bampipe_ctrl

export VERILOG_FILES      = $(BAMPIPE_ROOT)/rtl/bampipe_ctrl.sv $(BAMPIPE_ROOT)/rtl/bampipe_adder.sv \
                            $(BAMPIPE_ROOT)/rtl/bampipe_clock_gate.sv
export SDC_FILE           = $(BAMPIPE_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# the stock flow repairs one corner unless given both
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# FLOORPLAN AND REPAIR
# A site of padding either side of every cell leaves met1 room to reach the li1 pins. It took the
# detailed router's first pass from about 560 violations to 380, one search pass fewer, and pin
# access from 200 to 120 CPU-seconds. The padded cells fill about 62 % of the core.
export CORE_UTILIZATION  = 45
export PLACE_DENSITY     = 0.62
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# REPORTS
export SKIP_REPORT_METRICS = 1

# CLOCK TREE
# The clock stop (a kit and2_4) and the gates (kit dlclkp_4) drive their few flip-flops directly, and
# only the weight group's 80 flip-flops get a tree, of small buffers. The stock tree on every clock
# put 2.5 ns of latency ahead of the outputs at the slow corner (they must settle within 3 ns of
# clk_bit), took 0.7 mW at typical with its clkbuf_16, and buffered clk_samp, which runs in
# power-down.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -dont_use_dummy_load \
                  -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4} \
                  -root_buf sky130_fd_sc_hd__clkbuf_4 -clk_nets clk_weight

# SYNTHESIS
# The RTL writes its long adders as prefix trees. A ripple of the kit's full adders would take
# about 1 ns a bit at the slow corner.
export ADDER_MAP_FILE :=
# the group clock gates as the kit's gate cell, which synthesis can't merge with the clock stop
export VERILOG_DEFINES = -D BAMPIPE_KIT_GATES
