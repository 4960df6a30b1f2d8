Column read with mismatch: row 5 on four full columns, SAE from the replica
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
* The address moves from row 10 to row 5, so every address bit switches. The run ends where the
* macro closes the window, 10 ns after the sequencer's outputs move, which leaves Q its whole
* budget after SAE at every corner.
.param t0={tlogic*1e-9} edge=0.1n
.param t_on={t0+1n} t_end={t0+10n}

* sources, 1 kohm each, into the buffers
va0 a0_source 0 pwl(0 0 {t0} 0 {t0+edge} {vdd})
ra0 a0_source a0_in 1k
xbuffer_a0 a0_in A0 vdd 0 source_buffer
van0 an0_source 0 pwl(0 {vdd} {t0} {vdd} {t0+edge} 0)
ran0 an0_source an0_in 1k
xbuffer_an0 an0_in AN0 vdd 0 source_buffer
va1 a1_source 0 pwl(0 {vdd} {t0} {vdd} {t0+edge} 0)
ra1 a1_source a1_in 1k
xbuffer_a1 a1_in A1 vdd 0 source_buffer
van1 an1_source 0 pwl(0 0 {t0} 0 {t0+edge} {vdd})
ran1 an1_source an1_in 1k
xbuffer_an1 an1_in AN1 vdd 0 source_buffer
va2 a2_source 0 pwl(0 0 {t0} 0 {t0+edge} {vdd})
ra2 a2_source a2_in 1k
xbuffer_a2 a2_in A2 vdd 0 source_buffer
van2 an2_source 0 pwl(0 {vdd} {t0} {vdd} {t0+edge} 0)
ran2 an2_source an2_in 1k
xbuffer_an2 an2_in AN2 vdd 0 source_buffer
va3 a3_source 0 pwl(0 {vdd} {t0} {vdd} {t0+edge} 0)
ra3 a3_source a3_in 1k
xbuffer_a3 a3_in A3 vdd 0 source_buffer
van3 an3_source 0 pwl(0 0 {t0} 0 {t0+edge} {vdd})
ran3 an3_source an3_in 1k
xbuffer_an3 an3_in AN3 vdd 0 source_buffer
vwlen wlen_source 0 pwl(0 0 {t_on} 0 {t_on+edge} {vdd})
rwlen wlen_source wlen_in 1k
xbuffer_wlen wlen_in WLEN vdd 0 source_buffer
vrd rd_source 0 pwl(0 0 {t0} 0 {t0+edge} {vdd})
rrd rd_source rd_in 1k
xbuffer_rd rd_in RD vdd 0 source_buffer
vpren pren_source 0 pwl(0 0 {t0} 0 {t0+edge} {vdd})
rpren pren_source pren_in 1k
xbuffer_pren pren_in PREN vdd 0 source_buffer
vlow low_source 0 0
rlow low_source low_in 1k
xbuffer_low low_in LOW vdd 0 source_buffer

* decoder, core and replica
xdecoder A0 A1 A2 A3 AN0 AN1 AN2 AN3 WLEN SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8 SELN9 SELN10 SELN11 SELN12 SELN13 SELN14 SELN15 vddp 0 sram_row_decoder
xcore SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8 SELN9 SELN10 SELN11 SELN12 SELN13 SELN14 SELN15 SELR STEP LOW WLR WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BOOST VB vddp 0 sram_wordline
xreplica PREN WLEN RD BOOST WLR SELR SAE STEP vddp 0 sram_replica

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
* Row 5 holds 0 1 0 1 on the full columns. Their other cells hold the opposite value, so their
* leakage pulls on the bitline that must stay high, and Q starts opposite to the data, so every
* read has to move it. Without uic the presets set the operating point and are then released.
.ic v(xcell0_0.q)={vdd} v(xcell1_0.q)={vdd} v(xcell2_0.q)={vdd} v(xcell3_0.q)={vdd} v(xcell4_0.q)={vdd} v(xcell5_0.q)=0 v(xcell6_0.q)={vdd} v(xcell7_0.q)={vdd}
.ic v(xcell8_0.q)={vdd} v(xcell9_0.q)={vdd} v(xcell10_0.q)={vdd} v(xcell11_0.q)={vdd} v(xcell12_0.q)={vdd} v(xcell13_0.q)={vdd} v(xcell14_0.q)={vdd} v(xcell15_0.q)={vdd}
.ic v(xcell0_1.q)=0 v(xcell1_1.q)=0 v(xcell2_1.q)=0 v(xcell3_1.q)=0 v(xcell4_1.q)=0 v(xcell5_1.q)={vdd} v(xcell6_1.q)=0 v(xcell7_1.q)=0
.ic v(xcell8_1.q)=0 v(xcell9_1.q)=0 v(xcell10_1.q)=0 v(xcell11_1.q)=0 v(xcell12_1.q)=0 v(xcell13_1.q)=0 v(xcell14_1.q)=0 v(xcell15_1.q)=0
.ic v(xcell0_2.q)={vdd} v(xcell1_2.q)={vdd} v(xcell2_2.q)={vdd} v(xcell3_2.q)={vdd} v(xcell4_2.q)={vdd} v(xcell5_2.q)=0 v(xcell6_2.q)={vdd} v(xcell7_2.q)={vdd}
.ic v(xcell8_2.q)={vdd} v(xcell9_2.q)={vdd} v(xcell10_2.q)={vdd} v(xcell11_2.q)={vdd} v(xcell12_2.q)={vdd} v(xcell13_2.q)={vdd} v(xcell14_2.q)={vdd} v(xcell15_2.q)={vdd}
.ic v(xcell0_3.q)=0 v(xcell1_3.q)=0 v(xcell2_3.q)=0 v(xcell3_3.q)=0 v(xcell4_3.q)=0 v(xcell5_3.q)={vdd} v(xcell6_3.q)=0 v(xcell7_3.q)=0
.ic v(xcell8_3.q)=0 v(xcell9_3.q)=0 v(xcell10_3.q)=0 v(xcell11_3.q)=0 v(xcell12_3.q)=0 v(xcell13_3.q)=0 v(xcell14_3.q)=0 v(xcell15_3.q)=0
.ic v(xcell5_4.q)=0 v(xcell5_5.q)={vdd} v(xcell5_6.q)=0 v(xcell5_7.q)={vdd} v(xcell5_8.q)=0 v(xcell5_9.q)={vdd} v(xcell5_10.q)=0 v(xcell5_11.q)={vdd} v(xcell5_12.q)=0 v(xcell5_13.q)={vdd} v(xcell5_14.q)=0 v(xcell5_15.q)={vdd}
.ic v(Q0)={vdd} v(Q1)=0 v(Q2)={vdd} v(Q3)=0

