Boost benefit: row 5 read on four full columns at the macro's timing, SAE from the replica
.include circuits/sram_bitcell.sp
.include circuits/sram_precharge.sp
.include circuits/sram_sense_amp.sp
.include circuits/sram_write_driver.sp
.include circuits/sram_dout.sp
.include circuits/sram_row_decoder.sp
.include circuits/sram_word_driver.sp
.include circuits/sram_boost.sp
.include circuits/sram_wordline.sp
.include circuits/sram_replica.sp

* control buffer on VDD
.subckt source_buffer in out vdd vss
Xfirst_p mid in vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xfirst_n mid in vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xlast_p out mid vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xlast_n out mid vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends source_buffer

* supplies
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}

* timing
* One read of row 5 from rest, the window the high half of the clock. The address and RD move one
* setup time (tlogic + 2.5 ns) before the edge, and the delays after the edge are those of the
* column read bench (the datasheet's at ss_cold).
.param half=10n edge=0.1n
.param clk_to_wlen=1.32n clk_to_wlen_fall=1.39n pren_lead=0.1n
.param setup={tlogic*1e-9 + 2.5n}
.param t_read={setup + 0.5n} t_inputs={t_read - setup}
.param t_open={t_read + clk_to_wlen} t_end={t_read + half + clk_to_wlen_fall}

* sources, 1 kohm each, into the buffers
va0 a0_source 0 pwl(0 0 {t_inputs} 0 {t_inputs+edge} {vdd})
ra0 a0_source a0_in 1k
xbuffer_a0 a0_in A0 vdd 0 source_buffer
van0 an0_source 0 pwl(0 {vdd} {t_inputs} {vdd} {t_inputs+edge} 0)
ran0 an0_source an0_in 1k
xbuffer_an0 an0_in AN0 vdd 0 source_buffer
va1 a1_source 0 pwl(0 {vdd} {t_inputs} {vdd} {t_inputs+edge} 0)
ra1 a1_source a1_in 1k
xbuffer_a1 a1_in A1 vdd 0 source_buffer
van1 an1_source 0 pwl(0 0 {t_inputs} 0 {t_inputs+edge} {vdd})
ran1 an1_source an1_in 1k
xbuffer_an1 an1_in AN1 vdd 0 source_buffer
va2 a2_source 0 pwl(0 0 {t_inputs} 0 {t_inputs+edge} {vdd})
ra2 a2_source a2_in 1k
xbuffer_a2 a2_in A2 vdd 0 source_buffer
van2 an2_source 0 pwl(0 {vdd} {t_inputs} {vdd} {t_inputs+edge} 0)
ran2 an2_source an2_in 1k
xbuffer_an2 an2_in AN2 vdd 0 source_buffer
va3 a3_source 0 pwl(0 {vdd} {t_inputs} {vdd} {t_inputs+edge} 0)
ra3 a3_source a3_in 1k
xbuffer_a3 a3_in A3 vdd 0 source_buffer
van3 an3_source 0 pwl(0 0 {t_inputs} 0 {t_inputs+edge} {vdd})
ran3 an3_source an3_in 1k
xbuffer_an3 an3_in AN3 vdd 0 source_buffer
vwlen wlen_source 0 pwl(0 0 {t_open} 0 {t_open+edge} {vdd})
rwlen wlen_source wlen_in 1k
xbuffer_wlen wlen_in WLEN vdd 0 source_buffer
vpren pren_source 0 pwl(0 0 {t_open-pren_lead} 0 {t_open-pren_lead+edge} {vdd})
rpren pren_source pren_in 1k
xbuffer_pren pren_in PREN vdd 0 source_buffer
vrd rd_source 0 pwl(0 0 {t_inputs} 0 {t_inputs+edge} {vdd})
rrd rd_source rd_in 1k
xbuffer_rd rd_in RD vdd 0 source_buffer
vlow low_source 0 0
rlow low_source low_in 1k
xbuffer_low low_in LOW vdd 0 source_buffer

* decoder, core and replica
xdecoder A0 A1 A2 A3 AN0 AN1 AN2 AN3 WLEN SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8 SELN9 SELN10 SELN11 SELN12 SELN13 SELN14 SELN15 vddp 0 sram_row_decoder
xcore SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8 SELN9 SELN10 SELN11 SELN12 SELN13 SELN14 SELN15 SELR SELB STEP LOW WLR WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BOOST VB vddp 0 sram_wordline
xreplica PREN WLEN RD BOOST WLR SELR SELB SAE STEP vddp 0 sram_replica

* column 0
xcell0_0 BL0 BLB0 WL0 vdd 0 sram_bitcell
xcell1_0 BL0 BLB0 WL1 vdd 0 sram_bitcell
xcell2_0 BL0 BLB0 WL2 vdd 0 sram_bitcell
xcell3_0 BL0 BLB0 WL3 vdd 0 sram_bitcell
xcell4_0 BL0 BLB0 WL4 vdd 0 sram_bitcell
xcell5_0 BL0 BLB0 WL5 vdd 0 sram_bitcell
xcell6_0 BL0 BLB0 WL6 vdd 0 sram_bitcell
xcell7_0 BL0 BLB0 WL7 vdd 0 sram_bitcell
xcell8_0 BL0 BLB0 WL8 vdd 0 sram_bitcell
xcell9_0 BL0 BLB0 WL9 vdd 0 sram_bitcell
xcell10_0 BL0 BLB0 WL10 vdd 0 sram_bitcell
xcell11_0 BL0 BLB0 WL11 vdd 0 sram_bitcell
xcell12_0 BL0 BLB0 WL12 vdd 0 sram_bitcell
xcell13_0 BL0 BLB0 WL13 vdd 0 sram_bitcell
xcell14_0 BL0 BLB0 WL14 vdd 0 sram_bitcell
xcell15_0 BL0 BLB0 WL15 vdd 0 sram_bitcell
cw_bl0 BL0 0 19.2f
cw_blb0 BLB0 0 19.2f
xprecharge0 BL0 BLB0 PREN vddp sram_precharge
xwrite0 BL0 BLB0 LOW LOW WLEN vddp 0 sram_write_driver
xsense0 BL0 BLB0 SAE SO0 SON0 vddp 0 sram_sense_amp
xdout0 SO0 SON0 LOW Q0 vdd 0 sram_dout
cq0 Q0 0 50f

* column 1
xcell0_1 BL1 BLB1 WL0 vdd 0 sram_bitcell
xcell1_1 BL1 BLB1 WL1 vdd 0 sram_bitcell
xcell2_1 BL1 BLB1 WL2 vdd 0 sram_bitcell
xcell3_1 BL1 BLB1 WL3 vdd 0 sram_bitcell
xcell4_1 BL1 BLB1 WL4 vdd 0 sram_bitcell
xcell5_1 BL1 BLB1 WL5 vdd 0 sram_bitcell
xcell6_1 BL1 BLB1 WL6 vdd 0 sram_bitcell
xcell7_1 BL1 BLB1 WL7 vdd 0 sram_bitcell
xcell8_1 BL1 BLB1 WL8 vdd 0 sram_bitcell
xcell9_1 BL1 BLB1 WL9 vdd 0 sram_bitcell
xcell10_1 BL1 BLB1 WL10 vdd 0 sram_bitcell
xcell11_1 BL1 BLB1 WL11 vdd 0 sram_bitcell
xcell12_1 BL1 BLB1 WL12 vdd 0 sram_bitcell
xcell13_1 BL1 BLB1 WL13 vdd 0 sram_bitcell
xcell14_1 BL1 BLB1 WL14 vdd 0 sram_bitcell
xcell15_1 BL1 BLB1 WL15 vdd 0 sram_bitcell
cw_bl1 BL1 0 19.2f
cw_blb1 BLB1 0 19.2f
xprecharge1 BL1 BLB1 PREN vddp sram_precharge
xwrite1 BL1 BLB1 LOW LOW WLEN vddp 0 sram_write_driver
xsense1 BL1 BLB1 SAE SO1 SON1 vddp 0 sram_sense_amp
xdout1 SO1 SON1 LOW Q1 vdd 0 sram_dout
cq1 Q1 0 50f

* column 2
xcell0_2 BL2 BLB2 WL0 vdd 0 sram_bitcell
xcell1_2 BL2 BLB2 WL1 vdd 0 sram_bitcell
xcell2_2 BL2 BLB2 WL2 vdd 0 sram_bitcell
xcell3_2 BL2 BLB2 WL3 vdd 0 sram_bitcell
xcell4_2 BL2 BLB2 WL4 vdd 0 sram_bitcell
xcell5_2 BL2 BLB2 WL5 vdd 0 sram_bitcell
xcell6_2 BL2 BLB2 WL6 vdd 0 sram_bitcell
xcell7_2 BL2 BLB2 WL7 vdd 0 sram_bitcell
xcell8_2 BL2 BLB2 WL8 vdd 0 sram_bitcell
xcell9_2 BL2 BLB2 WL9 vdd 0 sram_bitcell
xcell10_2 BL2 BLB2 WL10 vdd 0 sram_bitcell
xcell11_2 BL2 BLB2 WL11 vdd 0 sram_bitcell
xcell12_2 BL2 BLB2 WL12 vdd 0 sram_bitcell
xcell13_2 BL2 BLB2 WL13 vdd 0 sram_bitcell
xcell14_2 BL2 BLB2 WL14 vdd 0 sram_bitcell
xcell15_2 BL2 BLB2 WL15 vdd 0 sram_bitcell
cw_bl2 BL2 0 19.2f
cw_blb2 BLB2 0 19.2f
xprecharge2 BL2 BLB2 PREN vddp sram_precharge
xwrite2 BL2 BLB2 LOW LOW WLEN vddp 0 sram_write_driver
xsense2 BL2 BLB2 SAE SO2 SON2 vddp 0 sram_sense_amp
xdout2 SO2 SON2 LOW Q2 vdd 0 sram_dout
cq2 Q2 0 50f

* column 3
xcell0_3 BL3 BLB3 WL0 vdd 0 sram_bitcell
xcell1_3 BL3 BLB3 WL1 vdd 0 sram_bitcell
xcell2_3 BL3 BLB3 WL2 vdd 0 sram_bitcell
xcell3_3 BL3 BLB3 WL3 vdd 0 sram_bitcell
xcell4_3 BL3 BLB3 WL4 vdd 0 sram_bitcell
xcell5_3 BL3 BLB3 WL5 vdd 0 sram_bitcell
xcell6_3 BL3 BLB3 WL6 vdd 0 sram_bitcell
xcell7_3 BL3 BLB3 WL7 vdd 0 sram_bitcell
xcell8_3 BL3 BLB3 WL8 vdd 0 sram_bitcell
xcell9_3 BL3 BLB3 WL9 vdd 0 sram_bitcell
xcell10_3 BL3 BLB3 WL10 vdd 0 sram_bitcell
xcell11_3 BL3 BLB3 WL11 vdd 0 sram_bitcell
xcell12_3 BL3 BLB3 WL12 vdd 0 sram_bitcell
xcell13_3 BL3 BLB3 WL13 vdd 0 sram_bitcell
xcell14_3 BL3 BLB3 WL14 vdd 0 sram_bitcell
xcell15_3 BL3 BLB3 WL15 vdd 0 sram_bitcell
cw_bl3 BL3 0 19.2f
cw_blb3 BLB3 0 19.2f
xprecharge3 BL3 BLB3 PREN vddp sram_precharge
xwrite3 BL3 BLB3 LOW LOW WLEN vddp 0 sram_write_driver
xsense3 BL3 BLB3 SAE SO3 SON3 vddp 0 sram_sense_amp
xdout3 SO3 SON3 LOW Q3 vdd 0 sram_dout
cq3 Q3 0 50f

* rest of row 5 and of the SAE load, bitlines held at VDDP
xcell5_4 vddp vddp WL5 vdd 0 sram_bitcell
xcell5_5 vddp vddp WL5 vdd 0 sram_bitcell
xcell5_6 vddp vddp WL5 vdd 0 sram_bitcell
xcell5_7 vddp vddp WL5 vdd 0 sram_bitcell
xcell5_8 vddp vddp WL5 vdd 0 sram_bitcell
xcell5_9 vddp vddp WL5 vdd 0 sram_bitcell
xcell5_10 vddp vddp WL5 vdd 0 sram_bitcell
xcell5_11 vddp vddp WL5 vdd 0 sram_bitcell
xcell5_12 vddp vddp WL5 vdd 0 sram_bitcell
xcell5_13 vddp vddp WL5 vdd 0 sram_bitcell
xcell5_14 vddp vddp WL5 vdd 0 sram_bitcell
xcell5_15 vddp vddp WL5 vdd 0 sram_bitcell
xsense4 vddp vddp SAE SO4 SON4 vddp 0 sram_sense_amp
xsense5 vddp vddp SAE SO5 SON5 vddp 0 sram_sense_amp
xsense6 vddp vddp SAE SO6 SON6 vddp 0 sram_sense_amp
xsense7 vddp vddp SAE SO7 SON7 vddp 0 sram_sense_amp
xsense8 vddp vddp SAE SO8 SON8 vddp 0 sram_sense_amp
xsense9 vddp vddp SAE SO9 SON9 vddp 0 sram_sense_amp
xsense10 vddp vddp SAE SO10 SON10 vddp 0 sram_sense_amp
xsense11 vddp vddp SAE SO11 SON11 vddp 0 sram_sense_amp
xsense12 vddp vddp SAE SO12 SON12 vddp 0 sram_sense_amp
xsense13 vddp vddp SAE SO13 SON13 vddp 0 sram_sense_amp
xsense14 vddp vddp SAE SO14 SON14 vddp 0 sram_sense_amp
xsense15 vddp vddp SAE SO15 SON15 vddp 0 sram_sense_amp
cw_wl5 WL5 0 16f

* stored data
* Row 5 holds 0 1 0 1 on the full columns and their other cells the opposite value. Without uic the
* presets set the operating point and are then released.
.ic v(xcell0_0.q)={vdd} v(xcell1_0.q)={vdd} v(xcell2_0.q)={vdd} v(xcell3_0.q)={vdd}
+ v(xcell4_0.q)={vdd} v(xcell5_0.q)=0 v(xcell6_0.q)={vdd} v(xcell7_0.q)={vdd} v(xcell8_0.q)={vdd}
+ v(xcell9_0.q)={vdd} v(xcell10_0.q)={vdd} v(xcell11_0.q)={vdd} v(xcell12_0.q)={vdd}
+ v(xcell13_0.q)={vdd} v(xcell14_0.q)={vdd} v(xcell15_0.q)={vdd} v(xcell0_1.q)=0 v(xcell1_1.q)=0
+ v(xcell2_1.q)=0 v(xcell3_1.q)=0 v(xcell4_1.q)=0 v(xcell5_1.q)={vdd} v(xcell6_1.q)=0
+ v(xcell7_1.q)=0 v(xcell8_1.q)=0 v(xcell9_1.q)=0 v(xcell10_1.q)=0 v(xcell11_1.q)=0 v(xcell12_1.q)=0
+ v(xcell13_1.q)=0 v(xcell14_1.q)=0 v(xcell15_1.q)=0 v(xcell0_2.q)={vdd} v(xcell1_2.q)={vdd}
+ v(xcell2_2.q)={vdd} v(xcell3_2.q)={vdd} v(xcell4_2.q)={vdd} v(xcell5_2.q)=0 v(xcell6_2.q)={vdd}
+ v(xcell7_2.q)={vdd} v(xcell8_2.q)={vdd} v(xcell9_2.q)={vdd} v(xcell10_2.q)={vdd}
+ v(xcell11_2.q)={vdd} v(xcell12_2.q)={vdd} v(xcell13_2.q)={vdd} v(xcell14_2.q)={vdd}
+ v(xcell15_2.q)={vdd} v(xcell0_3.q)=0 v(xcell1_3.q)=0 v(xcell2_3.q)=0 v(xcell3_3.q)=0
+ v(xcell4_3.q)=0 v(xcell5_3.q)={vdd} v(xcell6_3.q)=0 v(xcell7_3.q)=0 v(xcell8_3.q)=0
+ v(xcell9_3.q)=0 v(xcell10_3.q)=0 v(xcell11_3.q)=0 v(xcell12_3.q)=0 v(xcell13_3.q)=0
+ v(xcell14_3.q)=0 v(xcell15_3.q)=0 v(xcell5_4.q)=0 v(xcell5_5.q)={vdd} v(xcell5_6.q)=0
+ v(xcell5_7.q)={vdd} v(xcell5_8.q)=0 v(xcell5_9.q)={vdd} v(xcell5_10.q)=0 v(xcell5_11.q)={vdd}
+ v(xcell5_12.q)=0 v(xcell5_13.q)={vdd} v(xcell5_14.q)=0 v(xcell5_15.q)={vdd} v(Q0)={vdd} v(Q1)=0
+ v(Q2)={vdd} v(Q3)=0

* operating point start
* Nodesets from the idle state keep the operating point out of gmin stepping. They are released
* before the operating point is final, so they move no result.
* control buffers
.nodeset v(xbuffer_a0.mid)={vdd} v(xbuffer_a1.mid)=0 v(xbuffer_a2.mid)={vdd} v(xbuffer_a3.mid)=0
+ v(xbuffer_an0.mid)=0 v(xbuffer_an1.mid)={vdd} v(xbuffer_an2.mid)=0 v(xbuffer_an3.mid)={vdd}
+ v(xbuffer_low.mid)={vdd} v(xbuffer_pren.mid)={vdd} v(xbuffer_rd.mid)={vdd}
+ v(xbuffer_wlen.mid)={vdd}
* block inputs and outputs
.nodeset v(a0)=0 v(a1)={vdd} v(a2)=0 v(a3)={vdd} v(an0)={vdd} v(an1)=0 v(an2)={vdd} v(an3)=0
+ v(bl0)={vdd} v(bl1)={vdd} v(bl2)={vdd} v(bl3)={vdd} v(blb0)={vdd} v(blb1)={vdd} v(blb2)={vdd}
+ v(blb3)={vdd} v(boost)=0 v(low)=0 v(pren)=0 v(rd)=0 v(sae)=0 v(seln0)={vdd} v(seln1)={vdd}
+ v(seln2)={vdd} v(seln3)={vdd} v(seln4)={vdd} v(seln5)={vdd} v(seln6)={vdd} v(seln7)={vdd}
+ v(seln8)={vdd} v(seln9)={vdd} v(seln10)={vdd} v(seln11)={vdd} v(seln12)={vdd} v(seln13)={vdd}
+ v(seln14)={vdd} v(seln15)={vdd} v(selr)={vdd} v(selb)={vdd} v(so0)={vdd} v(so1)={vdd} v(so2)={vdd}
+ v(so3)={vdd} v(so4)={vdd} v(so5)={vdd} v(so6)={vdd} v(so7)={vdd} v(so8)={vdd} v(so9)={vdd}
+ v(so10)={vdd} v(so11)={vdd} v(so12)={vdd} v(so13)={vdd} v(so14)={vdd} v(so15)={vdd} v(son0)={vdd}
+ v(son1)={vdd} v(son2)={vdd} v(son3)={vdd} v(son4)={vdd} v(son5)={vdd} v(son6)={vdd} v(son7)={vdd}
+ v(son8)={vdd} v(son9)={vdd} v(son10)={vdd} v(son11)={vdd} v(son12)={vdd} v(son13)={vdd}
+ v(son14)={vdd} v(son15)={vdd} v(step)=0 v(vb)={vdd} v(wl0)=0 v(wl1)=0 v(wl2)=0 v(wl3)=0 v(wl4)=0
+ v(wl5)=0 v(wl6)=0 v(wl7)=0 v(wl8)=0 v(wl9)=0 v(wl10)=0 v(wl11)=0 v(wl12)=0 v(wl13)=0 v(wl14)=0
+ v(wl15)=0 v(wlen)=0 v(wlr)=0
* decoder
.nodeset v(xdecoder.high0_b)={vdd} v(xdecoder.high0_mid)={0.74*vdd} v(xdecoder.high1_b)={vdd}
+ v(xdecoder.high1_mid)=0 v(xdecoder.high2_b)=0 v(xdecoder.high2_mid)=0 v(xdecoder.high3_b)={vdd}
+ v(xdecoder.high3_mid)=0 v(xdecoder.low0_b)={vdd} v(xdecoder.low0_mid)={0.74*vdd} v(xdecoder.low1_b)={vdd}
+ v(xdecoder.low1_mid)=0 v(xdecoder.low2_b)=0 v(xdecoder.low2_mid)=0 v(xdecoder.low3_b)={vdd}
+ v(xdecoder.low3_mid)=0 v(xdecoder.predecode_high0)=0 v(xdecoder.predecode_high1)=0
+ v(xdecoder.predecode_high2)={vdd} v(xdecoder.predecode_high3)=0 v(xdecoder.predecode_low0)=0
+ v(xdecoder.predecode_low1)=0 v(xdecoder.predecode_low2)={vdd} v(xdecoder.predecode_low3)=0
+ v(xdecoder.row0_m1)=0 v(xdecoder.row0_m2)=0 v(xdecoder.row1_m1)=0 v(xdecoder.row1_m2)=0
+ v(xdecoder.row2_m1)=0 v(xdecoder.row2_m2)=0 v(xdecoder.row3_m1)=0 v(xdecoder.row3_m2)=0
+ v(xdecoder.row4_m1)=0 v(xdecoder.row4_m2)=0 v(xdecoder.row5_m1)=0 v(xdecoder.row5_m2)=0
+ v(xdecoder.row6_m1)=0 v(xdecoder.row6_m2)=0 v(xdecoder.row7_m1)=0 v(xdecoder.row7_m2)=0
+ v(xdecoder.row8_m1)=0 v(xdecoder.row8_m2)=0 v(xdecoder.row9_m1)=0 v(xdecoder.row9_m2)=0
+ v(xdecoder.row10_m1)=0 v(xdecoder.row10_m2)=0 v(xdecoder.row11_m1)=0 v(xdecoder.row11_m2)=0
+ v(xdecoder.row12_m1)=0 v(xdecoder.row12_m2)=0 v(xdecoder.row13_m1)=0 v(xdecoder.row13_m2)=0
+ v(xdecoder.row14_m1)=0 v(xdecoder.row14_m2)=0 v(xdecoder.row15_m1)=0 v(xdecoder.row15_m2)=0
* wordline core
.nodeset v(xcore.xboost.window)=0 v(xcore.xboost.window_b)={vdd} v(xcore.xboost.window_late)=0
+ v(xcore.xboost.release_b)={vdd} v(xcore.xboost.release_mid)={vdd} v(xcore.xboost.precharge_gate)=0
+ v(xcore.xboost.start_b)={vdd}
.nodeset
+ v(xcore.xdriver0.active)=0 v(xcore.xdriver0.back_gate)={vdd}
+ v(xcore.xdriver0.back_idle_mid)={vdd} v(xcore.xdriver0.back_set_mid)=0 v(xcore.xdriver0.down)={vdd}
+ v(xcore.xdriver0.down_mid)={vdd} v(xcore.xdriver0.idle)={vdd} v(xcore.xdriver0.pass_down_mid)=0
+ v(xcore.xdriver0.pass_gate)={vdd} v(xcore.xdriver0.release)=0 v(xcore.xdriver0.select)=0
+ v(xcore.xdriver1.active)=0 v(xcore.xdriver1.back_gate)={vdd} v(xcore.xdriver1.back_idle_mid)={vdd}
+ v(xcore.xdriver1.back_set_mid)=0 v(xcore.xdriver1.down)={vdd} v(xcore.xdriver1.down_mid)={vdd}
+ v(xcore.xdriver1.idle)={vdd} v(xcore.xdriver1.pass_down_mid)=0 v(xcore.xdriver1.pass_gate)={vdd}
+ v(xcore.xdriver1.release)=0 v(xcore.xdriver1.select)=0 v(xcore.xdriver2.active)=0
+ v(xcore.xdriver2.back_gate)={vdd} v(xcore.xdriver2.back_idle_mid)={vdd} v(xcore.xdriver2.back_set_mid)=0
+ v(xcore.xdriver2.down)={vdd} v(xcore.xdriver2.down_mid)={vdd} v(xcore.xdriver2.idle)={vdd}
+ v(xcore.xdriver2.pass_down_mid)=0 v(xcore.xdriver2.pass_gate)={vdd} v(xcore.xdriver2.release)=0
+ v(xcore.xdriver2.select)=0 v(xcore.xdriver3.active)=0 v(xcore.xdriver3.back_gate)={vdd}
+ v(xcore.xdriver3.back_idle_mid)={vdd} v(xcore.xdriver3.back_set_mid)=0 v(xcore.xdriver3.down)={vdd}
+ v(xcore.xdriver3.down_mid)={vdd} v(xcore.xdriver3.idle)={vdd} v(xcore.xdriver3.pass_down_mid)=0
+ v(xcore.xdriver3.pass_gate)={vdd} v(xcore.xdriver3.release)=0 v(xcore.xdriver3.select)=0
+ v(xcore.xdriver4.active)=0 v(xcore.xdriver4.back_gate)={vdd} v(xcore.xdriver4.back_idle_mid)={vdd}
+ v(xcore.xdriver4.back_set_mid)=0 v(xcore.xdriver4.down)={vdd} v(xcore.xdriver4.down_mid)={vdd}
+ v(xcore.xdriver4.idle)={vdd} v(xcore.xdriver4.pass_down_mid)=0 v(xcore.xdriver4.pass_gate)={vdd}
+ v(xcore.xdriver4.release)=0 v(xcore.xdriver4.select)=0 v(xcore.xdriver5.active)=0
+ v(xcore.xdriver5.back_gate)={vdd} v(xcore.xdriver5.back_idle_mid)={vdd} v(xcore.xdriver5.back_set_mid)=0
+ v(xcore.xdriver5.down)={vdd} v(xcore.xdriver5.down_mid)={vdd} v(xcore.xdriver5.idle)={vdd}
+ v(xcore.xdriver5.pass_down_mid)=0 v(xcore.xdriver5.pass_gate)={vdd} v(xcore.xdriver5.release)=0
+ v(xcore.xdriver5.select)=0 v(xcore.xdriver6.active)=0 v(xcore.xdriver6.back_gate)={vdd}
+ v(xcore.xdriver6.back_idle_mid)={vdd} v(xcore.xdriver6.back_set_mid)=0 v(xcore.xdriver6.down)={vdd}
+ v(xcore.xdriver6.down_mid)={vdd} v(xcore.xdriver6.idle)={vdd} v(xcore.xdriver6.pass_down_mid)=0
+ v(xcore.xdriver6.pass_gate)={vdd} v(xcore.xdriver6.release)=0 v(xcore.xdriver6.select)=0
+ v(xcore.xdriver7.active)=0 v(xcore.xdriver7.back_gate)={vdd} v(xcore.xdriver7.back_idle_mid)={vdd}
+ v(xcore.xdriver7.back_set_mid)=0 v(xcore.xdriver7.down)={vdd} v(xcore.xdriver7.down_mid)={vdd}
+ v(xcore.xdriver7.idle)={vdd} v(xcore.xdriver7.pass_down_mid)=0 v(xcore.xdriver7.pass_gate)={vdd}
+ v(xcore.xdriver7.release)=0 v(xcore.xdriver7.select)=0 v(xcore.xdriver8.active)=0
+ v(xcore.xdriver8.back_gate)={vdd} v(xcore.xdriver8.back_idle_mid)={vdd} v(xcore.xdriver8.back_set_mid)=0
+ v(xcore.xdriver8.down)={vdd} v(xcore.xdriver8.down_mid)={vdd} v(xcore.xdriver8.idle)={vdd}
+ v(xcore.xdriver8.pass_down_mid)=0 v(xcore.xdriver8.pass_gate)={vdd} v(xcore.xdriver8.release)=0
+ v(xcore.xdriver8.select)=0 v(xcore.xdriver9.active)=0 v(xcore.xdriver9.back_gate)={vdd}
+ v(xcore.xdriver9.back_idle_mid)={vdd} v(xcore.xdriver9.back_set_mid)=0 v(xcore.xdriver9.down)={vdd}
+ v(xcore.xdriver9.down_mid)={vdd} v(xcore.xdriver9.idle)={vdd} v(xcore.xdriver9.pass_down_mid)=0
+ v(xcore.xdriver9.pass_gate)={vdd} v(xcore.xdriver9.release)=0 v(xcore.xdriver9.select)=0
+ v(xcore.xdriver10.active)=0 v(xcore.xdriver10.back_gate)={vdd} v(xcore.xdriver10.back_idle_mid)={vdd}
+ v(xcore.xdriver10.back_set_mid)=0 v(xcore.xdriver10.down)={vdd} v(xcore.xdriver10.down_mid)={vdd}
+ v(xcore.xdriver10.idle)={vdd} v(xcore.xdriver10.pass_down_mid)=0 v(xcore.xdriver10.pass_gate)={vdd}
+ v(xcore.xdriver10.release)=0 v(xcore.xdriver10.select)=0 v(xcore.xdriver11.active)=0
+ v(xcore.xdriver11.back_gate)={vdd} v(xcore.xdriver11.back_idle_mid)={vdd} v(xcore.xdriver11.back_set_mid)=0
+ v(xcore.xdriver11.down)={vdd} v(xcore.xdriver11.down_mid)={vdd} v(xcore.xdriver11.idle)={vdd}
+ v(xcore.xdriver11.pass_down_mid)=0 v(xcore.xdriver11.pass_gate)={vdd} v(xcore.xdriver11.release)=0
+ v(xcore.xdriver11.select)=0 v(xcore.xdriver12.active)=0 v(xcore.xdriver12.back_gate)={vdd}
+ v(xcore.xdriver12.back_idle_mid)={vdd} v(xcore.xdriver12.back_set_mid)=0 v(xcore.xdriver12.down)={vdd}
+ v(xcore.xdriver12.down_mid)={vdd} v(xcore.xdriver12.idle)={vdd} v(xcore.xdriver12.pass_down_mid)=0
+ v(xcore.xdriver12.pass_gate)={vdd} v(xcore.xdriver12.release)=0 v(xcore.xdriver12.select)=0
+ v(xcore.xdriver13.active)=0 v(xcore.xdriver13.back_gate)={vdd} v(xcore.xdriver13.back_idle_mid)={vdd}
+ v(xcore.xdriver13.back_set_mid)=0 v(xcore.xdriver13.down)={vdd} v(xcore.xdriver13.down_mid)={vdd}
+ v(xcore.xdriver13.idle)={vdd} v(xcore.xdriver13.pass_down_mid)=0 v(xcore.xdriver13.pass_gate)={vdd}
+ v(xcore.xdriver13.release)=0 v(xcore.xdriver13.select)=0 v(xcore.xdriver14.active)=0
+ v(xcore.xdriver14.back_gate)={vdd} v(xcore.xdriver14.back_idle_mid)={vdd} v(xcore.xdriver14.back_set_mid)=0
+ v(xcore.xdriver14.down)={vdd} v(xcore.xdriver14.down_mid)={vdd} v(xcore.xdriver14.idle)={vdd}
+ v(xcore.xdriver14.pass_down_mid)=0 v(xcore.xdriver14.pass_gate)={vdd} v(xcore.xdriver14.release)=0
+ v(xcore.xdriver14.select)=0 v(xcore.xdriver15.active)=0 v(xcore.xdriver15.back_gate)={vdd}
+ v(xcore.xdriver15.back_idle_mid)={vdd} v(xcore.xdriver15.back_set_mid)=0 v(xcore.xdriver15.down)={vdd}
+ v(xcore.xdriver15.down_mid)={vdd} v(xcore.xdriver15.idle)={vdd} v(xcore.xdriver15.pass_down_mid)=0
+ v(xcore.xdriver15.pass_gate)={vdd} v(xcore.xdriver15.release)=0 v(xcore.xdriver15.select)=0
+ v(xcore.xdriver_replica.active)=0 v(xcore.xdriver_replica.back_gate)={vdd}
+ v(xcore.xdriver_replica.back_idle_mid)={vdd} v(xcore.xdriver_replica.back_set_mid)=0
+ v(xcore.xdriver_replica.down)={vdd} v(xcore.xdriver_replica.down_mid)={vdd}
+ v(xcore.xdriver_replica.idle)={vdd} v(xcore.xdriver_replica.pass_down_mid)=0
+ v(xcore.xdriver_replica.pass_gate)={vdd} v(xcore.xdriver_replica.release)=0
+ v(xcore.xdriver_replica.select)=0
* replica
.nodeset v(xreplica.cell0_q)=0 v(xreplica.cell1_q)=0 v(xreplica.cell2_q)=0 v(xreplica.cell3_q)=0
+ v(xreplica.cell4_q)=0 v(xreplica.cell5_q)=0 v(xreplica.read)=0 v(xreplica.read_b)={vdd}
+ v(xreplica.read_mid)=0 v(xreplica.replica_bl)={vdd} v(xreplica.resolve1)={vdd} v(xreplica.resolve2)=0
+ v(xreplica.resolve3)={vdd} v(xreplica.sae_b)={vdd} v(xreplica.trip)=0
* other side of every cell
.nodeset v(xcell0_0.qb)=0 v(xcell0_1.qb)={vdd} v(xcell0_2.qb)=0 v(xcell0_3.qb)={vdd}
+ v(xcell1_0.qb)=0 v(xcell1_1.qb)={vdd} v(xcell1_2.qb)=0 v(xcell1_3.qb)={vdd} v(xcell2_0.qb)=0
+ v(xcell2_1.qb)={vdd} v(xcell2_2.qb)=0 v(xcell2_3.qb)={vdd} v(xcell3_0.qb)=0 v(xcell3_1.qb)={vdd}
+ v(xcell3_2.qb)=0 v(xcell3_3.qb)={vdd} v(xcell4_0.qb)=0 v(xcell4_1.qb)={vdd} v(xcell4_2.qb)=0
+ v(xcell4_3.qb)={vdd} v(xcell5_0.qb)={vdd} v(xcell5_1.qb)=0 v(xcell5_2.qb)={vdd} v(xcell5_3.qb)=0
+ v(xcell6_0.qb)=0 v(xcell6_1.qb)={vdd} v(xcell6_2.qb)=0 v(xcell6_3.qb)={vdd} v(xcell7_0.qb)=0
+ v(xcell7_1.qb)={vdd} v(xcell7_2.qb)=0 v(xcell7_3.qb)={vdd} v(xcell8_0.qb)=0 v(xcell8_1.qb)={vdd}
+ v(xcell8_2.qb)=0 v(xcell8_3.qb)={vdd} v(xcell9_0.qb)=0 v(xcell9_1.qb)={vdd} v(xcell9_2.qb)=0
+ v(xcell9_3.qb)={vdd} v(xcell10_0.qb)=0 v(xcell10_1.qb)={vdd} v(xcell10_2.qb)=0
+ v(xcell10_3.qb)={vdd} v(xcell11_0.qb)=0 v(xcell11_1.qb)={vdd} v(xcell11_2.qb)=0
+ v(xcell11_3.qb)={vdd} v(xcell12_0.qb)=0 v(xcell12_1.qb)={vdd} v(xcell12_2.qb)=0
+ v(xcell12_3.qb)={vdd} v(xcell13_0.qb)=0 v(xcell13_1.qb)={vdd} v(xcell13_2.qb)=0
+ v(xcell13_3.qb)={vdd} v(xcell14_0.qb)=0 v(xcell14_1.qb)={vdd} v(xcell14_2.qb)=0
+ v(xcell14_3.qb)={vdd} v(xcell15_0.qb)=0 v(xcell15_1.qb)={vdd} v(xcell15_2.qb)=0
+ v(xcell15_3.qb)={vdd} v(xcell5_4.qb)={vdd} v(xcell5_5.qb)=0 v(xcell5_6.qb)={vdd} v(xcell5_7.qb)=0
+ v(xcell5_8.qb)={vdd} v(xcell5_9.qb)=0 v(xcell5_10.qb)={vdd} v(xcell5_11.qb)=0
+ v(xcell5_12.qb)={vdd} v(xcell5_13.qb)=0 v(xcell5_14.qb)={vdd} v(xcell5_15.qb)=0
* write drivers
.nodeset v(xwrite0.data_b)={vdd} v(xwrite0.enable)=0 v(xwrite0.enable_b)={vdd}
+ v(xwrite0.enable_mid)=0 v(xwrite0.pull)={0.76*vdd} v(xwrite1.data_b)={vdd} v(xwrite1.enable)=0
+ v(xwrite1.enable_b)={vdd} v(xwrite1.enable_mid)=0 v(xwrite1.pull)={0.76*vdd}
+ v(xwrite2.data_b)={vdd} v(xwrite2.enable)=0 v(xwrite2.enable_b)={vdd} v(xwrite2.enable_mid)=0
+ v(xwrite2.pull)={0.76*vdd} v(xwrite3.data_b)={vdd} v(xwrite3.enable)=0 v(xwrite3.enable_b)={vdd}
+ v(xwrite3.enable_mid)=0 v(xwrite3.pull)={0.76*vdd}
* sense amplifiers
.nodeset v(xsense0.sense)={vdd} v(xsense0.sense_n)=0 v(xsense0.senseb)={vdd} v(xsense0.senseb_n)=0
+ v(xsense0.so_mid)=0 v(xsense0.son_mid)=0 v(xsense0.tail)={0.80*vdd} v(xsense1.sense)={vdd}
+ v(xsense1.sense_n)=0 v(xsense1.senseb)={vdd} v(xsense1.senseb_n)=0 v(xsense1.so_mid)=0
+ v(xsense1.son_mid)=0 v(xsense1.tail)={0.80*vdd} v(xsense2.sense)={vdd} v(xsense2.sense_n)=0
+ v(xsense2.senseb)={vdd} v(xsense2.senseb_n)=0 v(xsense2.so_mid)=0 v(xsense2.son_mid)=0
+ v(xsense2.tail)={0.80*vdd} v(xsense3.sense)={vdd} v(xsense3.sense_n)=0 v(xsense3.senseb)={vdd}
+ v(xsense3.senseb_n)=0 v(xsense3.so_mid)=0 v(xsense3.son_mid)=0 v(xsense3.tail)={0.80*vdd}
+ v(xsense4.sense)={vdd} v(xsense4.sense_n)=0 v(xsense4.senseb)={vdd} v(xsense4.senseb_n)=0
+ v(xsense4.so_mid)=0 v(xsense4.son_mid)=0 v(xsense4.tail)={0.80*vdd} v(xsense5.sense)={vdd}
+ v(xsense5.sense_n)=0 v(xsense5.senseb)={vdd} v(xsense5.senseb_n)=0 v(xsense5.so_mid)=0
+ v(xsense5.son_mid)=0 v(xsense5.tail)={0.80*vdd} v(xsense6.sense)={vdd} v(xsense6.sense_n)=0
+ v(xsense6.senseb)={vdd} v(xsense6.senseb_n)=0 v(xsense6.so_mid)=0 v(xsense6.son_mid)=0
+ v(xsense6.tail)={0.80*vdd} v(xsense7.sense)={vdd} v(xsense7.sense_n)=0 v(xsense7.senseb)={vdd}
+ v(xsense7.senseb_n)=0 v(xsense7.so_mid)=0 v(xsense7.son_mid)=0 v(xsense7.tail)={0.80*vdd}
+ v(xsense8.sense)={vdd} v(xsense8.sense_n)=0 v(xsense8.senseb)={vdd} v(xsense8.senseb_n)=0
+ v(xsense8.so_mid)=0 v(xsense8.son_mid)=0 v(xsense8.tail)={0.80*vdd} v(xsense9.sense)={vdd}
+ v(xsense9.sense_n)=0 v(xsense9.senseb)={vdd} v(xsense9.senseb_n)=0 v(xsense9.so_mid)=0
+ v(xsense9.son_mid)=0 v(xsense9.tail)={0.80*vdd} v(xsense10.sense)={vdd} v(xsense10.sense_n)=0
+ v(xsense10.senseb)={vdd} v(xsense10.senseb_n)=0 v(xsense10.so_mid)=0 v(xsense10.son_mid)=0
+ v(xsense10.tail)={0.80*vdd} v(xsense11.sense)={vdd} v(xsense11.sense_n)=0 v(xsense11.senseb)={vdd}
+ v(xsense11.senseb_n)=0 v(xsense11.so_mid)=0 v(xsense11.son_mid)=0 v(xsense11.tail)={0.80*vdd}
+ v(xsense12.sense)={vdd} v(xsense12.sense_n)=0 v(xsense12.senseb)={vdd} v(xsense12.senseb_n)=0
+ v(xsense12.so_mid)=0 v(xsense12.son_mid)=0 v(xsense12.tail)={0.80*vdd} v(xsense13.sense)={vdd}
+ v(xsense13.sense_n)=0 v(xsense13.senseb)={vdd} v(xsense13.senseb_n)=0 v(xsense13.so_mid)=0
+ v(xsense13.son_mid)=0 v(xsense13.tail)={0.80*vdd} v(xsense14.sense)={vdd} v(xsense14.sense_n)=0
+ v(xsense14.senseb)={vdd} v(xsense14.senseb_n)=0 v(xsense14.so_mid)=0 v(xsense14.son_mid)=0
+ v(xsense14.tail)={0.80*vdd} v(xsense15.sense)={vdd} v(xsense15.sense_n)=0 v(xsense15.senseb)={vdd}
+ v(xsense15.senseb_n)=0 v(xsense15.so_mid)=0 v(xsense15.son_mid)=0 v(xsense15.tail)={0.80*vdd}
* output latches
.nodeset v(xdout0.q_reset_mid)=0 v(xdout0.q_set_mid)={vdd} v(xdout0.qb)=0
+ v(xdout0.qb_reset_mid)={vdd} v(xdout0.qb_set_mid)=0 v(xdout1.q_reset_mid)=0
+ v(xdout1.q_set_mid)={vdd} v(xdout1.qb)={vdd} v(xdout1.qb_reset_mid)={vdd} v(xdout1.qb_set_mid)=0
+ v(xdout2.q_reset_mid)=0 v(xdout2.q_set_mid)={vdd} v(xdout2.qb)=0 v(xdout2.qb_reset_mid)={vdd}
+ v(xdout2.qb_set_mid)=0 v(xdout3.q_reset_mid)=0 v(xdout3.q_set_mid)={vdd} v(xdout3.qb)={vdd}
+ v(xdout3.qb_reset_mid)={vdd} v(xdout3.qb_set_mid)=0

.save v(vddp) v(WLEN) v(SAE) v(WL5) v(BOOST) v(BL0) v(BLB0) v(BL1) v(BLB1) v(BL2) v(BLB2) v(BL3)
+ v(BLB3)
.tran 20p {t_end}

.control
run
write boost_benefit.raw
.endc

.end
