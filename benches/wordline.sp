.title sram_wordline with decoder, replica and array: a boosted read then a write on adjacent rows

.include circuits/sram_bitcell.sp
.include circuits/sram_array.sp
.include circuits/sram_precharge.sp
.include circuits/sram_sense_amp.sp
.include circuits/sram_row_decoder.sp
.include circuits/sram_word_driver.sp
.include circuits/sram_boost.sp
.include circuits/sram_wordline.sp
.include circuits/sram_replica.sp

* input buffer on VDD
.subckt source_buffer in out vdd vss
Xfirst_p mid in vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fanout about four
Xfirst_n mid in vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fanout about four
Xlast_p out mid vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ edges near 100 ps on WLEN and PREN
Xlast_n out mid vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half the pfet
.ends source_buffer

* supplies
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}

* access timing: read row 5 in the first cycle, write row 6 in the second
.param t0={tlogic*1e-9} edge=0.1n cycle=20n
.param t_on={t0+1n} t_off={t0+10n} t_restore={t0+12.5n}
* Run well past the second window: at ss_cold the write's plate falls more than 10 ns after it.
.param t_end={cycle+t_restore+15n}

* sources, 1 kohm each, into the buffers
va0 a0_source 0 PWL(0 0 {t0} 0 {t0+edge} {vdd} {cycle+t0} {vdd} {cycle+t0+edge} 0)
ra0 a0_source a0_in 1k
xbuffer_a0 a0_in A0 vdd 0 source_buffer
van0 an0_source 0 PWL(0 {vdd} {t0} {vdd} {t0+edge} 0 {cycle+t0} 0 {cycle+t0+edge} {vdd})
ran0 an0_source an0_in 1k
xbuffer_an0 an0_in AN0 vdd 0 source_buffer
va1 a1_source 0 PWL(0 0 {cycle+t0} 0 {cycle+t0+edge} {vdd})
ra1 a1_source a1_in 1k
xbuffer_a1 a1_in A1 vdd 0 source_buffer
van1 an1_source 0 PWL(0 {vdd} {cycle+t0} {vdd} {cycle+t0+edge} 0)
ran1 an1_source an1_in 1k
xbuffer_an1 an1_in AN1 vdd 0 source_buffer
va2 a2_source 0 PWL(0 0 {t0} 0 {t0+edge} {vdd})
ra2 a2_source a2_in 1k
xbuffer_a2 a2_in A2 vdd 0 source_buffer
van2 an2_source 0 PWL(0 {vdd} {t0} {vdd} {t0+edge} 0)
ran2 an2_source an2_in 1k
xbuffer_an2 an2_in AN2 vdd 0 source_buffer
va3 a3_source 0 PWL(0 0)
ra3 a3_source a3_in 1k
xbuffer_a3 a3_in A3 vdd 0 source_buffer
van3 an3_source 0 PWL(0 {vdd})
ran3 an3_source an3_in 1k
xbuffer_an3 an3_in AN3 vdd 0 source_buffer
vwlen wlen_source 0 PWL(0 0 {t_on} 0 {t_on+edge} {vdd} {t_off} {vdd} {t_off+edge} 0 {cycle+t_on} 0 {cycle+t_on+edge} {vdd} {cycle+t_off} {vdd} {cycle+t_off+edge} 0)
rwlen wlen_source wlen_in 1k
xbuffer_wlen wlen_in WLEN vdd 0 source_buffer
vrd rd_source 0 PWL(0 0 {t0} 0 {t0+edge} {vdd} {t_off} {vdd} {t_off+edge} 0)
rrd rd_source rd_in 1k
xbuffer_rd rd_in RD vdd 0 source_buffer
vpren pren_source 0 PWL(0 0 {t0} 0 {t0+edge} {vdd} {t_restore} {vdd} {t_restore+edge} 0 {cycle+t0} 0 {cycle+t0+edge} {vdd} {cycle+t_restore} {vdd} {cycle+t_restore+edge} 0)
rpren pren_source pren_in 1k
xbuffer_pren pren_in PREN vdd 0 source_buffer
vclamp clamp_source 0 PWL(0 0)
rclamp clamp_source clamp_in 1k
xbuffer_clamp clamp_in CLAMP vdd 0 source_buffer

* decoder, core and replica
xdecoder A0 A1 A2 A3 AN0 AN1 AN2 AN3 WLEN SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8 SELN9 SELN10 SELN11 SELN12 SELN13 SELN14 SELN15 vddp 0 sram_row_decoder
xcore SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8 SELN9 SELN10 SELN11 SELN12 SELN13 SELN14 SELN15 SELR SELB STEP CLAMP WLR WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BOOST VB vddp 0 sram_wordline
xreplica PREN WLEN RD BOOST WLR SELR SELB SAE STEP vddp 0 sram_replica

* array with its bitline precharge and sense amplifiers
xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 vdd 0 sram_array
xprecharge0 BL0 BLB0 PREN vddp sram_precharge
xprecharge1 BL1 BLB1 PREN vddp sram_precharge
xprecharge2 BL2 BLB2 PREN vddp sram_precharge
xprecharge3 BL3 BLB3 PREN vddp sram_precharge
xprecharge4 BL4 BLB4 PREN vddp sram_precharge
xprecharge5 BL5 BLB5 PREN vddp sram_precharge
xprecharge6 BL6 BLB6 PREN vddp sram_precharge
xprecharge7 BL7 BLB7 PREN vddp sram_precharge
xprecharge8 BL8 BLB8 PREN vddp sram_precharge
xprecharge9 BL9 BLB9 PREN vddp sram_precharge
xprecharge10 BL10 BLB10 PREN vddp sram_precharge
xprecharge11 BL11 BLB11 PREN vddp sram_precharge
xprecharge12 BL12 BLB12 PREN vddp sram_precharge
xprecharge13 BL13 BLB13 PREN vddp sram_precharge
xprecharge14 BL14 BLB14 PREN vddp sram_precharge
xprecharge15 BL15 BLB15 PREN vddp sram_precharge
xsense0 BL0 BLB0 SAE SO0 SON0 vddp 0 sram_sense_amp
xsense1 BL1 BLB1 SAE SO1 SON1 vddp 0 sram_sense_amp
xsense2 BL2 BLB2 SAE SO2 SON2 vddp 0 sram_sense_amp
xsense3 BL3 BLB3 SAE SO3 SON3 vddp 0 sram_sense_amp
xsense4 BL4 BLB4 SAE SO4 SON4 vddp 0 sram_sense_amp
xsense5 BL5 BLB5 SAE SO5 SON5 vddp 0 sram_sense_amp
xsense6 BL6 BLB6 SAE SO6 SON6 vddp 0 sram_sense_amp
xsense7 BL7 BLB7 SAE SO7 SON7 vddp 0 sram_sense_amp
xsense8 BL8 BLB8 SAE SO8 SON8 vddp 0 sram_sense_amp
xsense9 BL9 BLB9 SAE SO9 SON9 vddp 0 sram_sense_amp
xsense10 BL10 BLB10 SAE SO10 SON10 vddp 0 sram_sense_amp
xsense11 BL11 BLB11 SAE SO11 SON11 vddp 0 sram_sense_amp
xsense12 BL12 BLB12 SAE SO12 SON12 vddp 0 sram_sense_amp
xsense13 BL13 BLB13 SAE SO13 SON13 vddp 0 sram_sense_amp
xsense14 BL14 BLB14 SAE SO14 SON14 vddp 0 sram_sense_amp
xsense15 BL15 BLB15 SAE SO15 SON15 vddp 0 sram_sense_amp

