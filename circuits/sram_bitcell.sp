* sram_bitcell: 6T cell on the always-on rail
.subckt sram_bitcell BL BLB WL VDD VSS
* storage
Xpd_q q qb VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ cell ratio 5.3, about 2.7 against the boosted access device
Xpd_qb qb q VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches Xpd_q
Xpu_q q qb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weakest legal pull-up, keeps write margin
Xpu_qb qb q VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches Xpu_q
* access
Xpg_q BL WL q VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel tames the boosted gate drive
Xpg_qb BLB WL qb VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches Xpg_q
.ends sram_bitcell
