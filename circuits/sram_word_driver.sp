* sram_word_driver: boosted wordline driver with a step-down selector
.subckt sram_word_driver SELN STEP WL VB VDDP CLAMP VSS

* row select
Xselect_n select SELN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ deselect edge
Xselect_p select SELN VDDP VDDP sky130_fd_pr__pfet_01v8 W=6.5 L=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ select edge into the pass gate and the assist, the critical one
Xidle_n idle select VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ select edge, not critical
Xidle_p idle select VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ deselect, after the pass gate pull-down has let go

* level shifter to VB for the pass gate pull-up
Xrelease_n release idle VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ deselect, overpowers release_p with VB boosted
Xlift VDDP select release VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast first part of the select edge
Xrelease_p release pass_gate VB VB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ finishes the release node to VB once the pass gate falls

* pass gate
Xpass_up pass_gate release VB VB sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pass gate to VB at deselect
Xpass_off pass_gate back_gate VB VB sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pass gate to VB at step, once the pull-back is on
Xpass_down_a pass_gate select pass_down_mid VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stacked pair opens the pass device against pass_up, whose source may already be boosted
Xpass_down_b pass_down_mid back_gate VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lets go as the pull-back turns on

* pull-back gate
Xback_restore VDDP idle back_gate VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts a stepped gate at deselect, the pair finishes it
Xback_idle back_idle_mid select VDDP VB sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ restores VDDP at deselect
Xback_idle_hv back_gate release back_idle_mid VB sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ off at VB while the selected gate rides the boost
Xback_follow back_gate pass_gate VB VB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tracks VB, weak against the stack
Xback_set_a back_gate select back_set_mid VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ stacked pair, beats back_follow
Xback_set_b back_set_mid STEP VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ at the foot, so the STEP edge stays off the pull-back gate

* pull-down gate, high only when deselected and the pass device is off
Xactive_p active pass_gate VB VB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the pass device
Xactive_n active pass_gate VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, falls only once the copy is off
Xdown_p1 down_mid select VDDP VDDP sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ series pair
Xdown_p2 down active down_mid VDDP sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ late input next to the output
Xdown_n1 down active VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xdown_n2 down select VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ releases the wordline at select

* selector and wordline
Xassist VDDP select WL VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first 0.4 V of the wordline from VDDP
Xpass WL pass_gate VB VB sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wordline to 90% in about 1 ns at ss_cold
Xback WL back_gate VDDP VB sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ steps the boosted wordline to VDDP
Xdown WL down VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wordline low within 0.5 ns of deselect
Xclamp WL CLAMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the wordline while VDDP collapses
.ends sram_word_driver
