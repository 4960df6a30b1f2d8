* sram_boost: MIM wordline boost timed by the replica wordline
.subckt sram_boost WLR BOOST VB VDDP VSS

* replica wordline detector
Xdetect_p detect WLR VDDP VDDP sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong pfet raises the trip point
Xdetect_n detect WLR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak long nfet, trips near two thirds of VDDP
Xwlr_high_p wlr_high detect VDDP VDDP sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the lift and the start gate
Xwlr_high_n wlr_high detect VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ end of access

* VB precharge
* The detector releases the precharge at once, but it comes back only once the plate is down
* again, so VB is never tied to VDDP while boosted. The nfet lift turns the precharge off with
* charge from VDDP, and the weak hold_p1 tops the gate up to VB mostly while the plate rises,
* so releasing the large gate costs VB little just before the edge.
Xhold_p1 precharge_gate detect VB VB sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tops the gate up to VB, mostly while the plate rises
Xhold_p2 precharge_gate plate_low VB VB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeps it released while the plate is up
Xhold_lift VDDP wlr_high precharge_gate VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ turns the precharge off from VDDP within 0.15 ns
Xhold_n1 precharge_gate detect hold_mid VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair
Xhold_n2 hold_mid plate_low VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair
Xprecharge VB precharge_gate VDDP VB sky130_fd_pr__pfet_01v8 W=32 L=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ refills VB while two wordlines charge

* bottom plate
* The start gate needs the precharge gate lifted, so the plate never lifts VB while the
* precharge still holds it.
Xstart_pa start_b wlr_high VDDP VDDP sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ drops the plate at the end of the access
Xstart_pb start_b precharge_gate VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the lifted gate is enough to start
Xstart_na start_b wlr_high start_mid VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ stacked pair drives the plate driver
Xstart_nb start_mid precharge_gate VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ at the foot, so the lifted gate is enough
Xplate_p BOOST start_b VDDP VDDP sky130_fd_pr__pfet_01v8 W=60 L=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ plate edge about 0.3 ns at ss_cold
Xplate_n BOOST start_b VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ drops the plate within 0.2 ns

* boost capacitor
XCboost VB BOOST sky130_fd_pr__cap_mim_m3_1 W=14.68 L=14.68 $ 440 fF, sized on the VB inventory
cplate BOOST VSS 53f

* plate-low sense
Xplate_low_p plate_low BOOST VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ re-engages the precharge
Xplate_low_n plate_low BOOST VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ trips with the plate well down

* VB rail and n-well
cw_vb VB VSS 15f
Xwell VSS VB sky130_fd_pr__model__parasitic__diode_pd2nw area=50 perim=36 $ precharge and hold devices
.ends sram_boost
