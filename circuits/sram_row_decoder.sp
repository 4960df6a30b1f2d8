* sram_row_decoder: static NAND row decoder with 2-to-4 predecode
.subckt sram_row_decoder A0 A1 A2 A3 AN0 AN1 AN2 AN3 WLEN SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8 SELN9 SELN10 SELN11 SELN12 SELN13 SELN14 SELN15 VDDP VSS

* predecode A1:A0
Xlow0_na low0_b AN1 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pair
Xlow0_nb low0_b AN0 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pair
Xlow0_nc low0_b AN0 low0_mid VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, same pull as the pfet
Xlow0_nd low0_mid AN1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
Xlow0_ip predecode_low0 low0_b VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives four NAND3 inputs and the line
Xlow0_in predecode_low0 low0_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pfet
Xlow1_na low1_b AN1 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pair
Xlow1_nb low1_b A0 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pair
Xlow1_nc low1_b A0 low1_mid VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, same pull as the pfet
Xlow1_nd low1_mid AN1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
Xlow1_ip predecode_low1 low1_b VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives four NAND3 inputs and the line
Xlow1_in predecode_low1 low1_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pfet
Xlow2_na low2_b A1 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pair
Xlow2_nb low2_b AN0 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pair
Xlow2_nc low2_b AN0 low2_mid VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, same pull as the pfet
Xlow2_nd low2_mid A1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
Xlow2_ip predecode_low2 low2_b VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives four NAND3 inputs and the line
Xlow2_in predecode_low2 low2_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pfet
Xlow3_na low3_b A1 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pair
Xlow3_nb low3_b A0 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pair
Xlow3_nc low3_b A0 low3_mid VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, same pull as the pfet
Xlow3_nd low3_mid A1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
Xlow3_ip predecode_low3 low3_b VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives four NAND3 inputs and the line
Xlow3_in predecode_low3 low3_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pfet

* predecode A3:A2
Xhigh0_na high0_b AN3 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pair
Xhigh0_nb high0_b AN2 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pair
Xhigh0_nc high0_b AN2 high0_mid VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, same pull as the pfet
Xhigh0_nd high0_mid AN3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
Xhigh0_ip predecode_high0 high0_b VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives four NAND3 inputs and the line
Xhigh0_in predecode_high0 high0_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pfet
Xhigh1_na high1_b AN3 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pair
Xhigh1_nb high1_b A2 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pair
Xhigh1_nc high1_b A2 high1_mid VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, same pull as the pfet
Xhigh1_nd high1_mid AN3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
Xhigh1_ip predecode_high1 high1_b VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives four NAND3 inputs and the line
Xhigh1_in predecode_high1 high1_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pfet
Xhigh2_na high2_b A3 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pair
Xhigh2_nb high2_b AN2 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pair
Xhigh2_nc high2_b AN2 high2_mid VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, same pull as the pfet
Xhigh2_nd high2_mid A3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
Xhigh2_ip predecode_high2 high2_b VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives four NAND3 inputs and the line
Xhigh2_in predecode_high2 high2_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pfet
Xhigh3_na high3_b A3 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pair
Xhigh3_nb high3_b A2 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pair
Xhigh3_nc high3_b A2 high3_mid VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, same pull as the pfet
Xhigh3_nd high3_mid A3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
Xhigh3_ip predecode_high3 high3_b VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives four NAND3 inputs and the line
Xhigh3_in predecode_high3 high3_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pfet

* predecode and enable lines along the 16 rows
cw_predecode_low0 predecode_low0 VSS 8f
cw_predecode_low1 predecode_low1 VSS 8f
cw_predecode_low2 predecode_low2 VSS 8f
cw_predecode_low3 predecode_low3 VSS 8f
cw_predecode_high0 predecode_high0 VSS 8f
cw_predecode_high1 predecode_high1 VSS 8f
cw_predecode_high2 predecode_high2 VSS 8f
cw_predecode_high3 predecode_high3 VSS 8f
cw_wlen WLEN VSS 10f

* row 0
Xrow0_pa SELN0 predecode_low0 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel three, light on the predecode line
Xrow0_pb SELN0 predecode_high0 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel three, light on the predecode line
Xrow0_pc SELN0 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ deselects the row at WLEN falling
Xrow0_na SELN0 WLEN row0_m1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ latest input next to the output
Xrow0_nb row0_m1 predecode_high0 row0_m2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three
Xrow0_nc row0_m2 predecode_low0 VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three

* row 1
Xrow1_pa SELN1 predecode_low1 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel three, light on the predecode line
Xrow1_pb SELN1 predecode_high0 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel three, light on the predecode line
Xrow1_pc SELN1 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ deselects the row at WLEN falling
Xrow1_na SELN1 WLEN row1_m1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ latest input next to the output
Xrow1_nb row1_m1 predecode_high0 row1_m2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three
Xrow1_nc row1_m2 predecode_low1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three

* row 2
Xrow2_pa SELN2 predecode_low2 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel three, light on the predecode line
Xrow2_pb SELN2 predecode_high0 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel three, light on the predecode line
Xrow2_pc SELN2 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ deselects the row at WLEN falling
Xrow2_na SELN2 WLEN row2_m1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ latest input next to the output
Xrow2_nb row2_m1 predecode_high0 row2_m2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three
Xrow2_nc row2_m2 predecode_low2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three

* row 3
Xrow3_pa SELN3 predecode_low3 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel three, light on the predecode line
Xrow3_pb SELN3 predecode_high0 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel three, light on the predecode line
Xrow3_pc SELN3 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ deselects the row at WLEN falling
Xrow3_na SELN3 WLEN row3_m1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ latest input next to the output
Xrow3_nb row3_m1 predecode_high0 row3_m2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three
Xrow3_nc row3_m2 predecode_low3 VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three

