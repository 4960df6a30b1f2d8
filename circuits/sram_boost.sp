* sram_boost: MIM wordline boost timed by the replica wordline
.subckt sram_boost WLR STEP BOOST VB VDDP VSS

* replica wordline detector
Xdetect_p detect WLR VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ trip set by the nfet threshold
Xdetect_n detect WLR VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the lift inverter alone
Xwlr_high_p wlr_high detect VDDP VDDP sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lift stack
Xwlr_high_n wlr_high detect VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ end of access
Xwlr_low_p wlr_low wlr_high VDDP VDDP sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ window close, not critical
Xwlr_low_n wlr_low wlr_high VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ start of access
Xwlr_late_p wlr_late wlr_low VDDP VDDP sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start of access
Xwlr_late_n wlr_late wlr_low VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ window close

* VB precharge
Xprecharge VB precharge_gate VDDP VB sky130_fd_pr__pfet_01v8 W=32 L=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ refills VB while two wordlines charge
Xreengage precharge_gate VDDP reengage_mid VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ shields the gate from the STEP edge
Xreengage_step reengage_mid STEP VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ on again within 0.1 ns of STEP
Xreengage_close reengage_mid wlr_low VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ window close
Xlift precharge_gate lift_gate VDDP VB sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gate most of the way up from VDDP
Xtrack precharge_gate precharge_on VB VB sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ finishes the gate and tracks VB while the plate rises
Xprecharge_on_p precharge_on precharge_gate VB VB sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the precharge device
Xprecharge_on_n precharge_on precharge_gate VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ flips once the copy is nearly off, equal to the pfet to keep that trip point
Xprecharge_off_p precharge_off precharge_on VDDP VDDP sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ starts the plate while the lift is still letting go
Xprecharge_off_n precharge_off precharge_on VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ end of access

* lift gate, VB level so the lift never conducts back from a boosted gate
Xlift_idle lift_gate wlr_high VB VB sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ between accesses
Xlift_off lift_gate precharge_on VB VB sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lift off once the precharge is off, before the plate moves
Xlift_hold lift_gate start_b VB VB sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lift off while the plate is up
Xlift_on_a lift_gate wlr_high lift_m1 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ stack of three
Xlift_on_b lift_m1 precharge_on lift_m2 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ stack of three
Xlift_on_c lift_m2 start_b VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ stack of three

* bottom plate
Xstart_p start_b wlr_late VDDP VDDP sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ closes the plate pfet at window close, once the gate is low
Xstart_na start_b precharge_off start_mid VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ stacked pair, the precharge is off
Xstart_nb start_mid precharge_gate VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ stacked pair, the gate is up
Xkeep_p start_b BOOST VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
Xkeep_n start_b BOOST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
Xplate_p BOOST start_b VDDP VDDP sky130_fd_pr__pfet_01v8 W=80 L=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ plate edge about 0.3 ns at ss_cold
Xplate_n BOOST start_b VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ plate down before the next access at ss_cold, wider sags VB further

* boost capacitor
XCboost VB BOOST sky130_fd_pr__cap_mim_m3_1 W=30 L=14 $ about 860 fF for 475 fF of extracted VB wiring (180 fF of it the n-well strip), larger sags VB into the next access at ss_cold
.ends sram_boost
