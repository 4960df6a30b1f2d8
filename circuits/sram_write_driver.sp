* sram_write_driver: nfet bitline pull-downs gated by WE and WLEN
.subckt sram_write_driver BL BLB D WE WLEN VDDP VSS
* enable
Xenable_pa enable_b WE VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND2 of WE and WLEN
Xenable_pb enable_b WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND2 of WE and WLEN
Xenable_na enable_b WE enable_mid VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair
Xenable_nb enable_mid WLEN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ late input next to the rail
Xenable_p enable enable_b VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the 3 um pull-down gate
Xenable_n enable enable_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ half the pfet

* data
Xdata_p data_b D VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ D arrives at VDD, at or above VDDP, so the pfet turns off
Xdata_n data_b D VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* pull-downs
Xpull_bl BL data_b pull VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ D=0 takes BL to ground ahead of the wordline
Xpull_blb BLB D pull VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ D=1 takes BLB to ground
Xpull_enable pull enable VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ shared foot, only one side is on at a time
.ends sram_write_driver
