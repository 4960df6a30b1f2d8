# Timing of the routed sequencer at one Liberty corner

read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

set period [get_property [get_clocks clk] period]
set data_inputs {}
foreach port [all_inputs -no_clocks] {
    if {[get_full_name $port] ne "rstn"} { lappend data_inputs $port }
}
set latched_outputs [get_ports {a_q* d_q* en we rd}]
set latches {}
foreach cell [get_cells *] {
    if {[string match {sky130_fd_sc_hd__dl[rx]*} [get_property $cell ref_name]]} { lappend latches $cell }
}

# setup slack
# OpenSTA checks a latch against its opening edge. Data that comes later lends the lateness to the
# output path (time borrowing) and shows a slack of zero, and data that comes earlier shows how
# much sooner it came. A latch counts here with its slack against the closing edge instead, which
# is the slack plus what is left of its borrowing limit.
# Each report_checks drops the path ends found before it, so these are read out first.
set ends {}
foreach end [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1] {
    lappend ends [list [get_property $end slack] [$end is_latch_check] [get_full_name [$end pin]]]
}
set worst ""
foreach end $ends {
    lassign $end slack is_latch pin
    if {$is_latch} {
        sta::redirect_string_begin
        report_checks -path_delay max -to [get_pins $pin] -digits 6
        set text [sta::redirect_string_end]
        if {![regexp {max time borrow\s+(\S+)} $text -> limit]
            || ![regexp {actual time borrow\s+(\S+)} $text -> borrowed]} {
            error "no time borrowing information for $pin"
        }
        set slack [expr {$slack + $limit - $borrowed}]
    }
    if {$worst eq "" || $slack < $worst} { set worst $slack }
}
puts "worst slack max [format %.4f $worst]"
report_worst_slack -min -digits 4

# falling edge to output
# The latched outputs may only move once CLK has fallen and closed the window. One path for each.
puts "latched outputs [llength $latched_outputs]"
report_checks -path_delay min -from $latches -to $latched_outputs -group_path_count 1000 -endpoint_path_count 1 \
    -format full_clock_expanded -digits 4

# setup and hold at the pins
# Every data input is made to change exactly at the rising edge. Its setup slack against the
# closing latch or flop is then the setup time at the pin with the sign turned, and likewise
# for hold.
set_input_delay -max $period -clock clk $data_inputs
set_input_delay -min 0 -clock clk $data_inputs
foreach {kind name} {max setup min hold} {
    set path [lindex [find_timing_paths -from $data_inputs -path_delay $kind -group_path_count 1 -endpoint_path_count 1] 0]
    puts "pin $name [format %.4f [expr {-[get_property $path slack]}]] [get_full_name [get_property $path startpoint]]"
}

# input to output through the open latches
# With every latch gate held open, each path from a data input to a latched output is
# combinational, and its arrival counts from the rising edge at which the input changes.
set_input_delay 0 -clock clk $data_inputs
foreach cell $latches {
    foreach pin [get_pins -of_objects $cell] {
        switch -- [get_name $pin] {
            GATE { set_case_analysis 1 $pin }
            GATE_N { set_case_analysis 0 $pin }
        }
    }
}
set path [lindex [find_timing_paths -from $data_inputs -to $latched_outputs -path_delay max -group_path_count 1 -endpoint_path_count 1] 0]
puts "through latches [format %.4f [expr {[$path data_arrival_time] * 1e9}]] [get_full_name [get_property $path startpoint]] [get_full_name [get_property $path endpoint]]"