* checkerboard in the array
.ic v(xarray.xc0_0.q)=0 v(xarray.xc0_0.qb)={vdd} v(xarray.xc0_1.q)={vdd} v(xarray.xc0_1.qb)=0 v(xarray.xc0_2.q)=0 v(xarray.xc0_2.qb)={vdd} v(xarray.xc0_3.q)={vdd} v(xarray.xc0_3.qb)=0 v(xarray.xc0_4.q)=0 v(xarray.xc0_4.qb)={vdd} v(xarray.xc0_5.q)={vdd} v(xarray.xc0_5.qb)=0 v(xarray.xc0_6.q)=0 v(xarray.xc0_6.qb)={vdd} v(xarray.xc0_7.q)={vdd} v(xarray.xc0_7.qb)=0 v(xarray.xc0_8.q)=0 v(xarray.xc0_8.qb)={vdd} v(xarray.xc0_9.q)={vdd} v(xarray.xc0_9.qb)=0 v(xarray.xc0_10.q)=0 v(xarray.xc0_10.qb)={vdd} v(xarray.xc0_11.q)={vdd} v(xarray.xc0_11.qb)=0 v(xarray.xc0_12.q)=0 v(xarray.xc0_12.qb)={vdd} v(xarray.xc0_13.q)={vdd} v(xarray.xc0_13.qb)=0 v(xarray.xc0_14.q)=0 v(xarray.xc0_14.qb)={vdd} v(xarray.xc0_15.q)={vdd} v(xarray.xc0_15.qb)=0
.ic v(xarray.xc1_0.q)={vdd} v(xarray.xc1_0.qb)=0 v(xarray.xc1_1.q)=0 v(xarray.xc1_1.qb)={vdd} v(xarray.xc1_2.q)={vdd} v(xarray.xc1_2.qb)=0 v(xarray.xc1_3.q)=0 v(xarray.xc1_3.qb)={vdd} v(xarray.xc1_4.q)={vdd} v(xarray.xc1_4.qb)=0 v(xarray.xc1_5.q)=0 v(xarray.xc1_5.qb)={vdd} v(xarray.xc1_6.q)={vdd} v(xarray.xc1_6.qb)=0 v(xarray.xc1_7.q)=0 v(xarray.xc1_7.qb)={vdd} v(xarray.xc1_8.q)={vdd} v(xarray.xc1_8.qb)=0 v(xarray.xc1_9.q)=0 v(xarray.xc1_9.qb)={vdd} v(xarray.xc1_10.q)={vdd} v(xarray.xc1_10.qb)=0 v(xarray.xc1_11.q)=0 v(xarray.xc1_11.qb)={vdd} v(xarray.xc1_12.q)={vdd} v(xarray.xc1_12.qb)=0 v(xarray.xc1_13.q)=0 v(xarray.xc1_13.qb)={vdd} v(xarray.xc1_14.q)={vdd} v(xarray.xc1_14.qb)=0 v(xarray.xc1_15.q)=0 v(xarray.xc1_15.qb)={vdd}
.ic v(xarray.xc2_0.q)=0 v(xarray.xc2_0.qb)={vdd} v(xarray.xc2_1.q)={vdd} v(xarray.xc2_1.qb)=0 v(xarray.xc2_2.q)=0 v(xarray.xc2_2.qb)={vdd} v(xarray.xc2_3.q)={vdd} v(xarray.xc2_3.qb)=0 v(xarray.xc2_4.q)=0 v(xarray.xc2_4.qb)={vdd} v(xarray.xc2_5.q)={vdd} v(xarray.xc2_5.qb)=0 v(xarray.xc2_6.q)=0 v(xarray.xc2_6.qb)={vdd} v(xarray.xc2_7.q)={vdd} v(xarray.xc2_7.qb)=0 v(xarray.xc2_8.q)=0 v(xarray.xc2_8.qb)={vdd} v(xarray.xc2_9.q)={vdd} v(xarray.xc2_9.qb)=0 v(xarray.xc2_10.q)=0 v(xarray.xc2_10.qb)={vdd} v(xarray.xc2_11.q)={vdd} v(xarray.xc2_11.qb)=0 v(xarray.xc2_12.q)=0 v(xarray.xc2_12.qb)={vdd} v(xarray.xc2_13.q)={vdd} v(xarray.xc2_13.qb)=0 v(xarray.xc2_14.q)=0 v(xarray.xc2_14.qb)={vdd} v(xarray.xc2_15.q)={vdd} v(xarray.xc2_15.qb)=0
.ic v(xarray.xc3_0.q)={vdd} v(xarray.xc3_0.qb)=0 v(xarray.xc3_1.q)=0 v(xarray.xc3_1.qb)={vdd} v(xarray.xc3_2.q)={vdd} v(xarray.xc3_2.qb)=0 v(xarray.xc3_3.q)=0 v(xarray.xc3_3.qb)={vdd} v(xarray.xc3_4.q)={vdd} v(xarray.xc3_4.qb)=0 v(xarray.xc3_5.q)=0 v(xarray.xc3_5.qb)={vdd} v(xarray.xc3_6.q)={vdd} v(xarray.xc3_6.qb)=0 v(xarray.xc3_7.q)=0 v(xarray.xc3_7.qb)={vdd} v(xarray.xc3_8.q)={vdd} v(xarray.xc3_8.qb)=0 v(xarray.xc3_9.q)=0 v(xarray.xc3_9.qb)={vdd} v(xarray.xc3_10.q)={vdd} v(xarray.xc3_10.qb)=0 v(xarray.xc3_11.q)=0 v(xarray.xc3_11.qb)={vdd} v(xarray.xc3_12.q)={vdd} v(xarray.xc3_12.qb)=0 v(xarray.xc3_13.q)=0 v(xarray.xc3_13.qb)={vdd} v(xarray.xc3_14.q)={vdd} v(xarray.xc3_14.qb)=0 v(xarray.xc3_15.q)=0 v(xarray.xc3_15.qb)={vdd}
.ic v(xarray.xc4_0.q)=0 v(xarray.xc4_0.qb)={vdd} v(xarray.xc4_1.q)={vdd} v(xarray.xc4_1.qb)=0 v(xarray.xc4_2.q)=0 v(xarray.xc4_2.qb)={vdd} v(xarray.xc4_3.q)={vdd} v(xarray.xc4_3.qb)=0 v(xarray.xc4_4.q)=0 v(xarray.xc4_4.qb)={vdd} v(xarray.xc4_5.q)={vdd} v(xarray.xc4_5.qb)=0 v(xarray.xc4_6.q)=0 v(xarray.xc4_6.qb)={vdd} v(xarray.xc4_7.q)={vdd} v(xarray.xc4_7.qb)=0 v(xarray.xc4_8.q)=0 v(xarray.xc4_8.qb)={vdd} v(xarray.xc4_9.q)={vdd} v(xarray.xc4_9.qb)=0 v(xarray.xc4_10.q)=0 v(xarray.xc4_10.qb)={vdd} v(xarray.xc4_11.q)={vdd} v(xarray.xc4_11.qb)=0 v(xarray.xc4_12.q)=0 v(xarray.xc4_12.qb)={vdd} v(xarray.xc4_13.q)={vdd} v(xarray.xc4_13.qb)=0 v(xarray.xc4_14.q)=0 v(xarray.xc4_14.qb)={vdd} v(xarray.xc4_15.q)={vdd} v(xarray.xc4_15.qb)=0
.ic v(xarray.xc5_0.q)={vdd} v(xarray.xc5_0.qb)=0 v(xarray.xc5_1.q)=0 v(xarray.xc5_1.qb)={vdd} v(xarray.xc5_2.q)={vdd} v(xarray.xc5_2.qb)=0 v(xarray.xc5_3.q)=0 v(xarray.xc5_3.qb)={vdd} v(xarray.xc5_4.q)={vdd} v(xarray.xc5_4.qb)=0 v(xarray.xc5_5.q)=0 v(xarray.xc5_5.qb)={vdd} v(xarray.xc5_6.q)={vdd} v(xarray.xc5_6.qb)=0 v(xarray.xc5_7.q)=0 v(xarray.xc5_7.qb)={vdd} v(xarray.xc5_8.q)={vdd} v(xarray.xc5_8.qb)=0 v(xarray.xc5_9.q)=0 v(xarray.xc5_9.qb)={vdd} v(xarray.xc5_10.q)={vdd} v(xarray.xc5_10.qb)=0 v(xarray.xc5_11.q)=0 v(xarray.xc5_11.qb)={vdd} v(xarray.xc5_12.q)={vdd} v(xarray.xc5_12.qb)=0 v(xarray.xc5_13.q)=0 v(xarray.xc5_13.qb)={vdd} v(xarray.xc5_14.q)={vdd} v(xarray.xc5_14.qb)=0 v(xarray.xc5_15.q)=0 v(xarray.xc5_15.qb)={vdd}
.ic v(xarray.xc6_0.q)=0 v(xarray.xc6_0.qb)={vdd} v(xarray.xc6_1.q)={vdd} v(xarray.xc6_1.qb)=0 v(xarray.xc6_2.q)=0 v(xarray.xc6_2.qb)={vdd} v(xarray.xc6_3.q)={vdd} v(xarray.xc6_3.qb)=0 v(xarray.xc6_4.q)=0 v(xarray.xc6_4.qb)={vdd} v(xarray.xc6_5.q)={vdd} v(xarray.xc6_5.qb)=0 v(xarray.xc6_6.q)=0 v(xarray.xc6_6.qb)={vdd} v(xarray.xc6_7.q)={vdd} v(xarray.xc6_7.qb)=0 v(xarray.xc6_8.q)=0 v(xarray.xc6_8.qb)={vdd} v(xarray.xc6_9.q)={vdd} v(xarray.xc6_9.qb)=0 v(xarray.xc6_10.q)=0 v(xarray.xc6_10.qb)={vdd} v(xarray.xc6_11.q)={vdd} v(xarray.xc6_11.qb)=0 v(xarray.xc6_12.q)=0 v(xarray.xc6_12.qb)={vdd} v(xarray.xc6_13.q)={vdd} v(xarray.xc6_13.qb)=0 v(xarray.xc6_14.q)=0 v(xarray.xc6_14.qb)={vdd} v(xarray.xc6_15.q)={vdd} v(xarray.xc6_15.qb)=0
.ic v(xarray.xc7_0.q)={vdd} v(xarray.xc7_0.qb)=0 v(xarray.xc7_1.q)=0 v(xarray.xc7_1.qb)={vdd} v(xarray.xc7_2.q)={vdd} v(xarray.xc7_2.qb)=0 v(xarray.xc7_3.q)=0 v(xarray.xc7_3.qb)={vdd} v(xarray.xc7_4.q)={vdd} v(xarray.xc7_4.qb)=0 v(xarray.xc7_5.q)=0 v(xarray.xc7_5.qb)={vdd} v(xarray.xc7_6.q)={vdd} v(xarray.xc7_6.qb)=0 v(xarray.xc7_7.q)=0 v(xarray.xc7_7.qb)={vdd} v(xarray.xc7_8.q)={vdd} v(xarray.xc7_8.qb)=0 v(xarray.xc7_9.q)=0 v(xarray.xc7_9.qb)={vdd} v(xarray.xc7_10.q)={vdd} v(xarray.xc7_10.qb)=0 v(xarray.xc7_11.q)=0 v(xarray.xc7_11.qb)={vdd} v(xarray.xc7_12.q)={vdd} v(xarray.xc7_12.qb)=0 v(xarray.xc7_13.q)=0 v(xarray.xc7_13.qb)={vdd} v(xarray.xc7_14.q)={vdd} v(xarray.xc7_14.qb)=0 v(xarray.xc7_15.q)=0 v(xarray.xc7_15.qb)={vdd}
.ic v(xarray.xc8_0.q)=0 v(xarray.xc8_0.qb)={vdd} v(xarray.xc8_1.q)={vdd} v(xarray.xc8_1.qb)=0 v(xarray.xc8_2.q)=0 v(xarray.xc8_2.qb)={vdd} v(xarray.xc8_3.q)={vdd} v(xarray.xc8_3.qb)=0 v(xarray.xc8_4.q)=0 v(xarray.xc8_4.qb)={vdd} v(xarray.xc8_5.q)={vdd} v(xarray.xc8_5.qb)=0 v(xarray.xc8_6.q)=0 v(xarray.xc8_6.qb)={vdd} v(xarray.xc8_7.q)={vdd} v(xarray.xc8_7.qb)=0 v(xarray.xc8_8.q)=0 v(xarray.xc8_8.qb)={vdd} v(xarray.xc8_9.q)={vdd} v(xarray.xc8_9.qb)=0 v(xarray.xc8_10.q)=0 v(xarray.xc8_10.qb)={vdd} v(xarray.xc8_11.q)={vdd} v(xarray.xc8_11.qb)=0 v(xarray.xc8_12.q)=0 v(xarray.xc8_12.qb)={vdd} v(xarray.xc8_13.q)={vdd} v(xarray.xc8_13.qb)=0 v(xarray.xc8_14.q)=0 v(xarray.xc8_14.qb)={vdd} v(xarray.xc8_15.q)={vdd} v(xarray.xc8_15.qb)=0
.ic v(xarray.xc9_0.q)={vdd} v(xarray.xc9_0.qb)=0 v(xarray.xc9_1.q)=0 v(xarray.xc9_1.qb)={vdd} v(xarray.xc9_2.q)={vdd} v(xarray.xc9_2.qb)=0 v(xarray.xc9_3.q)=0 v(xarray.xc9_3.qb)={vdd} v(xarray.xc9_4.q)={vdd} v(xarray.xc9_4.qb)=0 v(xarray.xc9_5.q)=0 v(xarray.xc9_5.qb)={vdd} v(xarray.xc9_6.q)={vdd} v(xarray.xc9_6.qb)=0 v(xarray.xc9_7.q)=0 v(xarray.xc9_7.qb)={vdd} v(xarray.xc9_8.q)={vdd} v(xarray.xc9_8.qb)=0 v(xarray.xc9_9.q)=0 v(xarray.xc9_9.qb)={vdd} v(xarray.xc9_10.q)={vdd} v(xarray.xc9_10.qb)=0 v(xarray.xc9_11.q)=0 v(xarray.xc9_11.qb)={vdd} v(xarray.xc9_12.q)={vdd} v(xarray.xc9_12.qb)=0 v(xarray.xc9_13.q)=0 v(xarray.xc9_13.qb)={vdd} v(xarray.xc9_14.q)={vdd} v(xarray.xc9_14.qb)=0 v(xarray.xc9_15.q)=0 v(xarray.xc9_15.qb)={vdd}
.ic v(xarray.xc10_0.q)=0 v(xarray.xc10_0.qb)={vdd} v(xarray.xc10_1.q)={vdd} v(xarray.xc10_1.qb)=0 v(xarray.xc10_2.q)=0 v(xarray.xc10_2.qb)={vdd} v(xarray.xc10_3.q)={vdd} v(xarray.xc10_3.qb)=0 v(xarray.xc10_4.q)=0 v(xarray.xc10_4.qb)={vdd} v(xarray.xc10_5.q)={vdd} v(xarray.xc10_5.qb)=0 v(xarray.xc10_6.q)=0 v(xarray.xc10_6.qb)={vdd} v(xarray.xc10_7.q)={vdd} v(xarray.xc10_7.qb)=0 v(xarray.xc10_8.q)=0 v(xarray.xc10_8.qb)={vdd} v(xarray.xc10_9.q)={vdd} v(xarray.xc10_9.qb)=0 v(xarray.xc10_10.q)=0 v(xarray.xc10_10.qb)={vdd} v(xarray.xc10_11.q)={vdd} v(xarray.xc10_11.qb)=0 v(xarray.xc10_12.q)=0 v(xarray.xc10_12.qb)={vdd} v(xarray.xc10_13.q)={vdd} v(xarray.xc10_13.qb)=0 v(xarray.xc10_14.q)=0 v(xarray.xc10_14.qb)={vdd} v(xarray.xc10_15.q)={vdd} v(xarray.xc10_15.qb)=0
.ic v(xarray.xc11_0.q)={vdd} v(xarray.xc11_0.qb)=0 v(xarray.xc11_1.q)=0 v(xarray.xc11_1.qb)={vdd} v(xarray.xc11_2.q)={vdd} v(xarray.xc11_2.qb)=0 v(xarray.xc11_3.q)=0 v(xarray.xc11_3.qb)={vdd} v(xarray.xc11_4.q)={vdd} v(xarray.xc11_4.qb)=0 v(xarray.xc11_5.q)=0 v(xarray.xc11_5.qb)={vdd} v(xarray.xc11_6.q)={vdd} v(xarray.xc11_6.qb)=0 v(xarray.xc11_7.q)=0 v(xarray.xc11_7.qb)={vdd} v(xarray.xc11_8.q)={vdd} v(xarray.xc11_8.qb)=0 v(xarray.xc11_9.q)=0 v(xarray.xc11_9.qb)={vdd} v(xarray.xc11_10.q)={vdd} v(xarray.xc11_10.qb)=0 v(xarray.xc11_11.q)=0 v(xarray.xc11_11.qb)={vdd} v(xarray.xc11_12.q)={vdd} v(xarray.xc11_12.qb)=0 v(xarray.xc11_13.q)=0 v(xarray.xc11_13.qb)={vdd} v(xarray.xc11_14.q)={vdd} v(xarray.xc11_14.qb)=0 v(xarray.xc11_15.q)=0 v(xarray.xc11_15.qb)={vdd}
.ic v(xarray.xc12_0.q)=0 v(xarray.xc12_0.qb)={vdd} v(xarray.xc12_1.q)={vdd} v(xarray.xc12_1.qb)=0 v(xarray.xc12_2.q)=0 v(xarray.xc12_2.qb)={vdd} v(xarray.xc12_3.q)={vdd} v(xarray.xc12_3.qb)=0 v(xarray.xc12_4.q)=0 v(xarray.xc12_4.qb)={vdd} v(xarray.xc12_5.q)={vdd} v(xarray.xc12_5.qb)=0 v(xarray.xc12_6.q)=0 v(xarray.xc12_6.qb)={vdd} v(xarray.xc12_7.q)={vdd} v(xarray.xc12_7.qb)=0 v(xarray.xc12_8.q)=0 v(xarray.xc12_8.qb)={vdd} v(xarray.xc12_9.q)={vdd} v(xarray.xc12_9.qb)=0 v(xarray.xc12_10.q)=0 v(xarray.xc12_10.qb)={vdd} v(xarray.xc12_11.q)={vdd} v(xarray.xc12_11.qb)=0 v(xarray.xc12_12.q)=0 v(xarray.xc12_12.qb)={vdd} v(xarray.xc12_13.q)={vdd} v(xarray.xc12_13.qb)=0 v(xarray.xc12_14.q)=0 v(xarray.xc12_14.qb)={vdd} v(xarray.xc12_15.q)={vdd} v(xarray.xc12_15.qb)=0
.ic v(xarray.xc13_0.q)={vdd} v(xarray.xc13_0.qb)=0 v(xarray.xc13_1.q)=0 v(xarray.xc13_1.qb)={vdd} v(xarray.xc13_2.q)={vdd} v(xarray.xc13_2.qb)=0 v(xarray.xc13_3.q)=0 v(xarray.xc13_3.qb)={vdd} v(xarray.xc13_4.q)={vdd} v(xarray.xc13_4.qb)=0 v(xarray.xc13_5.q)=0 v(xarray.xc13_5.qb)={vdd} v(xarray.xc13_6.q)={vdd} v(xarray.xc13_6.qb)=0 v(xarray.xc13_7.q)=0 v(xarray.xc13_7.qb)={vdd} v(xarray.xc13_8.q)={vdd} v(xarray.xc13_8.qb)=0 v(xarray.xc13_9.q)=0 v(xarray.xc13_9.qb)={vdd} v(xarray.xc13_10.q)={vdd} v(xarray.xc13_10.qb)=0 v(xarray.xc13_11.q)=0 v(xarray.xc13_11.qb)={vdd} v(xarray.xc13_12.q)={vdd} v(xarray.xc13_12.qb)=0 v(xarray.xc13_13.q)=0 v(xarray.xc13_13.qb)={vdd} v(xarray.xc13_14.q)={vdd} v(xarray.xc13_14.qb)=0 v(xarray.xc13_15.q)=0 v(xarray.xc13_15.qb)={vdd}
.ic v(xarray.xc14_0.q)=0 v(xarray.xc14_0.qb)={vdd} v(xarray.xc14_1.q)={vdd} v(xarray.xc14_1.qb)=0 v(xarray.xc14_2.q)=0 v(xarray.xc14_2.qb)={vdd} v(xarray.xc14_3.q)={vdd} v(xarray.xc14_3.qb)=0 v(xarray.xc14_4.q)=0 v(xarray.xc14_4.qb)={vdd} v(xarray.xc14_5.q)={vdd} v(xarray.xc14_5.qb)=0 v(xarray.xc14_6.q)=0 v(xarray.xc14_6.qb)={vdd} v(xarray.xc14_7.q)={vdd} v(xarray.xc14_7.qb)=0 v(xarray.xc14_8.q)=0 v(xarray.xc14_8.qb)={vdd} v(xarray.xc14_9.q)={vdd} v(xarray.xc14_9.qb)=0 v(xarray.xc14_10.q)=0 v(xarray.xc14_10.qb)={vdd} v(xarray.xc14_11.q)={vdd} v(xarray.xc14_11.qb)=0 v(xarray.xc14_12.q)=0 v(xarray.xc14_12.qb)={vdd} v(xarray.xc14_13.q)={vdd} v(xarray.xc14_13.qb)=0 v(xarray.xc14_14.q)=0 v(xarray.xc14_14.qb)={vdd} v(xarray.xc14_15.q)={vdd} v(xarray.xc14_15.qb)=0
.ic v(xarray.xc15_0.q)={vdd} v(xarray.xc15_0.qb)=0 v(xarray.xc15_1.q)=0 v(xarray.xc15_1.qb)={vdd} v(xarray.xc15_2.q)={vdd} v(xarray.xc15_2.qb)=0 v(xarray.xc15_3.q)=0 v(xarray.xc15_3.qb)={vdd} v(xarray.xc15_4.q)={vdd} v(xarray.xc15_4.qb)=0 v(xarray.xc15_5.q)=0 v(xarray.xc15_5.qb)={vdd} v(xarray.xc15_6.q)={vdd} v(xarray.xc15_6.qb)=0 v(xarray.xc15_7.q)=0 v(xarray.xc15_7.qb)={vdd} v(xarray.xc15_8.q)={vdd} v(xarray.xc15_8.qb)=0 v(xarray.xc15_9.q)=0 v(xarray.xc15_9.qb)={vdd} v(xarray.xc15_10.q)={vdd} v(xarray.xc15_10.qb)=0 v(xarray.xc15_11.q)=0 v(xarray.xc15_11.qb)={vdd} v(xarray.xc15_12.q)={vdd} v(xarray.xc15_12.qb)=0 v(xarray.xc15_13.q)=0 v(xarray.xc15_13.qb)={vdd} v(xarray.xc15_14.q)={vdd} v(xarray.xc15_14.qb)=0 v(xarray.xc15_15.q)=0 v(xarray.xc15_15.qb)={vdd}

