Column write and read bench
.include circuits/sram_bitcell.sp
.include circuits/sram_precharge.sp
.include circuits/sram_sense_amp.sp
.include circuits/sram_write_driver.sp
.include circuits/sram_dout.sp

.param tcyc=10n tstart=1n edge=100p wlboost=1.6
.param twlen=0.3n twl=0.6n twin=4n tsae=0.25n

* supplies
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vss vss 0 0
vwlsup wlsup 0 {wlboost}

* one column, row 0 accessed
xc0 bl blb wl vdd vss sram_bitcell
xc1 bl blb vss vdd vss sram_bitcell
xc2 bl blb vss vdd vss sram_bitcell
xc3 bl blb vss vdd vss sram_bitcell
xc4 bl blb vss vdd vss sram_bitcell
xc5 bl blb vss vdd vss sram_bitcell
xc6 bl blb vss vdd vss sram_bitcell
xc7 bl blb vss vdd vss sram_bitcell
xc8 bl blb vss vdd vss sram_bitcell
xc9 bl blb vss vdd vss sram_bitcell
xc10 bl blb vss vdd vss sram_bitcell
xc11 bl blb vss vdd vss sram_bitcell
xc12 bl blb vss vdd vss sram_bitcell
xc13 bl blb vss vdd vss sram_bitcell
xc14 bl blb vss vdd vss sram_bitcell
xc15 bl blb vss vdd vss sram_bitcell
cw_bl bl vss 19.2f
cw_blb blb vss 19.2f

xpre bl blb pren vddp sram_precharge
xsa bl blb sae so son vddp vss sram_sense_amp
xwd bl blb d we wlen vddp vss sram_write_driver
xdout so son iso q vdd vss sram_dout
cq q vss 50f

* wordline buffer on the boosted stand-in
Xwl_p wl wlin wlsup wlsup sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xwl_n wl wlin vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cw_wl wl vss 35f

* controls: write 0, read, write 1, read
vwlin wlsrc 0 pulse({wlboost} 0 {tstart+twl} {edge} {edge} {twin} {tcyc})
rwlin wlsrc wlin 1k
vpren prensrc 0 pulse(0 {vdd} {tstart} {edge} {edge} {twl+twin+0.4n} {tcyc})
rpren prensrc pren 1k
vwlen wlensrc 0 pulse(0 {vdd} {tstart+twlen} {edge} {edge} {twin} {tcyc})
rwlen wlensrc wlen 1k
vwe wesrc 0 pulse(0 {vdd} {tstart} {edge} {edge} {twl+twin+0.3n} {2*tcyc})
rwe wesrc we 1k
vd dsrc 0 pwl(0 0 {tstart+2*tcyc-1n} 0 {tstart+2*tcyc-1n+edge} {vdd})
rd dsrc d 1k
vsae saesrc 0 pulse(0 {vdd} {tstart+tcyc+twl+tsae} {edge} {edge} {twlen+twin+0.2n-twl-tsae} {2*tcyc})
rsae saesrc sae 1k
viso isosrc 0 0
riso isosrc iso 1k

* start from q=1 in the cell and Q=1 at the output, so every step is a transition
.ic v(xc0.q)={vdd} v(xc0.qb)=0 v(q)={vdd} v(xdout.qb)=0
.tran 5p {tstart+4*tcyc}
.save v(bl) v(blb) v(wl) v(sae) v(q) v(pren) v(xc0.q) v(xc0.qb)

.meas tran bl_read0 find v(bl) when v(sae)='vdd/2' rise=1
.meas tran blb_read0 find v(blb) when v(sae)='vdd/2' rise=1
.meas tran bl_read1 find v(bl) when v(sae)='vdd/2' rise=2
.meas tran blb_read1 find v(blb) when v(sae)='vdd/2' rise=2
.meas tran sae_to_q0 trig v(sae) val='vdd/2' rise=1 targ v(q) val='vdd/2' fall=1
.meas tran sae_to_q1 trig v(sae) val='vdd/2' rise=2 targ v(q) val='vdd/2' rise=1
.meas tran wl_write0 when v(wl)='wlboost/2' rise=1
.meas tran flip_write0 when v(xc0.q)=v(xc0.qb) fall=1
.meas tran wl_write1 when v(wl)='wlboost/2' rise=3
.meas tran flip_write1 when v(xc0.q)=v(xc0.qb) rise=1
.meas tran cell_write0 find v(xc0.q) at={tstart+tcyc-0.1n}
.meas tran q_read0 find v(q) at={tstart+2*tcyc-0.1n}
.meas tran cell_write1 find v(xc0.q) at={tstart+3*tcyc-0.1n}
.meas tran q_read1 find v(q) at={tstart+4*tcyc-0.1n}
.meas tran restore_ns trig v(pren) val='vdd/2' fall=3 targ v(blb) val='vdd-0.05' td={tstart+2*tcyc+2n} rise=1
.meas tran bl_split_mv param='1000*min(blb_read0-bl_read0,bl_read1-blb_read1)'
.meas tran sae_to_q_ns param='1e9*max(sae_to_q0,sae_to_q1)'
.meas tran write_ns param='1e9*max(flip_write0-wl_write0,flip_write1-wl_write1)'
.meas tran bit_errors param='(cell_write0>vdd/2)+(q_read0>vdd/2)+(cell_write1<vdd/2)+(q_read1<vdd/2)'
