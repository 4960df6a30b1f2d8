Column read with mismatch: an opposite write, then row 5 read on five full columns, SAE from the replica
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

* bitcell with a six-sigma weak access device
* Xpg_q carries the read current of a stored 0. Its gate sits access_shift below the wordline,
* as it would with a threshold six sigma high. The kit's combined continuous models give the
* nfet_01v8 threshold a mismatch of 3.356 mV um / sqrt(W L) (sw_mm_vth0, 11.6 mV at W=0.42 L=0.2)
* and scale it into delvto by (0.992 + 0.064/L)(0.965 + 0.245/W)(0.999 + 0.056/(W L)) = 3.38,
* which gives a sigma of 39.2 mV. The vth of 300 such devices in one mismatch operating point
* spread by 42 mV, which agrees within the sampling error.
.param access_sigma=39.2m access_shift={6*access_sigma}
.subckt weak_bitcell BL BLB WL VDD VSS
Xpd_q q qb VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xpd_qb qb q VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xpu_q q qb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpu_qb qb q VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vshift WL weak_gate {access_shift}
Xpg_q BL weak_gate q VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpg_qb BLB WL qb VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends weak_bitcell

* six-sigma sense offset
* Six times the 15 mV offset sigma that the sense amplifier is held to, against the read of
* column 4: its BL input sits that much above the falling bitline.
.param sense_sigma=15m sense_offset={6*sense_sigma}

* supplies
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}

* timing
* The write of row 10 takes the first rising edge and the read of row 5 the next, 20 ns later,
* each with its window in the high half of the clock. The delays after the edges are the
* datasheet's at ss_cold, the slowest corner: CLK to WLEN 1.32 ns rising and 1.39 ns falling.
* PREN leaves the window gate with WLEN, so it is released just ahead of it, and it comes back
* 2.4 ns after WLEN falls, once the row is down (2.2 ns at ss_cold). The address, WE and RD hold
* the write's values from the start and move one setup time (tlogic + 2.5 ns) before the read's
* edge. At the faster corners the precharge comes back later than in the macro, so the restore
* gets less time there, not more. The run ends as the read's window closes.
.param period=20n half=10n edge=0.1n
.param clk_to_wlen=1.32n clk_to_wlen_fall=1.39n row_down=2.4n pren_lead=0.1n
.param setup={tlogic*1e-9 + 2.5n}
.param t_write=0.5n t_read={t_write + period}
.param t_open1={t_write + clk_to_wlen} t_close1={t_write + half + clk_to_wlen_fall}
.param t_open2={t_read + clk_to_wlen} t_end={t_read + half + clk_to_wlen_fall}
.param t_inputs={t_read - setup}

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
vwlen wlen_source 0 pwl(0 0 {t_open1} 0 {t_open1+edge} {vdd} {t_close1} {vdd} {t_close1+edge} 0
+ {t_open2} 0 {t_open2+edge} {vdd})
rwlen wlen_source wlen_in 1k
xbuffer_wlen wlen_in WLEN vdd 0 source_buffer
vpren pren_source 0 pwl(0 0 {t_open1-pren_lead} 0 {t_open1-pren_lead+edge} {vdd}
+ {t_close1+row_down} {vdd} {t_close1+row_down+edge} 0 {t_open2-pren_lead} 0 {t_open2-pren_lead+edge} {vdd})
rpren pren_source pren_in 1k
xbuffer_pren pren_in PREN vdd 0 source_buffer
vwe we_source 0 pwl(0 {vdd} {t_inputs} {vdd} {t_inputs+edge} 0)
rwe we_source we_in 1k
xbuffer_we we_in WE vdd 0 source_buffer
vrd rd_source 0 pwl(0 0 {t_inputs} 0 {t_inputs+edge} {vdd})
rrd rd_source rd_in 1k
xbuffer_rd rd_in RD vdd 0 source_buffer
vlow low_source 0 0
rlow low_source low_in 1k
xbuffer_low low_in LOW vdd 0 source_buffer
vhigh high_source 0 {vdd}
rhigh high_source high_in 1k
xbuffer_high high_in HIGH vdd 0 source_buffer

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
xwrite0 BL0 BLB0 HIGH WE WLEN vddp 0 sram_write_driver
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
xwrite1 BL1 BLB1 LOW WE WLEN vddp 0 sram_write_driver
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
xwrite2 BL2 BLB2 HIGH WE WLEN vddp 0 sram_write_driver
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
xwrite3 BL3 BLB3 LOW WE WLEN vddp 0 sram_write_driver
xsense3 BL3 BLB3 SAE SO3 SON3 vddp 0 sram_sense_amp
xdout3 SO3 SON3 LOW Q3 vdd 0 sram_dout
cq3 Q3 0 50f

