* sram_boost: MIM wordline boost, started from the window edge with the row that it boosts
* SELB is a copy of a row select (the row NAND3 from WLEN), so the plate rises and the VB precharge
* lets go as the selected row's pass device opens, and the wordline rises straight into the
* boosted level. The plate falls at the window's close, and the precharge takes VB back two
* stages later, while the plate is still falling.
.subckt sram_boost SELB BOOST VB VDDP VSS

* window edge, a copy of the word driver's select stage
Xwindow_p window SELB VDDP VDDP sky130_fd_pr__pfet_01v8 W=6.5 L=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ as the driver's select pull-up, so the plate starts with the row
Xwindow_n window SELB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the driver's deselect
Xwindow_b_p window_b window VDDP VDDP sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ close only, not critical
Xwindow_b_n window_b window VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ close only, not critical
Xwindow_late_p window_late window_b VDDP VDDP sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start only, not critical
Xwindow_late_n window_late window_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the precharge off two stages into the close

* VB precharge, off while the window or its late copy is high
Xrelease_pa release_mid window VDDP VDDP sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NOR pull-up pair, the close edge
Xrelease_pb release_b window_late release_mid VDDP sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NOR pull-up pair, the close edge
Xrelease_na release_b window VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the release, one stage after the window edge
Xrelease_nb release_b window_late VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds through the close
Xgate_p precharge_gate release_b VB VB sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ precharge gate up before the plate moves, then follows VB
Xgate_n precharge_gate release_b VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ precharge back on at the close
Xprecharge VB precharge_gate VDDP VB sky130_fd_pr__pfet_01v8 W=28 L=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ holds VB as the plate falls, wider costs boost through its gate

* bottom plate, up with the window, down at its close
Xstart_p start_b window VDDP VDDP sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ close, the pull-down sets the plate's fall
Xstart_n start_b window VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the plate pfet's gate, whose 80 um load keeps it behind the precharge gate
Xplate_p BOOST start_b VDDP VDDP sky130_fd_pr__pfet_01v8 W=80 L=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ plate edge about 0.3 ns at ss_cold
Xplate_n BOOST start_b VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ plate within 20 mV of VSS by the next edge at ss_cold, slow enough that the precharge holds VB within 100 mV

* boost capacitor
XCboost VB BOOST sky130_fd_pr__cap_mim_m3_1 W=30 L=18 $ about 1.1 pF, also pays for the selected row, the replica wordline and the precharge gate
.ends sram_boost
