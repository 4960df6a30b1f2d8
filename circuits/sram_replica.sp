* sram_replica: replica column that times SAE and STEP
.subckt sram_replica PREN WLEN RD BOOST WLR SELR SELB SAE STEP VDDP VSS

* replica row select, every access
Xwindow_n SELR WLEN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stands in for the row NAND3
Xwindow_p SELR WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as strong as the row NAND3

* boost select, a second copy of the row NAND3 that starts the plate and releases VB
Xboost_window_n SELB WLEN VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three times the row NAND3's stack, so the plate reaches half swing ahead of the row
Xboost_window_p SELB WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as strong as the row NAND3

* replica wordline load, the gates of a real row
Xgate_low0 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access gate of a cell holding 0
Xgate_low1 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access gate of a cell holding 0
Xgate_low2 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access gate of a cell holding 0
Xgate_low3 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access gate of a cell holding 0
Xgate_low4 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access gate of a cell holding 0
Xgate_low5 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access gate of a cell holding 0
Xgate_low6 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access gate of a cell holding 0
Xgate_low7 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access gate of a cell holding 0
Xgate_low8 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access gate of a cell holding 0
Xgate_low9 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access gate of a cell holding 0
Xgate_low10 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access gate of a cell holding 0
Xgate_low11 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access gate of a cell holding 0
Xgate_low12 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access gate of a cell holding 0
Xgate_low13 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access gate of a cell holding 0
Xgate_high0 VDDP WLR VDDP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access gate of a cell holding 1
Xgate_high1 VDDP WLR VDDP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access gate of a cell holding 1
Xgate_high2 VDDP WLR VDDP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access gate of a cell holding 1
Xgate_high3 VDDP WLR VDDP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access gate of a cell holding 1
Xgate_high4 VDDP WLR VDDP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access gate of a cell holding 1
Xgate_high5 VDDP WLR VDDP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access gate of a cell holding 1
Xgate_high6 VDDP WLR VDDP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access gate of a cell holding 1
Xgate_high7 VDDP WLR VDDP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access gate of a cell holding 1
Xgate_high8 VDDP WLR VDDP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access gate of a cell holding 1
Xgate_high9 VDDP WLR VDDP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access gate of a cell holding 1
Xgate_high10 VDDP WLR VDDP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access gate of a cell holding 1
Xgate_high11 VDDP WLR VDDP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access gate of a cell holding 1
Xgate_high12 VDDP WLR VDDP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access gate of a cell holding 1
Xgate_high13 VDDP WLR VDDP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access gate of a cell holding 1
Xgate_high14 VDDP WLR VDDP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access gate of a cell holding 1
Xgate_high15 VDDP WLR VDDP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access gate of a cell holding 1
* No wire estimate on WLR: the drawn core's strap from the replica driver to the detector
* already carries more than a row's wire.

* replica cells, storage node held low
* Six cells pull the replica bitline, so it trips while a real bitline has moved a sixth as far.
Xcell0_access replica_bl WLR cell0_q VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access device
Xcell0_down cell0_q VDDP VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ bitcell pull-down, gate tied on
Xcell1_access replica_bl WLR cell1_q VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access device
Xcell1_down cell1_q VDDP VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ bitcell pull-down, gate tied on
Xcell2_access replica_bl WLR cell2_q VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access device
Xcell2_down cell2_q VDDP VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ bitcell pull-down, gate tied on
Xcell3_access replica_bl WLR cell3_q VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access device
Xcell3_down cell3_q VDDP VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ bitcell pull-down, gate tied on

Xcell4_access replica_bl WLR cell4_q VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access device
Xcell4_down cell4_q VDDP VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ bitcell pull-down, gate tied on
Xcell5_access replica_bl WLR cell5_q VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access device
Xcell5_down cell5_q VDDP VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ bitcell pull-down, gate tied on