* column 4, the six-sigma read
xcell0_4 BL4 BLB4 WL0 vdd 0 sram_bitcell
xcell1_4 BL4 BLB4 WL1 vdd 0 sram_bitcell
xcell2_4 BL4 BLB4 WL2 vdd 0 sram_bitcell
xcell3_4 BL4 BLB4 WL3 vdd 0 sram_bitcell
xcell4_4 BL4 BLB4 WL4 vdd 0 sram_bitcell
xcell5_4 BL4 BLB4 WL5 vdd 0 weak_bitcell
xcell6_4 BL4 BLB4 WL6 vdd 0 sram_bitcell
xcell7_4 BL4 BLB4 WL7 vdd 0 sram_bitcell
xcell8_4 BL4 BLB4 WL8 vdd 0 sram_bitcell
xcell9_4 BL4 BLB4 WL9 vdd 0 sram_bitcell
xcell10_4 BL4 BLB4 WL10 vdd 0 sram_bitcell
xcell11_4 BL4 BLB4 WL11 vdd 0 sram_bitcell
xcell12_4 BL4 BLB4 WL12 vdd 0 sram_bitcell
xcell13_4 BL4 BLB4 WL13 vdd 0 sram_bitcell
xcell14_4 BL4 BLB4 WL14 vdd 0 sram_bitcell
xcell15_4 BL4 BLB4 WL15 vdd 0 sram_bitcell
cw_bl4 BL4 0 19.2f
cw_blb4 BLB4 0 19.2f
xprecharge4 BL4 BLB4 PREN vddp sram_precharge
xwrite4 BL4 BLB4 HIGH WE WLEN vddp 0 sram_write_driver
voffset4 SENSE_BL4 BL4 {sense_offset}
xsense4 SENSE_BL4 BLB4 SAE SO4 SON4 vddp 0 sram_sense_amp
xdout4 SO4 SON4 LOW Q4 vdd 0 sram_dout
cq4 Q4 0 50f

* rest of rows 5 and 10 and of the SAE load, bitlines held at VDDP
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
xcell10_5 vddp vddp WL10 vdd 0 sram_bitcell
xcell10_6 vddp vddp WL10 vdd 0 sram_bitcell
xcell10_7 vddp vddp WL10 vdd 0 sram_bitcell
xcell10_8 vddp vddp WL10 vdd 0 sram_bitcell
xcell10_9 vddp vddp WL10 vdd 0 sram_bitcell
xcell10_10 vddp vddp WL10 vdd 0 sram_bitcell
xcell10_11 vddp vddp WL10 vdd 0 sram_bitcell
xcell10_12 vddp vddp WL10 vdd 0 sram_bitcell
xcell10_13 vddp vddp WL10 vdd 0 sram_bitcell
xcell10_14 vddp vddp WL10 vdd 0 sram_bitcell
xcell10_15 vddp vddp WL10 vdd 0 sram_bitcell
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
cw_wl10 WL10 0 16f

