# sram_sequencer inside sram16x16, 50 MHz

set period 20.0
create_clock -name clk -period $period [get_ports clk]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
    set_propagated_clock [all_clocks]
}

# data inputs
# The values for the next access settle 3 ns after the falling edge, while the latches are open,
# so the late arrival is timed through to the outputs by time borrowing. The pins may change
# again 4 ns after the rising edge. The clock tree puts the latch gates about 4 ns behind the
# CLK pin at ss_n40C_1v28, and an earlier change would need delay cells on every input.
set data_inputs {}
foreach port [all_inputs -no_clocks] {
    if {[get_name $port] ne "rstn"} { lappend data_inputs $port }
}
set_input_delay -max [expr {$period / 2 + 3.0}] -clock clk $data_inputs
set_input_delay -min 4.0 -clock clk $data_inputs

# reset
# RSTN changes at the falling edge in the testbenches, away from the edge that the flops take.
set_input_delay 0 -clock clk -clock_fall [get_ports rstn]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# outputs
# Every output feeds an analog buffer of sram_control and must settle before the next rising
# edge. The latched outputs must also hold through the high half, because sram_control gates its
# CLK receiver with EN, so their minimum delay is set to the falling edge.
set latched_outputs [get_ports {a_q* d_q* en we rd}]
set_output_delay -max 0 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [get_ports {clamp iso hdrn ready}]
set_output_delay -min [expr {-$period / 2}] -clock clk $latched_outputs
set_load 0.010 [all_outputs]

# on-chip variation
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