* operating point start
* Everything but the array is started from its idle state, in which every node sits at a rail
* except a few stack and tail nodes. From all zeros the operating point fell back to gmin stepping
* and took longer than both cycles. The nodesets are released before the operating point is
* final, so they move no result.
* input buffers
.nodeset v(xbuffer_a0.mid)={vdd} v(xbuffer_a1.mid)={vdd} v(xbuffer_a2.mid)={vdd} v(xbuffer_a3.mid)={vdd}
+ v(xbuffer_an0.mid)=0 v(xbuffer_an1.mid)=0 v(xbuffer_an2.mid)=0 v(xbuffer_an3.mid)=0
+ v(xbuffer_clamp.mid)={vdd} v(xbuffer_pren.mid)={vdd} v(xbuffer_rd.mid)={vdd} v(xbuffer_wlen.mid)={vdd}
* block inputs and outputs
.nodeset v(a0)=0 v(a1)=0 v(a2)=0 v(a3)=0 v(an0)={vdd} v(an1)={vdd} v(an2)={vdd} v(an3)={vdd} v(bl0)={vdd}
+ v(bl1)={vdd} v(bl2)={vdd} v(bl3)={vdd} v(bl4)={vdd} v(bl5)={vdd} v(bl6)={vdd} v(bl7)={vdd} v(bl8)={vdd}
+ v(bl9)={vdd} v(bl10)={vdd} v(bl11)={vdd} v(bl12)={vdd} v(bl13)={vdd} v(bl14)={vdd} v(bl15)={vdd}
+ v(blb0)={vdd} v(blb1)={vdd} v(blb2)={vdd} v(blb3)={vdd} v(blb4)={vdd} v(blb5)={vdd} v(blb6)={vdd}
+ v(blb7)={vdd} v(blb8)={vdd} v(blb9)={vdd} v(blb10)={vdd} v(blb11)={vdd} v(blb12)={vdd} v(blb13)={vdd}
+ v(blb14)={vdd} v(blb15)={vdd} v(boost)=0 v(clamp)=0 v(pren)=0 v(rd)=0 v(sae)=0 v(seln0)={vdd} v(seln1)={vdd}
+ v(seln2)={vdd} v(seln3)={vdd} v(seln4)={vdd} v(seln5)={vdd} v(seln6)={vdd} v(seln7)={vdd} v(seln8)={vdd}
+ v(seln9)={vdd} v(seln10)={vdd} v(seln11)={vdd} v(seln12)={vdd} v(seln13)={vdd} v(seln14)={vdd}
+ v(seln15)={vdd} v(selr)={vdd} v(so0)={vdd} v(so1)={vdd} v(so2)={vdd} v(so3)={vdd} v(so4)={vdd} v(so5)={vdd}
+ v(so6)={vdd} v(so7)={vdd} v(so8)={vdd} v(so9)={vdd} v(so10)={vdd} v(so11)={vdd} v(so12)={vdd} v(so13)={vdd}
+ v(so14)={vdd} v(so15)={vdd} v(son0)={vdd} v(son1)={vdd} v(son2)={vdd} v(son3)={vdd} v(son4)={vdd}
+ v(son5)={vdd} v(son6)={vdd} v(son7)={vdd} v(son8)={vdd} v(son9)={vdd} v(son10)={vdd} v(son11)={vdd}
+ v(son12)={vdd} v(son13)={vdd} v(son14)={vdd} v(son15)={vdd} v(step)=0 v(vb)={vdd} v(wl0)=0 v(wl1)=0 v(wl2)=0
+ v(wl3)=0 v(wl4)=0 v(wl5)=0 v(wl6)=0 v(wl7)=0 v(wl8)=0 v(wl9)=0 v(wl10)=0 v(wl11)=0 v(wl12)=0 v(wl13)=0
+ v(wl14)=0 v(wl15)=0 v(wlen)=0 v(wlr)=0
* decoder
.nodeset v(xdecoder.high0_b)=0 v(xdecoder.high0_mid)=0 v(xdecoder.high1_b)={vdd} v(xdecoder.high1_mid)=0
+ v(xdecoder.high2_b)={vdd} v(xdecoder.high2_mid)={0.74*vdd} v(xdecoder.high3_b)={vdd} v(xdecoder.high3_mid)=0
+ v(xdecoder.low0_b)=0 v(xdecoder.low0_mid)=0 v(xdecoder.low1_b)={vdd} v(xdecoder.low1_mid)=0
+ v(xdecoder.low2_b)={vdd} v(xdecoder.low2_mid)={0.74*vdd} v(xdecoder.low3_b)={vdd} v(xdecoder.low3_mid)=0
+ v(xdecoder.predecode_high0)={vdd} v(xdecoder.predecode_high1)=0 v(xdecoder.predecode_high2)=0
+ v(xdecoder.predecode_high3)=0 v(xdecoder.predecode_low0)={vdd} v(xdecoder.predecode_low1)=0
+ v(xdecoder.predecode_low2)=0 v(xdecoder.predecode_low3)=0 v(xdecoder.row0_m1)=0 v(xdecoder.row0_m2)=0
+ v(xdecoder.row1_m1)=0 v(xdecoder.row1_m2)=0 v(xdecoder.row2_m1)=0 v(xdecoder.row2_m2)=0
+ v(xdecoder.row3_m1)=0 v(xdecoder.row3_m2)=0 v(xdecoder.row4_m1)=0 v(xdecoder.row4_m2)=0
+ v(xdecoder.row5_m1)=0 v(xdecoder.row5_m2)=0 v(xdecoder.row6_m1)=0 v(xdecoder.row6_m2)=0
+ v(xdecoder.row7_m1)=0 v(xdecoder.row7_m2)=0 v(xdecoder.row8_m1)=0 v(xdecoder.row8_m2)=0
+ v(xdecoder.row9_m1)=0 v(xdecoder.row9_m2)=0 v(xdecoder.row10_m1)=0 v(xdecoder.row10_m2)=0
+ v(xdecoder.row11_m1)=0 v(xdecoder.row11_m2)=0 v(xdecoder.row12_m1)=0 v(xdecoder.row12_m2)=0
+ v(xdecoder.row13_m1)=0 v(xdecoder.row13_m2)=0 v(xdecoder.row14_m1)=0 v(xdecoder.row14_m2)=0
+ v(xdecoder.row15_m1)=0 v(xdecoder.row15_m2)=0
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
+ v(xreplica.read)=0 v(xreplica.read_b)={vdd} v(xreplica.read_mid)=0
+ v(xreplica.replica_bl)={vdd} v(xreplica.resolve1)={vdd}
+ v(xreplica.resolve2)=0 v(xreplica.resolve3)={vdd} v(xreplica.sae_b)={vdd}
+ v(xreplica.trip)=0
* sense amplifiers
.nodeset v(xsense0.sense)={vdd} v(xsense0.sense_n)=0 v(xsense0.senseb)={vdd} v(xsense0.senseb_n)=0
+ v(xsense0.so_mid)=0 v(xsense0.son_mid)=0 v(xsense0.tail)={0.80*vdd} v(xsense1.sense)={vdd}
+ v(xsense1.sense_n)=0 v(xsense1.senseb)={vdd} v(xsense1.senseb_n)=0 v(xsense1.so_mid)=0 v(xsense1.son_mid)=0
+ v(xsense1.tail)={0.80*vdd} v(xsense2.sense)={vdd} v(xsense2.sense_n)=0 v(xsense2.senseb)={vdd}
+ v(xsense2.senseb_n)=0 v(xsense2.so_mid)=0 v(xsense2.son_mid)=0 v(xsense2.tail)={0.80*vdd}
+ v(xsense3.sense)={vdd} v(xsense3.sense_n)=0 v(xsense3.senseb)={vdd} v(xsense3.senseb_n)=0
+ v(xsense3.so_mid)=0 v(xsense3.son_mid)=0 v(xsense3.tail)={0.80*vdd} v(xsense4.sense)={vdd}
+ v(xsense4.sense_n)=0 v(xsense4.senseb)={vdd} v(xsense4.senseb_n)=0 v(xsense4.so_mid)=0 v(xsense4.son_mid)=0
+ v(xsense4.tail)={0.80*vdd} v(xsense5.sense)={vdd} v(xsense5.sense_n)=0 v(xsense5.senseb)={vdd}
+ v(xsense5.senseb_n)=0 v(xsense5.so_mid)=0 v(xsense5.son_mid)=0 v(xsense5.tail)={0.80*vdd}
+ v(xsense6.sense)={vdd} v(xsense6.sense_n)=0 v(xsense6.senseb)={vdd} v(xsense6.senseb_n)=0
+ v(xsense6.so_mid)=0 v(xsense6.son_mid)=0 v(xsense6.tail)={0.80*vdd} v(xsense7.sense)={vdd}
+ v(xsense7.sense_n)=0 v(xsense7.senseb)={vdd} v(xsense7.senseb_n)=0 v(xsense7.so_mid)=0 v(xsense7.son_mid)=0
+ v(xsense7.tail)={0.80*vdd} v(xsense8.sense)={vdd} v(xsense8.sense_n)=0 v(xsense8.senseb)={vdd}
+ v(xsense8.senseb_n)=0 v(xsense8.so_mid)=0 v(xsense8.son_mid)=0 v(xsense8.tail)={0.80*vdd}
+ v(xsense9.sense)={vdd} v(xsense9.sense_n)=0 v(xsense9.senseb)={vdd} v(xsense9.senseb_n)=0
+ v(xsense9.so_mid)=0 v(xsense9.son_mid)=0 v(xsense9.tail)={0.80*vdd} v(xsense10.sense)={vdd}
+ v(xsense10.sense_n)=0 v(xsense10.senseb)={vdd} v(xsense10.senseb_n)=0 v(xsense10.so_mid)=0
+ v(xsense10.son_mid)=0 v(xsense10.tail)={0.80*vdd} v(xsense11.sense)={vdd} v(xsense11.sense_n)=0
+ v(xsense11.senseb)={vdd} v(xsense11.senseb_n)=0 v(xsense11.so_mid)=0 v(xsense11.son_mid)=0
+ v(xsense11.tail)={0.80*vdd} v(xsense12.sense)={vdd} v(xsense12.sense_n)=0 v(xsense12.senseb)={vdd}
+ v(xsense12.senseb_n)=0 v(xsense12.so_mid)=0 v(xsense12.son_mid)=0 v(xsense12.tail)={0.80*vdd}
+ v(xsense13.sense)={vdd} v(xsense13.sense_n)=0 v(xsense13.senseb)={vdd} v(xsense13.senseb_n)=0
+ v(xsense13.so_mid)=0 v(xsense13.son_mid)=0 v(xsense13.tail)={0.80*vdd} v(xsense14.sense)={vdd}
+ v(xsense14.sense_n)=0 v(xsense14.senseb)={vdd} v(xsense14.senseb_n)=0 v(xsense14.so_mid)=0
+ v(xsense14.son_mid)=0 v(xsense14.tail)={0.80*vdd} v(xsense15.sense)={vdd} v(xsense15.sense_n)=0
+ v(xsense15.senseb)={vdd} v(xsense15.senseb_n)=0 v(xsense15.so_mid)=0 v(xsense15.son_mid)=0
+ v(xsense15.tail)={0.80*vdd}

