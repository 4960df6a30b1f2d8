* sram_word_driver: boosted wordline driver with a step-down selector
.subckt sram_word_driver SELN STEP WL VB VDDP CLAMP VSS

* row select and step
Xselect_n select SELN VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ deselect edge, ahead of the release node
Xselect_p select SELN VDDP VDDP sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ select edge into the pass gate, the critical one
Xidle_n idle select VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ select edge, not critical
Xidle_p idle select VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ deselect, after the pass gate pull-down has let go
Xrow_n row SELN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ deselect edge
Xrow_p row SELN VDDP VDDP sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pull-back, pull-down and assist gates
Xstep_n step_b STEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ releases the pass gate at step
Xstep_p step_b STEP VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ end of step, not critical

* level shifter to VB for the pass gate pull-up
* At deselect the release node waits for idle, so pass_up never fights the pass gate pull-down.
* The nfet lift raises the release node from VDDP at select, while VB still equals VDDP,
* and arm_p finishes the swing to VB. Once the node is above VDDP the lift is off by itself.
Xrelease_a release idle VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ deselect, overpowers arm_p with VB boosted
Xrelease_b release STEP VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ step, overpowers arm_p with VB boosted
Xlift_a VDDP select lift_mid VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast first part of the select edge
Xlift_b lift_mid step_b release VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lets go at step
Xarm_a armed step_b arm_mid VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stacked pair overpowers release_p
Xarm_b arm_mid select VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ select at the foot keeps its edge off the armed node
Xarm_p release armed VB VB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ finishes the release node to VB
Xrelease_p armed release VB VB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lets arm_p go soon after step

* pass gate
Xpass_up pass_gate release VB VB sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lifts the pass gate to VB within 0.1 ns at step
Xpass_down_a pass_gate select pass_down_mid VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stacked pair opens the pass device, beats the fading pass_up
Xpass_down_b pass_down_mid step_b VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stacked pair

* pull-back gate
* Deselected rows hold it at VDDP through a pair gated by row and release, which keeps the
* pull-back off with the wordline low and keeps these nodes off VB.
* A selected row ties it to its own wordline through back_follow,
* so it rides the boost, and the pull-back then conducts only while the wordline is still
* below VDDP. At step the pass gate and the pull-back gate move together, and the short
* overlap costs VB a few tens of mV.
Xback_idle back_idle_mid row VDDP VB sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ restores VDDP at deselect
Xback_idle_hv back_gate release back_idle_mid VB sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ off at VB while the selected gate rides the boost
Xback_follow back_gate pass_gate WL VB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tracks the boost edge, weak against the stack
Xback_set_a back_gate STEP back_set_mid VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ stacked pair, beats back_follow
Xback_set_b back_set_mid row VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ stacked pair

* selector activity sense
* Skewed high, so this node falls only once the pass gate is close to VB and the pull-back
* gate close to VDDP, and the pull-down never fights either device.
Xactive_pass_p active pass_gate VB VB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong pfet raises the trip point
Xactive_back_p active back_gate VDDP VB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong pfet raises the trip point
Xactive_pass_n active pass_gate active_mid VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light on the pass gate
Xactive_back_n active_mid back_gate VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* pull-down gate, high only when deselected and idle
Xdown_p1 down_mid row VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair
Xdown_p2 down active down_mid VDDP sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ late input next to the output
Xdown_n1 down active VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xdown_n2 down row VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ releases the wordline at select

* selector and wordline
* The assist nfet lifts the wordline from VDDP to about a threshold below it, so VB supplies
* only the rest, and it cuts itself off before the boost.
Xassist VDDP row WL VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first 0.4 V of the wordline from VDDP
Xpass WL pass_gate VB VB sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wordline to 90% in 0.5 ns at ss_cold, where the pfet gives 20 uA/um
Xback WL back_gate VDDP VB sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ steps the boosted wordline to VDDP within 0.3 ns
Xdown WL down VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ wordline low within 0.5 ns of deselect
Xclamp WL CLAMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the wordline while VDDP collapses

* selector n-well share of the VB strip
Xwell VSS VB sky130_fd_pr__model__parasitic__diode_pd2nw area=30 perim=6 $ 10 um of strip at a 3 um row pitch
.ends sram_word_driver