.save v(vddp) v(SAE) v(BL0) v(BLB0) v(SO0) v(SON0) v(Q0) v(BL1) v(BLB1) v(SO1) v(SON1) v(Q1)
.save v(BL2) v(BLB2) v(SO2) v(SON2) v(Q2) v(BL3) v(BLB3) v(SO3) v(SON3) v(Q3) v(xcell5_0.q) v(xcell5_1.q) v(xcell5_2.q) v(xcell5_3.q)
.tran 20p {t_end}

.control
run
rusage time
let last = length(time) - 1
let level = v(vddp)[0]
let half = 0.5 * level

* split at SAE, towards the stored value
let sae_time = 0
meas tran t_sae when v(SAE)=$&half rise=1
let sae_time = t_sae
let split_min = 10
if sae_time > 0
  meas tran high0 find v(BLB0) at=$&t_sae
  meas tran low0 find v(BL0) at=$&t_sae
  if high0 - low0 < split_min
    let split_min = high0 - low0
  end
  meas tran high1 find v(BL1) at=$&t_sae
  meas tran low1 find v(BLB1) at=$&t_sae
  if high1 - low1 < split_min
    let split_min = high1 - low1
  end
  meas tran high2 find v(BLB2) at=$&t_sae
  meas tran low2 find v(BL2) at=$&t_sae
  if high2 - low2 < split_min
    let split_min = high2 - low2
  end
  meas tran high3 find v(BL3) at=$&t_sae
  meas tran low3 find v(BLB3) at=$&t_sae
  if high3 - low3 < split_min
    let split_min = high3 - low3
  end
  let split_mv = split_min * 1000
  echo "split_mv = $&split_mv"
else
  echo "column_read: SAE never rose"
end

* sense amplifier outputs, Q and the read cells at the end
* A read counts as wrong unless the right output of the pair fell, the other stayed high and
* Q moved to the stored value. Outputs that never resolved count as wrong too.
let wrong = 0
let flipped = 0
let wrong = wrong + ((v(SO0)[last] gt half) | (v(SON0)[last] lt half) | (v(Q0)[last] gt half))
let flipped = flipped + (v(xcell5_0.q)[last] gt half)
let wrong = wrong + ((v(SON1)[last] gt half) | (v(SO1)[last] lt half) | (v(Q1)[last] lt half))
let flipped = flipped + (v(xcell5_1.q)[last] lt half)
let wrong = wrong + ((v(SO2)[last] gt half) | (v(SON2)[last] lt half) | (v(Q2)[last] gt half))
let flipped = flipped + (v(xcell5_2.q)[last] gt half)
let wrong = wrong + ((v(SON3)[last] gt half) | (v(SO3)[last] lt half) | (v(Q3)[last] lt half))
let flipped = flipped + (v(xcell5_3.q)[last] lt half)

let wrong_reads = wrong
let flipped_cells = flipped
echo "wrong_reads = $&wrong_reads"
echo "flipped_cells = $&flipped_cells"
.endc

.end
