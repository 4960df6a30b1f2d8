# Timing of the routed sequencer at one Liberty corner

read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# clock to output
# One path for each output, since the worst slack need not be the longest delay: WLEN and PREN
# start at the falling edge.
puts "outputs [llength [all_outputs]]"
report_checks -path_delay max -to [all_outputs] -group_path_count 1000 -endpoint_path_count 1 \
    -format full_clock_expanded -digits 4

# inputs
# The worst setup and hold slack of the data inputs; RSTN is asynchronous and has its own checks.
set data {}
foreach port [all_inputs -no_clocks] {
    if {[get_full_name $port] ne "rstn"} { lappend data $port }
}
foreach kind {max min} {
    set path [lindex [find_timing_paths -from $data -path_delay $kind -group_path_count 1 -endpoint_path_count 1] 0]
    puts "input slack $kind [format %.4f [get_property $path slack]] [get_full_name [get_property $path startpoint]]"
}
