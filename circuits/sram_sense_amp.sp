* sram_sense_amp: latch sense amplifier with pfet isolation
.subckt sram_sense_amp BL BLB SAE SO SON VDDP VSS
* isolation
Xiso_bl sense SAE BL VDDP sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wide, so the sense nodes keep up with a fast-falling bitline
Xiso_blb senseb SAE BLB VDDP sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches Xiso_bl

* latch
Xlatch_n sense senseb tail VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair sets the offset, about 11 mV sigma
Xlatch_nb senseb sense tail VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches Xlatch_n
Xlatch_p sense senseb VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores the winning side
Xlatch_pb senseb sense VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches Xlatch_p
Xtail tail SAE VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pulls the tail down within 0.1 ns

* outputs
* SO and SON are gated by SAE, so they stay high while the sense nodes follow the bitlines
* through a write and the output latch only ever sees a sense result.
Xout_p sense_n sense VDDP VDDP sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide, it starts only once the loser is below VDDP - |Vtp|
Xout_n sense_n sense VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the trip point low
Xout_pb senseb_n senseb VDDP VDDP sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches Xout_p
Xout_nb senseb_n senseb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches Xout_n
Xso_pe SO SAE VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges SO while SAE is low
Xso_pd SO sense_n VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds SO high for a read of 1
Xso_ne SO SAE so_mid VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stacked pair drives the output latch gates
Xso_nd so_mid sense_n VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches Xso_ne
Xson_pe SON SAE VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges SON while SAE is low
Xson_pd SON senseb_n VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds SON high for a read of 0
Xson_ne SON SAE son_mid VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stacked pair drives the 10 um Q pull-up gate
Xson_nd son_mid senseb_n VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches Xson_ne
.ends sram_sense_amp