.tran 20p {t_end}

.control
set filetype=binary
run

* Every vector goes to the raw file, so that the device voltages (measure.stress) reach every net
* of the core as simulated, including nets that a changed core adds.
write wordline.raw

let level = v(vddp)[0]
let half = 0.5*level
let tenth = 0.1*level
let ninety = 0.9*level

* window edges
meas tran t_on1 when v(WLEN)=$&half rise=1
meas tran t_off1 when v(WLEN)=$&half fall=1
meas tran t_on2 when v(WLEN)=$&half rise=2
meas tran t_off2 when v(WLEN)=$&half fall=2
let t_end_run = time[length(time)-1]

* decode, address to predecode settled, and selected wordline rise
meas tran t_address when v(A0)=$&half rise=1
meas tran t_low1 when v(xdecoder.predecode_low1)=$&ninety rise=1
meas tran t_high1 when v(xdecoder.predecode_high1)=$&ninety rise=1
meas tran t_low0 when v(xdecoder.predecode_low0)=$&tenth fall=1
meas tran t_high0 when v(xdecoder.predecode_high0)=$&tenth fall=1
let settle = t_low1
if t_high1 > settle
  let settle = t_high1
end
if t_low0 > settle
  let settle = t_low0
end
if t_high0 > settle
  let settle = t_high0