* stored data
* Row 5 holds 0 1 0 1 0 on the full columns and row 10 starts with the same word, which the write
* turns over. The other cells hold the opposite value, so their leakage pulls on the bitline that
* must stay high, and Q starts opposite to the data, so every read has to move it.
.ic v(xcell0_0.q)={vdd} v(xcell1_0.q)={vdd} v(xcell2_0.q)={vdd} v(xcell3_0.q)={vdd}
+ v(xcell4_0.q)={vdd} v(xcell5_0.q)=0 v(xcell6_0.q)={vdd} v(xcell7_0.q)={vdd} v(xcell8_0.q)={vdd}
+ v(xcell9_0.q)={vdd} v(xcell10_0.q)=0 v(xcell11_0.q)={vdd} v(xcell12_0.q)={vdd}
+ v(xcell13_0.q)={vdd} v(xcell14_0.q)={vdd} v(xcell15_0.q)={vdd} v(xcell0_1.q)=0 v(xcell1_1.q)=0
+ v(xcell2_1.q)=0 v(xcell3_1.q)=0 v(xcell4_1.q)=0 v(xcell5_1.q)={vdd} v(xcell6_1.q)=0
+ v(xcell7_1.q)=0 v(xcell8_1.q)=0 v(xcell9_1.q)=0 v(xcell10_1.q)={vdd} v(xcell11_1.q)=0
+ v(xcell12_1.q)=0 v(xcell13_1.q)=0 v(xcell14_1.q)=0 v(xcell15_1.q)=0 v(xcell0_2.q)={vdd}
+ v(xcell1_2.q)={vdd} v(xcell2_2.q)={vdd} v(xcell3_2.q)={vdd} v(xcell4_2.q)={vdd} v(xcell5_2.q)=0
+ v(xcell6_2.q)={vdd} v(xcell7_2.q)={vdd} v(xcell8_2.q)={vdd} v(xcell9_2.q)={vdd} v(xcell10_2.q)=0
+ v(xcell11_2.q)={vdd} v(xcell12_2.q)={vdd} v(xcell13_2.q)={vdd} v(xcell14_2.q)={vdd}
+ v(xcell15_2.q)={vdd} v(xcell0_3.q)=0 v(xcell1_3.q)=0 v(xcell2_3.q)=0 v(xcell3_3.q)=0
+ v(xcell4_3.q)=0 v(xcell5_3.q)={vdd} v(xcell6_3.q)=0 v(xcell7_3.q)=0 v(xcell8_3.q)=0
+ v(xcell9_3.q)=0 v(xcell10_3.q)={vdd} v(xcell11_3.q)=0 v(xcell12_3.q)=0 v(xcell13_3.q)=0
+ v(xcell14_3.q)=0 v(xcell15_3.q)=0 v(xcell0_4.q)={vdd} v(xcell1_4.q)={vdd} v(xcell2_4.q)={vdd}
+ v(xcell3_4.q)={vdd} v(xcell4_4.q)={vdd} v(xcell5_4.q)=0 v(xcell6_4.q)={vdd} v(xcell7_4.q)={vdd}
+ v(xcell8_4.q)={vdd} v(xcell9_4.q)={vdd} v(xcell10_4.q)=0 v(xcell11_4.q)={vdd} v(xcell12_4.q)={vdd}
+ v(xcell13_4.q)={vdd} v(xcell14_4.q)={vdd} v(xcell15_4.q)={vdd} v(xcell5_5.q)={vdd} v(xcell5_6.q)=0
+ v(xcell5_7.q)={vdd} v(xcell5_8.q)=0 v(xcell5_9.q)={vdd} v(xcell5_10.q)=0 v(xcell5_11.q)={vdd}
+ v(xcell5_12.q)=0 v(xcell5_13.q)={vdd} v(xcell5_14.q)=0 v(xcell5_15.q)={vdd} v(xcell10_5.q)={vdd}
+ v(xcell10_6.q)=0 v(xcell10_7.q)={vdd} v(xcell10_8.q)=0 v(xcell10_9.q)={vdd} v(xcell10_10.q)=0
+ v(xcell10_11.q)={vdd} v(xcell10_12.q)=0 v(xcell10_13.q)={vdd} v(xcell10_14.q)=0
+ v(xcell10_15.q)={vdd} v(Q0)={vdd} v(Q1)=0 v(Q2)={vdd} v(Q3)=0 v(Q4)={vdd}