* row 4
Xrow4_pa SELN4 predecode_low0 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel three, light on the predecode line
Xrow4_pb SELN4 predecode_high1 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel three, light on the predecode line
Xrow4_pc SELN4 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ deselects the row at WLEN falling
Xrow4_na SELN4 WLEN row4_m1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ latest input next to the output
Xrow4_nb row4_m1 predecode_high1 row4_m2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three
Xrow4_nc row4_m2 predecode_low0 VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three

* row 5
Xrow5_pa SELN5 predecode_low1 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel three, light on the predecode line
Xrow5_pb SELN5 predecode_high1 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel three, light on the predecode line
Xrow5_pc SELN5 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ deselects the row at WLEN falling
Xrow5_na SELN5 WLEN row5_m1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ latest input next to the output
Xrow5_nb row5_m1 predecode_high1 row5_m2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three
Xrow5_nc row5_m2 predecode_low1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three

* row 6
Xrow6_pa SELN6 predecode_low2 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel three, light on the predecode line
Xrow6_pb SELN6 predecode_high1 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel three, light on the predecode line
Xrow6_pc SELN6 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ deselects the row at WLEN falling
Xrow6_na SELN6 WLEN row6_m1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ latest input next to the output
Xrow6_nb row6_m1 predecode_high1 row6_m2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three
Xrow6_nc row6_m2 predecode_low2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three

* row 7
Xrow7_pa SELN7 predecode_low3 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel three, light on the predecode line
Xrow7_pb SELN7 predecode_high1 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel three, light on the predecode line
Xrow7_pc SELN7 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ deselects the row at WLEN falling
Xrow7_na SELN7 WLEN row7_m1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ latest input next to the output
Xrow7_nb row7_m1 predecode_high1 row7_m2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three
Xrow7_nc row7_m2 predecode_low3 VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three

* row 8
Xrow8_pa SELN8 predecode_low0 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel three, light on the predecode line
Xrow8_pb SELN8 predecode_high2 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel three, light on the predecode line
Xrow8_pc SELN8 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ deselects the row at WLEN falling
Xrow8_na SELN8 WLEN row8_m1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ latest input next to the output
Xrow8_nb row8_m1 predecode_high2 row8_m2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three
Xrow8_nc row8_m2 predecode_low0 VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three

* row 9
Xrow9_pa SELN9 predecode_low1 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel three, light on the predecode line
Xrow9_pb SELN9 predecode_high2 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel three, light on the predecode line
Xrow9_pc SELN9 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ deselects the row at WLEN falling
Xrow9_na SELN9 WLEN row9_m1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ latest input next to the output
Xrow9_nb row9_m1 predecode_high2 row9_m2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three
Xrow9_nc row9_m2 predecode_low1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three

* row 10
Xrow10_pa SELN10 predecode_low2 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel three, light on the predecode line
Xrow10_pb SELN10 predecode_high2 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel three, light on the predecode line
Xrow10_pc SELN10 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ deselects the row at WLEN falling
Xrow10_na SELN10 WLEN row10_m1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ latest input next to the output
Xrow10_nb row10_m1 predecode_high2 row10_m2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three
Xrow10_nc row10_m2 predecode_low2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three

* row 11
Xrow11_pa SELN11 predecode_low3 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel three, light on the predecode line
Xrow11_pb SELN11 predecode_high2 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel three, light on the predecode line
Xrow11_pc SELN11 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ deselects the row at WLEN falling
Xrow11_na SELN11 WLEN row11_m1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ latest input next to the output
Xrow11_nb row11_m1 predecode_high2 row11_m2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three
Xrow11_nc row11_m2 predecode_low3 VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three

* row 12
Xrow12_pa SELN12 predecode_low0 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel three, light on the predecode line
Xrow12_pb SELN12 predecode_high3 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel three, light on the predecode line
Xrow12_pc SELN12 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ deselects the row at WLEN falling
Xrow12_na SELN12 WLEN row12_m1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ latest input next to the output
Xrow12_nb row12_m1 predecode_high3 row12_m2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three
Xrow12_nc row12_m2 predecode_low0 VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three

* row 13
Xrow13_pa SELN13 predecode_low1 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel three, light on the predecode line
Xrow13_pb SELN13 predecode_high3 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel three, light on the predecode line
Xrow13_pc SELN13 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ deselects the row at WLEN falling
Xrow13_na SELN13 WLEN row13_m1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ latest input next to the output
Xrow13_nb row13_m1 predecode_high3 row13_m2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three
Xrow13_nc row13_m2 predecode_low1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three

* row 14
Xrow14_pa SELN14 predecode_low2 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel three, light on the predecode line
Xrow14_pb SELN14 predecode_high3 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel three, light on the predecode line
Xrow14_pc SELN14 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ deselects the row at WLEN falling
Xrow14_na SELN14 WLEN row14_m1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ latest input next to the output
Xrow14_nb row14_m1 predecode_high3 row14_m2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three
Xrow14_nc row14_m2 predecode_low2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three

* row 15
Xrow15_pa SELN15 predecode_low3 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel three, light on the predecode line
Xrow15_pb SELN15 predecode_high3 VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel three, light on the predecode line
Xrow15_pc SELN15 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ deselects the row at WLEN falling
Xrow15_na SELN15 WLEN row15_m1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ latest input next to the output
Xrow15_nb row15_m1 predecode_high3 row15_m2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three
Xrow15_nc row15_m2 predecode_low3 VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three
.ends sram_row_decoder
