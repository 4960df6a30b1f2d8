# sram_sequencer inside sram16x16, 50 MHz

set period 20.0
create_clock -name clk -period $period [get_ports clk]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
    set_propagated_clock [all_clocks]
}

# inputs
# Every input, RSTN included, changes at the falling edge of CLK in the testbenches, half a
# period ahead of the rising edge that takes it.
set inputs [all_inputs -no_clocks]
set_input_delay 0 -clock clk -clock_fall $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# outputs
# Every output feeds an analog buffer of sram_control, which has no clock of its own, so an
# output only has to settle before the next rising edge. The widest buffer input (WLEN) and its
# route are under 10 fF.
set_output_delay 0 -clock clk [all_outputs]
set_load 0.010 [all_outputs]

# on-chip variation
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