end
let decode_ns = (settle - t_address)*1e9
meas tran t_select when v(SELN5)=$&half fall=1
meas tran t_wl90 when v(WL5)=$&ninety rise=1
let wl_rise_ns = (t_wl90 - t_select)*1e9
meas tran t_wlr90 when v(WLR)=$&ninety rise=1

* boost
meas tran peak_read max v(WL5) from=$&t_on1 to=$&t_off1
meas tran peak_write max v(WL6) from=$&t_on2 to=$&t_off2
let read_window = (time ge t_on1) * (time le t_off1)
let at_peak = (v(WL5) * read_window ge peak_read - 1e-6) * time
let t_peak_read = vecmax(at_peak)
meas tran t_plate_start1 when v(BOOST)=$&tenth rise=1
meas tran t_plate_start2 when v(BOOST)=$&tenth rise=2
meas tran t_plate1 when v(BOOST)=$&half rise=1
meas tran t_plate2 when v(BOOST)=$&half rise=2
meas tran t_plate_top1 when v(BOOST)=$&ninety rise=1
meas tran t_plate_top2 when v(BOOST)=$&ninety rise=2
let edge_from1 = t_plate_start1 - 0.3n
let edge_from2 = t_plate_start2 - 0.3n
meas tran vb_edge1 min v(VB) from=$&edge_from1 to=$&t_plate_start1
meas tran vb_edge2 min v(VB) from=$&edge_from2 to=$&t_plate_start2
meas tran vb_start1 find v(VB) at=$&t_plate_start1
meas tran vb_start2 find v(VB) at=$&t_plate_start2
meas tran wl_edge1 find v(WL5) at=$&t_plate_start1
let gate_lead = v(xcore.xboost_precharge_gate) - v(VB)
meas tran gate_lead1 min gate_lead from=$&t_plate_start1 to=$&t_plate_top1
meas tran gate_lead2 min gate_lead from=$&t_plate_start2 to=$&t_plate_top2
let vb_low_window = v(VB) - v(vddp)
meas tran vb_low_all min vb_low_window from=0 to=$&t_end_run