* start
* The run starts with uic from the periphery's idle state, in which every node sits at a rail
* except a few stack and tail nodes, and from both sides of every cell, with no operating point.
* An operating point held to these 745 nodes took about 47 s a sample, more than the transient,
* because ngspice clears a matrix row across every node for each held node at each iteration; from
* all zeros it fell back to gmin stepping in about half the samples. In one sample at tt, the nodes
* not listed (the devices' own junction and body nodes) were within 2 mV of that operating point by
* 1.7 ns, before the write's window opens at 1.82 ns, and the read's figures agree within the
* 100 ps step; no cell of any row moved from its preset in one sample each at tt, ss_cold, ff_hot.
* control buffers
.ic v(xbuffer_a0.mid)={vdd} v(xbuffer_a1.mid)=0 v(xbuffer_a2.mid)={vdd} v(xbuffer_a3.mid)=0
+ v(xbuffer_an0.mid)=0 v(xbuffer_an1.mid)={vdd} v(xbuffer_an2.mid)=0 v(xbuffer_an3.mid)={vdd}
+ v(xbuffer_low.mid)={vdd} v(xbuffer_high.mid)=0 v(xbuffer_pren.mid)={vdd} v(xbuffer_rd.mid)={vdd}
+ v(xbuffer_we.mid)=0 v(xbuffer_wlen.mid)={vdd}
* block inputs and outputs
.ic v(a0)=0 v(a1)={vdd} v(a2)=0 v(a3)={vdd} v(an0)={vdd} v(an1)=0 v(an2)={vdd} v(an3)=0
+ v(bl0)={vdd} v(bl1)={vdd} v(bl2)={vdd} v(bl3)={vdd} v(bl4)={vdd} v(blb0)={vdd} v(blb1)={vdd}
+ v(blb2)={vdd} v(blb3)={vdd} v(blb4)={vdd} v(boost)=0 v(low)=0 v(high)={vdd} v(we)={vdd} v(pren)=0
+ v(rd)=0 v(sae)=0 v(seln0)={vdd} v(seln1)={vdd} v(seln2)={vdd} v(seln3)={vdd} v(seln4)={vdd}
+ v(seln5)={vdd} v(seln6)={vdd} v(seln7)={vdd} v(seln8)={vdd} v(seln9)={vdd} v(seln10)={vdd}
+ v(seln11)={vdd} v(seln12)={vdd} v(seln13)={vdd} v(seln14)={vdd} v(seln15)={vdd} v(selr)={vdd}
+ v(selb)={vdd} v(so0)={vdd} v(so1)={vdd} v(so2)={vdd} v(so3)={vdd} v(so4)={vdd} v(so5)={vdd}
+ v(so6)={vdd} v(so7)={vdd} v(so8)={vdd} v(so9)={vdd} v(so10)={vdd} v(so11)={vdd} v(so12)={vdd}
+ v(so13)={vdd} v(so14)={vdd} v(so15)={vdd} v(son0)={vdd} v(son1)={vdd} v(son2)={vdd} v(son3)={vdd}
+ v(son4)={vdd} v(son5)={vdd} v(son6)={vdd} v(son7)={vdd} v(son8)={vdd} v(son9)={vdd} v(son10)={vdd}
+ v(son11)={vdd} v(son12)={vdd} v(son13)={vdd} v(son14)={vdd} v(son15)={vdd} v(step)=0 v(vb)={vdd}
+ v(wl0)=0 v(wl1)=0 v(wl2)=0 v(wl3)=0 v(wl4)=0 v(wl5)=0 v(wl6)=0 v(wl7)=0 v(wl8)=0 v(wl9)=0
+ v(wl10)=0 v(wl11)=0 v(wl12)=0 v(wl13)=0 v(wl14)=0 v(wl15)=0 v(wlen)=0 v(wlr)=0
* decoder
.ic v(xdecoder.high0_b)={vdd} v(xdecoder.high0_mid)={0.74*vdd} v(xdecoder.high1_b)={vdd}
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
.ic v(xcore.xboost.window)=0 v(xcore.xboost.window_b)={vdd} v(xcore.xboost.window_late)=0
+ v(xcore.xboost.release_b)={vdd} v(xcore.xboost.release_mid)={vdd} v(xcore.xboost.precharge_gate)=0
+ v(xcore.xboost.start_b)={vdd}
.ic v(xcore.xdriver0.active)=0 v(xcore.xdriver0.back_gate)={vdd}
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
.ic v(xreplica.cell0_q)=0 v(xreplica.cell1_q)=0 v(xreplica.cell2_q)=0 v(xreplica.cell3_q)=0
+ v(xreplica.cell4_q)=0 v(xreplica.cell5_q)=0 v(xreplica.read)=0 v(xreplica.read_b)={vdd}
+ v(xreplica.read_mid)=0 v(xreplica.replica_bl)={vdd} v(xreplica.resolve1)={vdd} v(xreplica.resolve2)=0
+ v(xreplica.resolve3)={vdd} v(xreplica.sae_b)={vdd} v(xreplica.trip)=0
* other side of every cell
.ic v(xcell0_0.qb)=0 v(xcell0_1.qb)={vdd} v(xcell0_2.qb)=0 v(xcell0_3.qb)={vdd}
+ v(xcell0_4.qb)=0 v(xcell1_0.qb)=0 v(xcell1_1.qb)={vdd} v(xcell1_2.qb)=0 v(xcell1_3.qb)={vdd}
+ v(xcell1_4.qb)=0 v(xcell2_0.qb)=0 v(xcell2_1.qb)={vdd} v(xcell2_2.qb)=0 v(xcell2_3.qb)={vdd}
+ v(xcell2_4.qb)=0 v(xcell3_0.qb)=0 v(xcell3_1.qb)={vdd} v(xcell3_2.qb)=0 v(xcell3_3.qb)={vdd}
+ v(xcell3_4.qb)=0 v(xcell4_0.qb)=0 v(xcell4_1.qb)={vdd} v(xcell4_2.qb)=0 v(xcell4_3.qb)={vdd}
+ v(xcell4_4.qb)=0 v(xcell5_0.qb)={vdd} v(xcell5_1.qb)=0 v(xcell5_2.qb)={vdd} v(xcell5_3.qb)=0
+ v(xcell5_4.qb)={vdd} v(xcell6_0.qb)=0 v(xcell6_1.qb)={vdd} v(xcell6_2.qb)=0 v(xcell6_3.qb)={vdd}
+ v(xcell6_4.qb)=0 v(xcell7_0.qb)=0 v(xcell7_1.qb)={vdd} v(xcell7_2.qb)=0 v(xcell7_3.qb)={vdd}
+ v(xcell7_4.qb)=0 v(xcell8_0.qb)=0 v(xcell8_1.qb)={vdd} v(xcell8_2.qb)=0 v(xcell8_3.qb)={vdd}
+ v(xcell8_4.qb)=0 v(xcell9_0.qb)=0 v(xcell9_1.qb)={vdd} v(xcell9_2.qb)=0 v(xcell9_3.qb)={vdd}
+ v(xcell9_4.qb)=0 v(xcell10_0.qb)={vdd} v(xcell10_1.qb)=0 v(xcell10_2.qb)={vdd} v(xcell10_3.qb)=0
+ v(xcell10_4.qb)={vdd} v(xcell11_0.qb)=0 v(xcell11_1.qb)={vdd} v(xcell11_2.qb)=0
+ v(xcell11_3.qb)={vdd} v(xcell11_4.qb)=0 v(xcell12_0.qb)=0 v(xcell12_1.qb)={vdd} v(xcell12_2.qb)=0
+ v(xcell12_3.qb)={vdd} v(xcell12_4.qb)=0 v(xcell13_0.qb)=0 v(xcell13_1.qb)={vdd} v(xcell13_2.qb)=0
+ v(xcell13_3.qb)={vdd} v(xcell13_4.qb)=0 v(xcell14_0.qb)=0 v(xcell14_1.qb)={vdd} v(xcell14_2.qb)=0
+ v(xcell14_3.qb)={vdd} v(xcell14_4.qb)=0 v(xcell15_0.qb)=0 v(xcell15_1.qb)={vdd} v(xcell15_2.qb)=0
+ v(xcell15_3.qb)={vdd} v(xcell15_4.qb)=0 v(xcell5_5.qb)=0 v(xcell5_6.qb)={vdd} v(xcell5_7.qb)=0
+ v(xcell5_8.qb)={vdd} v(xcell5_9.qb)=0 v(xcell5_10.qb)={vdd} v(xcell5_11.qb)=0
+ v(xcell5_12.qb)={vdd} v(xcell5_13.qb)=0 v(xcell5_14.qb)={vdd} v(xcell5_15.qb)=0 v(xcell10_5.qb)=0
+ v(xcell10_6.qb)={vdd} v(xcell10_7.qb)=0 v(xcell10_8.qb)={vdd} v(xcell10_9.qb)=0
+ v(xcell10_10.qb)={vdd} v(xcell10_11.qb)=0 v(xcell10_12.qb)={vdd} v(xcell10_13.qb)=0
+ v(xcell10_14.qb)={vdd} v(xcell10_15.qb)=0
* write drivers
.ic v(xwrite0.data_b)=0 v(xwrite0.enable)=0 v(xwrite0.enable_b)={vdd} v(xwrite0.enable_mid)=0
+ v(xwrite0.pull)={0.76*vdd} v(xwrite1.data_b)={vdd} v(xwrite1.enable)=0 v(xwrite1.enable_b)={vdd}
+ v(xwrite1.enable_mid)=0 v(xwrite1.pull)={0.76*vdd} v(xwrite2.data_b)=0 v(xwrite2.enable)=0
+ v(xwrite2.enable_b)={vdd} v(xwrite2.enable_mid)=0 v(xwrite2.pull)={0.76*vdd}
+ v(xwrite3.data_b)={vdd} v(xwrite3.enable)=0 v(xwrite3.enable_b)={vdd} v(xwrite3.enable_mid)=0
+ v(xwrite3.pull)={0.76*vdd} v(xwrite4.data_b)=0 v(xwrite4.enable)=0 v(xwrite4.enable_b)={vdd}
+ v(xwrite4.enable_mid)=0 v(xwrite4.pull)={0.76*vdd}
* sense amplifiers
.ic v(xsense0.sense)={vdd} v(xsense0.sense_n)=0 v(xsense0.senseb)={vdd} v(xsense0.senseb_n)=0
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
.ic v(xdout0.q_reset_mid)=0 v(xdout0.q_set_mid)={vdd} v(xdout0.qb)=0
+ v(xdout0.qb_reset_mid)={vdd} v(xdout0.qb_set_mid)=0 v(xdout1.q_reset_mid)=0
+ v(xdout1.q_set_mid)={vdd} v(xdout1.qb)={vdd} v(xdout1.qb_reset_mid)={vdd} v(xdout1.qb_set_mid)=0
+ v(xdout2.q_reset_mid)=0 v(xdout2.q_set_mid)={vdd} v(xdout2.qb)=0 v(xdout2.qb_reset_mid)={vdd}
+ v(xdout2.qb_set_mid)=0 v(xdout3.q_reset_mid)=0 v(xdout3.q_set_mid)={vdd} v(xdout3.qb)={vdd}
+ v(xdout3.qb_reset_mid)={vdd} v(xdout3.qb_set_mid)=0 v(xdout4.q_reset_mid)=0
+ v(xdout4.q_set_mid)={vdd} v(xdout4.qb)=0 v(xdout4.qb_reset_mid)={vdd} v(xdout4.qb_set_mid)=0

.save v(vddp) v(WLEN) v(PREN) v(SAE) v(WL5) v(WL10) v(BOOST) v(BL0) v(BLB0) v(SO0) v(SON0) v(Q0)
+ v(BL1) v(BLB1) v(SO1) v(SON1) v(Q1) v(BL2) v(BLB2) v(SO2) v(SON2) v(Q2) v(BL3) v(BLB3) v(SO3)
+ v(SON3) v(Q3) v(BL4) v(BLB4) v(SO4) v(SON4) v(Q4) v(xcell5_0.q) v(xcell5_1.q) v(xcell5_2.q)
+ v(xcell5_3.q) v(xcell5_4.q) v(xcell10_0.q) v(xcell10_1.q) v(xcell10_2.q) v(xcell10_3.q)
+ v(xcell10_4.q)
* A 100 ps step moved SAE by about 20 ps against 20 ps, at a third of the run time; the split at SAE
* is hundreds of mV, so the reads do not hang on it.
* Bypass lets ngspice skip a device whose terminals have not moved (design review, CPU time).
.option bypass=1
.tran 20p {t_end} 0 100p uic

.control
run
rusage time
let last = length(time) - 1
let level = v(vddp)[0]
let half = 0.5 * level

* split at the read's SAE, towards the stored value
let window = 0
meas tran t_window when v(WLEN)=$&half rise=2
let window = t_window
let sae_time = 0
if window > 0
  meas tran t_sae when v(SAE)=$&half rise=1 td=$&t_window
  let sae_time = t_sae
end
let split_min = 10
let split_max = -10
if sae_time > 0
  meas tran high0 find v(BLB0) at=$&t_sae
  meas tran low0 find v(BL0) at=$&t_sae
  let split = high0 - low0
  let split_min = split_min + (split - split_min) * (split lt split_min)
  let split_max = split_max + (split - split_max) * (split gt split_max)
  meas tran high1 find v(BL1) at=$&t_sae
  meas tran low1 find v(BLB1) at=$&t_sae
  let split = high1 - low1
  let split_min = split_min + (split - split_min) * (split lt split_min)
  let split_max = split_max + (split - split_max) * (split gt split_max)
  meas tran high2 find v(BLB2) at=$&t_sae
  meas tran low2 find v(BL2) at=$&t_sae
  let split = high2 - low2
  let split_min = split_min + (split - split_min) * (split lt split_min)
  let split_max = split_max + (split - split_max) * (split gt split_max)
  meas tran high3 find v(BL3) at=$&t_sae
  meas tran low3 find v(BLB3) at=$&t_sae
  let split = high3 - low3
  let split_min = split_min + (split - split_min) * (split lt split_min)
  let split_max = split_max + (split - split_max) * (split gt split_max)
  meas tran high4 find v(BLB4) at=$&t_sae
  meas tran low4 find v(BL4) at=$&t_sae
  let split = high4 - low4
  let split_min = split_min + (split - split_min) * (split lt split_min)
  let split_max = split_max + (split - split_max) * (split gt split_max)
  let split_mv = split_min * 1000
  let split_max_mv = split_max * 1000
  echo "split_mv = $&split_mv"
  echo "split_max_mv = $&split_max_mv"
else
  echo "column_read: SAE never rose in the read's window"
end

* sense amplifier outputs, Q and the cells at the end
* A read counts as wrong unless the right output of the pair fell, the other stayed high and
* Q moved to the stored value. Outputs that never resolved count as wrong too. The written row
* must hold the new word.
let wrong = 0
let flipped = 0
let unwritten = 0
let wrong = wrong + ((v(SO0)[last] gt half) | (v(SON0)[last] lt half) | (v(Q0)[last] gt half))
let flipped = flipped + (v(xcell5_0.q)[last] gt half)
let unwritten = unwritten + (v(xcell10_0.q)[last] lt half)
let wrong = wrong + ((v(SON1)[last] gt half) | (v(SO1)[last] lt half) | (v(Q1)[last] lt half))
let flipped = flipped + (v(xcell5_1.q)[last] lt half)
let unwritten = unwritten + (v(xcell10_1.q)[last] gt half)
let wrong = wrong + ((v(SO2)[last] gt half) | (v(SON2)[last] lt half) | (v(Q2)[last] gt half))
let flipped = flipped + (v(xcell5_2.q)[last] gt half)
let unwritten = unwritten + (v(xcell10_2.q)[last] lt half)
let wrong = wrong + ((v(SON3)[last] gt half) | (v(SO3)[last] lt half) | (v(Q3)[last] lt half))
let flipped = flipped + (v(xcell5_3.q)[last] lt half)
let unwritten = unwritten + (v(xcell10_3.q)[last] gt half)
let wrong = wrong + ((v(SO4)[last] gt half) | (v(SON4)[last] lt half) | (v(Q4)[last] gt half))
let flipped = flipped + (v(xcell5_4.q)[last] gt half)
let unwritten = unwritten + (v(xcell10_4.q)[last] lt half)

let wrong_reads = wrong
let flipped_cells = flipped
let write_errors = unwritten
echo "wrong_reads = $&wrong_reads"
echo "flipped_cells = $&flipped_cells"
echo "write_errors = $&write_errors"
.endc

.end
