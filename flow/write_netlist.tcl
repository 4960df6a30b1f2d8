# Routed sequencer as Verilog with its supplies, every cell kept (fill and taps included)

read_db $::env(RESULTS)/6_final.odb
write_verilog -include_pwr_gnd $::env(NETLIST)