* bitline split as the plate passes half swing in the read
let plate_split = 0
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran bl_plate find v(BL$column) at=$&t_plate1
  meas tran blb_plate find v(BLB$column) at=$&t_plate1
  let split = abs(bl_plate - blb_plate)
  if split > plate_split
    let plate_split = split
  end
end

* VB and the plate as the boost select lets the precharge go
meas tran t_release1 when v(SELB)=$&half fall=1
meas tran t_release2 when v(SELB)=$&half fall=2
meas tran vb_release1 find v(VB) at=$&t_release1
meas tran vb_release2 find v(VB) at=$&t_release2
meas tran plate_release1 find v(BOOST) at=$&t_release1
meas tran plate_release2 find v(BOOST) at=$&t_release2

* read order: SAE, STEP, step-down hold
meas tran t_sae when v(SAE)=$&half rise=1
meas tran t_step when v(STEP)=$&half rise=1
let t_hold = t_step + 0.3n
let hold_window = v(WL5) - v(vddp)
meas tran hold_high max hold_window from=$&t_hold to=$&t_off1
meas tran hold_low min hold_window from=$&t_hold to=$&t_off1
meas tran hold_start find hold_window at=$&t_hold
if hold_start > hold_high
  let hold_high = hold_start
end
if hold_start < hold_low
  let hold_low = hold_start
