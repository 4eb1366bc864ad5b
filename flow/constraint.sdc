# Hacsa self-test controller, 50 MHz

set clk_period 20.0

# clock from the user's tree
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# The flow reads this file again once the tree is built.
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
    set_propagated_clock [all_clocks]
}

# The derate is part of the timing target, so the flow repairs against it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port groups
set sram_outputs [get_ports {sram_ce sram_we sram_addr[*] sram_d[*]}]
set sram_inputs [get_ports {sram_q[*]}]
set user_inputs [get_ports {rst_n bist_start user_ce user_we user_addr[*] user_d[*]}]
set user_outputs [get_ports {bist_busy bist_done bist_fail bist_fail_addr[*] bist_fail_data[*]}]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The macro samples CE, WE, A and D at the rising edge with 0.5 ns setup and hold.
# They leave falling-edge registers, which gives them half a period.
set_output_delay {*}$outside -max 0.5 $sram_outputs
set_output_delay {*}$outside -min -0.5 $sram_outputs

# Q is valid 4.5 ns after the rising edge at the slowest corner. The -min of 0.5 ns stays
# below the fastest access, and Q holds until the next read completes.
set_input_delay {*}$outside -max 4.5 $sram_inputs
set_input_delay {*}$outside -min 0.5 $sram_inputs

# The user side is logic of unknown depth on the same clock. We give it 30% of the period
# (6 ns) on inputs and outputs, with 1 ns of hold on the inputs and none on the outputs.
set_input_delay {*}$outside -max [expr {0.3 * $clk_period}] $user_inputs
set_input_delay {*}$outside -min 1.0 $user_inputs
set_output_delay {*}$outside -max [expr {0.3 * $clk_period}] $user_outputs
set_output_delay {*}$outside -min 0.0 $user_outputs
