current_design bampipe_ctrl

# CLOCKS
# clk_samp is high for 25 ns, from the clk_bit falling edge in c15 to the one in c3.
set period 6.25
create_clock -name clk_bit -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk_bit]
create_clock -name clk_samp -period [expr {16 * $period}] \
  -waveform [list [expr {15.5 * $period}] [expr {19.5 * $period}]] [get_ports clk_samp]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# The kit buffers of the hookup drive the inputs and take the outputs.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports {clk_bit clk_samp}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n pd q1* q2*}]
set_load 0.005 [all_outputs]

# The driver latches hold each decision from about 3 ns after the rising edge that evaluates it.
set_input_delay -max 3.0 -clock clk_bit [get_ports {q1* q2*}]
set_input_delay -min 0.5 -clock clk_bit [get_ports {q1* q2*}]

# Every output reaches the analog within 3 ns of the clk_bit edge that launches it. clk_en moves
# with clk_samp's falling edge, which is a clk_bit falling edge.
set registered [lsearch -all -inline -not [all_outputs] [get_ports clk_en]]
set_output_delay -max [expr {$period - 3.0}] -clock clk_bit $registered
set_output_delay -min 0 -clock clk_bit $registered
set_output_delay -max [expr {$period - 3.0}] -clock clk_bit -clock_fall [get_ports clk_en]
set_output_delay -min 0 -clock clk_bit -clock_fall [get_ports clk_en]

# EXCEPTIONS
# rst_n is released while the gated clock is stopped and the stop flop's next state equals its reset,
# and pd enters through the two-flop synchroniser on clk_samp, so neither has a timed path.
set_false_path -from [get_ports {rst_n pd}]

# The combination is one multicycle path. code2 is loaded at c3, code1 at c10 and the weight at wake-up,
# each by its own gated clock, and dout only at c6 (bampipe_ctrl.sv, COMBINATION), so the path has three
# cycles. Hold is checked at the launching edge.
set combination_sources [get_cells {code1* code2* reciprocal* offset*}]
set_multicycle_path 3 -setup -from $combination_sources -to [get_cells dout*]
set_multicycle_path 2 -hold -from $combination_sources -to [get_cells dout*]

# The clock stop samples parked, decoded from kind, at clk_samp's falling edge in c3. kind moves only
# at the c12 edge, nine cycles earlier, so two clk_bit cycles are given in place of the half cycle
# to the nearest clk_bit edge.
set_multicycle_path 2 -setup -start -from [get_cells kind*] -to [get_cells clk_en*]
set_multicycle_path 1 -hold -start -from [get_cells kind*] -to [get_cells clk_en*]

# CLOCK TREE
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