end
meas tran sae_write max v(SAE) from=$&t_on2 to=$&t_end_run
meas tran step_write max v(STEP) from=$&t_on2 to=$&t_end_run

* bitline split at SAE
let split_min = 10
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran bl_at find v(BL$column) at=$&t_sae
  meas tran blb_at find v(BLB$column) at=$&t_sae
  let split = abs(bl_at - blb_at)
  if split < split_min
    let split_min = split
  end
end

* unselected wordlines
* row_max is set out of range before each measure, so a measure that fails cannot pass on the
* previous row's value.
let unselected = 0
foreach row 0 1 2 3 4 7 8 9 10 11 12 13 14 15
  let row_max = 10
  meas tran row_max max v(WL$row) from=0 to=$&t_end_run
  if row_max > unselected
    let unselected = row_max
  end
end
let row_max = 10
meas tran row_max max v(WL6) from=0 to=$&t_on2
if row_max > unselected
  let unselected = row_max
end
let row_max = 10
meas tran row_max max v(WL5) from=$&t_on2 to=$&t_end_run
if row_max > unselected
  let unselected = row_max
end

* deselect order on the write row and the boost end
let pass_gap = v(xcore.xdriver6_pass_gate) - v(VB)
meas tran t_pass_off when pass_gap=-0.1 rise=1 from=$&t_on2
meas tran t_down_on when v(xcore.xdriver6_down)=0.3 rise=1 from=$&t_off2
meas tran t_plate_down1 when v(BOOST)=$&ninety fall=1
meas tran t_plate_low1 when v(BOOST)=$&tenth fall=1
meas tran t_plate_down when v(BOOST)=$&ninety fall=2
meas tran t_plate_low when v(BOOST)=$&tenth fall=2
let precharge_gap = v(xcore.xboost_precharge_gate) - v(VB)
meas tran t_precharge_on when precharge_gap=-0.4 fall=1 from=$&t_off2
meas tran t_gate_low1 when v(xcore.xboost_precharge_gate)=$&tenth fall=1 from=$&t_on1
meas tran t_gate_low2 when v(xcore.xboost_precharge_gate)=$&tenth fall=1 from=$&t_on2

