# trim_sar constraints

current_design trim_sar

# Clock at the bench's 16 MHz
set period 62.5
create_clock -name clk -period $period [get_ports clk]
set_clock_transition 1.0 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate every cell and net by 5 %
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drive inputs with 1 ns edges
set_input_transition 1.0 [get_ports {rst_n test cmp}]

# Launch tester inputs at the falling edge
set tester_inputs [get_ports {rst_n test}]
set_input_delay -clock clk -clock_fall -max 1.0 $tester_inputs
set_input_delay -clock clk -clock_fall -min 0.0 $tester_inputs

# Allow the comparator its decision time
# cmp settles at most 20 ns after the edge that raises cmp_clk, which is the
# 6.25 ns budget of cmp_clk below plus a decision of 14 ns at slow.
set_input_delay -clock clk -max 20.25 [get_ports cmp]
set_input_delay -clock clk -min 0.0 [get_ports cmp]

# Settle replica and comparator controls within a tenth of the period
set analog_outputs [get_ports {code[*] int_rst preset cmp_clk}]
set_output_delay -clock clk -max [expr {0.9 * $period}] $analog_outputs
set_output_delay -clock clk -min 0.0 $analog_outputs

# Strobe sdo and done in the middle of the period
set tester_outputs [get_ports {sdo done}]
set_output_delay -clock clk -clock_fall -max 1.0 $tester_outputs
set_output_delay -clock clk -clock_fall -min 0.0 $tester_outputs

# Load outputs with the kit buffers of trim_logic
set_load 0.0024 [get_ports {code[*] int_rst preset}]
set_load 0.0018 [get_ports {cmp_clk sdo done}]
