Read static noise margin of the bitcell at the boosted wordline peak
.include circuits/sram_bitcell.sp
.include circuits/sram_row_decoder.sp
.include circuits/sram_word_driver.sp
.include circuits/sram_boost.sp
.include circuits/sram_wordline.sp
.include circuits/sram_replica.sp

.param edge=100p tpre=0.5n twlen=1n tramp=1.2u

vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vss vss 0 0

* controls from VDD buffers: row 0, a write-type access so no step-down cuts the peak
.subckt control_buffer in out vdd vss
Xfirst_p mid in vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfirst_n mid in vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlast_p out mid vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlast_n out mid vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends control_buffer

vlow low_src 0 0
rlow low_src low 1k
vhigh high_src 0 {vdd}
rhigh high_src high 1k
vwlen wlen_src 0 pwl(0 0 {twlen} 0 {twlen+edge} {vdd})
rwlen wlen_src wlen_in 1k
xbuf_wlen wlen_in wlen vdd vss control_buffer
vpren pren_src 0 pwl(0 0 {tpre} 0 {tpre+edge} {vdd})
rpren pren_src pren_in 1k
xbuf_pren pren_in pren vdd vss control_buffer

* wordline core with its replica and the loads of row 0
* The decoder stays although the address is static. Its 16 NAND3 inputs load WLEN, and without
* them the plate rises about 0.7 ns earlier at ss_cold and the peak moves by about 2 mV.
xdecoder low low low low high high high high wlen seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 seln9 seln10 seln11 seln12 seln13 seln14 seln15 vddp vss sram_row_decoder
xcore seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 seln9 seln10 seln11 seln12 seln13 seln14 seln15 selr selb step low wlr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 boost vb vddp vss sram_wordline
xreplica pren wlen low boost wlr selr selb sae step vddp vss sram_replica
xrow0 vddp vddp wl0 vdd vss sram_bitcell
xrow1 vddp vddp wl0 vdd vss sram_bitcell
xrow2 vddp vddp wl0 vdd vss sram_bitcell
xrow3 vddp vddp wl0 vdd vss sram_bitcell
xrow4 vddp vddp wl0 vdd vss sram_bitcell
xrow5 vddp vddp wl0 vdd vss sram_bitcell
xrow6 vddp vddp wl0 vdd vss sram_bitcell
xrow7 vddp vddp wl0 vdd vss sram_bitcell
xrow8 vddp vddp wl0 vdd vss sram_bitcell
xrow9 vddp vddp wl0 vdd vss sram_bitcell
xrow10 vddp vddp wl0 vdd vss sram_bitcell
xrow11 vddp vddp wl0 vdd vss sram_bitcell
xrow12 vddp vddp wl0 vdd vss sram_bitcell
xrow13 vddp vddp wl0 vdd vss sram_bitcell
xrow14 vddp vddp wl0 vdd vss sram_bitcell
xrow15 vddp vddp wl0 vdd vss sram_bitcell
cw_wl0 wl0 vss 16f

* half-cell sweeps of one more cell: its wordline is set to the measured peak
vwl wl_cell 0 0
xcell vddp vddp wl_cell vdd vss sram_bitcell
vforce force 0 pwl(0 0 {tramp} {vdd})
rforce_qb force xcell.qb 1m
rforce_q force xcell.q 1e15

.save v(vddp) v(wl0) v(boost) v(force) v(xcell.q) v(xcell.qb)

.control
setplot const
let q_half = 0
let plate_time = 0

* boost transient
* WLEN stays high to the end of the run, so a slow plate is never cut off by the window. The
* sweeps run only if the plate rose at least 1 ns before the end, so a late or missing boost
* fails the run instead of measuring an unboosted wordline.
tran 10p 10n 0 50p
let plate_half = 0.5 * v(vddp)[0]
let latest = 9n
meas tran t_plate when v(boost)=$&plate_half rise=1
let plate_time = t_plate
meas tran wl_peak_v max v(wl0)
set peak = $&wl_peak_v

if plate_time > 0 & plate_time < latest
  * butterfly at that wordline level, bitlines at VDDP
  * The core is held idle and each half is swept by a slow ramp, because a DC sweep of the
  * whole deck falls back to gmin stepping at every point and takes minutes.
  alter vwl dc = $peak
  alter @vwlen[pwl] = [ 0 0 1e-9 0 ]
  alter @vpren[pwl] = [ 0 0 1e-9 0 ]
  * Steps of up to 10 ns are allowed on the flat parts of the curves, and linearize still gives a
  * point every 5 ns. The margin moves by under 0.2 mV against steps of at most 5 ns.
  tran 5n 1.2u 0 10n
  linearize v(force) v(xcell.q)
  let q_half = v(xcell.q)
  alter rforce_qb 1e15
  alter rforce_q 1m
  tran 5n 1.2u 0 10n
  linearize v(force) v(xcell.qb)
  let q_out = q_half
  let qb_out = v(xcell.qb)
  setscale force
  set wr_singlescale
  set wr_vecnames
  wrdata snm_butterfly.txt q_out qb_out
else
  echo "snm: the plate did not rise by 9 ns, so the peak is not in the run"
end
.endc
