* sram_dout: output latch and Q driver on VDD
.subckt sram_dout SO SON ISO Q VDD VSS
* Q is the output of the set-side gate, Q = not((SON or ISO) and QB), so a read of 1 reaches
* Q in one stage. The pfets that can sit off across VDD in sleep have L = 0.18, which cuts
* their leakage about 200 times at ff_hot.

* Q side
Xq_hold_p Q qb VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds Q high between reads and in sleep
Xq_set_p Q SON q_set_mid VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one stage from SON to Q for a read of 1
Xq_iso_p q_set_mid ISO VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.18 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ blocks the set path in sleep, long for leakage
Xq_reset_n Q qb q_reset_mid VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ late input next to the output
Xq_son_n q_reset_mid SON VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stacked pair, Q falls one stage after QB rises
Xq_iso_n q_reset_mid ISO VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds Q low in sleep

* QB side
Xqb_hold_p qb Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds QB high
Xqb_reset_p qb SO qb_reset_mid VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ raises QB for a read of 0
Xqb_iso_p qb_reset_mid ISO VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ blocks the reset path in sleep, long for leakage
Xqb_set_n qb Q qb_set_mid VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follows Q after a read of 1
Xqb_so_n qb_set_mid SO VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair
Xqb_iso_n qb_set_mid ISO VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds QB low in sleep
.ends sram_dout