* figures
let wl_peak_v = peak_read
if peak_write > wl_peak_v
  let wl_peak_v = peak_write
end
let lowest_peak = peak_read
if peak_write < lowest_peak
  let lowest_peak = peak_write
end
meas tran pin find v(vdd) at=1n
let wl_boost_mv = (lowest_peak - pin)*1000
let vb_edge_ratio = vb_edge1/level
if vb_edge2/level < vb_edge_ratio
  let vb_edge_ratio = vb_edge2/level
end
let vb_low_mv = vb_low_all*1000
let vb_edge_v = vb_start1
if vb_start2 < vb_edge_v
  let vb_edge_v = vb_start2
end
let precharge_lead_mv = gate_lead1*1000
if gate_lead2 < gate_lead1
  let precharge_lead_mv = gate_lead2*1000
end
let plate_before_wordline_ns = (t_wl90 - t_plate1)*1e9
let split_at_plate_mv = plate_split*1000
let vb_release1_mv = abs(vb_release1 - level)*1000
let vb_release2_mv = abs(vb_release2 - level)*1000
let plate_release1_mv = abs(plate_release1)*1000
let plate_release2_mv = abs(plate_release2)*1000
let plate_fall_ns = (t_plate_low1 - t_plate_down1)*1e9
if (t_plate_low - t_plate_down)*1e9 < plate_fall_ns
  let plate_fall_ns = (t_plate_low - t_plate_down)*1e9
end
let plate_after_gate_ns = (t_plate_down1 - t_gate_low1)*1e9
if (t_plate_down - t_gate_low2)*1e9 < plate_after_gate_ns
  let plate_after_gate_ns = (t_plate_down - t_gate_low2)*1e9
end
let unselected_wl_max_mv = unselected*1000
let t_sae_minus_boost_ns = (t_sae - t_plate1)*1e9
let t_step_minus_peak_ns = (t_step - t_peak_read)*1e9
let step_hold_mv = hold_high*1000
if -hold_low > hold_high
  let step_hold_mv = -hold_low*1000
end
let bl_split_mv = split_min*1000
let wl_edge_ratio = wl_edge1/level
let break_before_make_ns = (t_down_on - t_pass_off)*1e9
let plate_after_pass_ns = (t_plate_down - t_pass_off)*1e9
let precharge_after_plate_ns = (t_precharge_on - t_plate_low)*1e9
let sae_write_v = sae_write
let step_write_v = step_write
echo "wl_peak_v = $&wl_peak_v"
echo "wl_boost_mv = $&wl_boost_mv"
echo "vb_edge_ratio = $&vb_edge_ratio"
echo "vb_edge_v = $&vb_edge_v"
echo "precharge_lead_mv = $&precharge_lead_mv"
echo "plate_before_wordline_ns = $&plate_before_wordline_ns"
echo "split_at_plate_mv = $&split_at_plate_mv"
echo "vb_release_mv = $&vb_release1_mv"
echo "vb_release_mv = $&vb_release2_mv"
echo "plate_release_mv = $&plate_release1_mv"
echo "plate_release_mv = $&plate_release2_mv"
echo "vb_low_mv = $&vb_low_mv"
echo "unselected_wl_max_mv = $&unselected_wl_max_mv"
echo "t_sae_minus_boost_ns = $&t_sae_minus_boost_ns"
echo "t_step_minus_peak_ns = $&t_step_minus_peak_ns"
echo "step_hold_mv = $&step_hold_mv"
echo "bl_split_mv = $&bl_split_mv"
echo "decode_ns = $&decode_ns"
echo "wl_rise_ns = $&wl_rise_ns"
echo "wl_edge_ratio = $&wl_edge_ratio"
echo "break_before_make_ns = $&break_before_make_ns"
echo "plate_after_pass_ns = $&plate_after_pass_ns"
echo "precharge_after_plate_ns = $&precharge_after_plate_ns"
echo "plate_fall_ns = $&plate_fall_ns"
echo "plate_after_gate_ns = $&plate_after_gate_ns"
echo "sae_write_v = $&sae_write_v"
echo "step_write_v = $&step_write_v"
.endc

.end
