# SAR trim controller at 100 kHz

current_design sar_ctrl

set clk_period 10000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ports
# The comparator latch evaluates on the rising edge and cmp settles within 1 us, so cmp counts
# from that edge. run from the start-up block, por_n, vdd_ok and vdd_high from the supply
# monitor, and recal from the chip's logic have no clock of their own. We give them the same
# window, so the asynchronous clears that they release keep their recovery and removal checks
# at the falling edge, and vdd_high and recal enter their synchronisers on a timed path.
set input_ports {cmp run por_n vdd_ok vdd_high recal}
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports $input_ports]
set_input_delay -clock clk -max 1000.0 [get_ports $input_ports]
set_input_delay -clock clk -min 0.0 [get_ports $input_ports]

# The trim string and rext need almost all of the half period after the falling edge, so
# the outputs must settle within 100 ns of it.
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max [expr {$clk_period / 2 - 100.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