* replica bitline load, cells with their access devices off
Xload0 replica_bl VSS VDDP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access device
Xload1 replica_bl VSS VDDP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access device
Xload2 replica_bl VSS VDDP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access device
Xload3 replica_bl VSS VDDP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access device
Xload4 replica_bl VSS VDDP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access device
Xload5 replica_bl VSS VDDP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access device
Xload6 replica_bl VSS VDDP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access device
Xload7 replica_bl VSS VDDP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access device
Xload8 replica_bl VSS VDDP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access device
Xload9 replica_bl VSS VDDP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access device
Xload10 replica_bl VSS VDDP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access device
Xload11 replica_bl VSS VDDP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access device
Xload12 replica_bl VSS VDDP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access device
Xload13 replica_bl VSS VDDP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access device
cw_replica_bl replica_bl VSS 19.2f
Xrestore replica_bl PREN VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the replica bitline with the array

* trip
Xtrip_p trip replica_bl VDDP VDDP sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ skewed high, trips on a smaller swing
Xtrip_n trip replica_bl VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak nfet

* read qualifier
Xread_pa read_b RD VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off the critical path
Xread_pb read_b WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off the critical path
Xread_na read_b WLEN read_mid VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off the critical path
Xread_nb read_mid RD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off the critical path
Xread_ip read read_b VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
Xread_in read read_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* sense enable after trip, read and plate
Xsae_b_pa sae_b trip VDDP VDDP sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ end of the window
Xsae_b_pb sae_b read VDDP VDDP sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drops SAE as WLEN falls
Xsae_b_pc sae_b BOOST VDDP VDDP sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drops SAE with the plate
Xsae_b_na sae_b trip sae_b_m1 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ trip next to the output, it comes last
Xsae_b_nb sae_b_m1 BOOST sae_b_m2 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ stack of three
Xsae_b_nc sae_b_m2 read VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ stack of three
Xsae_p SAE sae_b VDDP VDDP sky130_fd_pr__pfet_01v8 W=96 L=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 16 sense amplifiers, about 0.6 pF, in 0.2 ns
Xsae_n SAE sae_b VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ SAE off at the end of the window
cw_sae SAE VSS 15f

* write qualifier
Xwrite_rd_p rd_b RD VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off the critical path
Xwrite_rd_n rd_b RD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off the critical path
Xwrite_pa write_b rd_b VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off the critical path
Xwrite_pb write_b WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off the critical path
Xwrite_na write_b WLEN write_mid VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off the critical path
Xwrite_nb write_mid rd_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off the critical path
Xwrite_ip write write_b VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
Xwrite_in write write_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* write done
* A boosted write flips its cells well before the replica, which reads every access, trips.
Xwritten_b_pa written_b trip VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light on the trip node
Xwritten_b_pb written_b write VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light on the trip node
Xwritten_b_pc written_b BOOST VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light on the trip node
Xwritten_b_na written_b trip written_m1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three
Xwritten_b_nb written_m1 BOOST written_m2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three
Xwritten_b_nc written_m2 write VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three
Xwritten_p written written_b VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ into the step NOR
Xwritten_n written written_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ into the step NOR

* step once the sense amplifiers have resolved or the write is done
Xresolve1_pa resolve1_mid SAE VDDP VDDP sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series pair, end of the window only
Xresolve1_pb resolve1 written resolve1_mid VDDP sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series pair, end of the window only
Xresolve1_na resolve1 SAE VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small first stage sets the read's delay
Xresolve1_nb resolve1 written VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as for a read
Xresolve2_p resolve2 resolve1 VDDP VDDP sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout about four
Xresolve2_n resolve2 resolve1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout about four
Xresolve3_p resolve3 resolve2 VDDP VDDP sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ end of step
Xresolve3_n resolve3 resolve2 VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ drives the step driver
Xstep_p STEP resolve3 VDDP VDDP sky130_fd_pr__pfet_01v8 W=96 L=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ STEP edge near 0.1 ns into 17 word drivers
Xstep_n STEP resolve3 VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ end of step
cw_step STEP VSS 15f
.ends sram_replica
