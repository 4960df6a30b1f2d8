Sense amplifier input offset, one mismatch sample
.include circuits/sram_sense_amp.sp
.include circuits/sram_dout.sp

.param vdiff=0 vdrop=50m edge=100p tbl=1n tsae=1.5n

vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vss vss 0 0

* bitlines leave the precharge level with a split of vdiff (BL above BLB for vdiff > 0)
vbl blsrc 0 pwl(0 {vdd} {tbl} {vdd} {tbl+edge} {vdd-vdrop+vdiff/2})
vblb blbsrc 0 pwl(0 {vdd} {tbl} {vdd} {tbl+edge} {vdd-vdrop-vdiff/2})
rbl blsrc bl 1k
rblb blbsrc blb 1k
cw_bl bl vss 30f
cw_blb blb vss 30f

vsae saesrc 0 pwl(0 0 {tsae} 0 {tsae+edge} {vdd})
rsae saesrc sae 1k
viso iso 0 0

xsa bl blb sae so son vddp vss sram_sense_amp
xdout so son iso q vdd vss sram_dout
cq q vss 50f

.control
setplot const
let lower = -0.1
let upper = 0.1
let out_lower = 0
let out_upper = 0
let out_middle = 0
let middle = 0
let step = 0
let offset = 0

* the bracket ends must resolve opposite ways
alterparam vdiff = $&lower
reset
tran 5p 3n
let out_lower = v(so)[length(v(so)) - 1] - v(son)[length(v(son)) - 1]
alterparam vdiff = $&upper
reset
tran 5p 3n
let out_upper = v(so)[length(v(so)) - 1] - v(son)[length(v(son)) - 1]
echo "bracket: $&out_lower at $&lower, $&out_upper at $&upper"

if out_lower < -0.5 & out_upper > 0.5
  while step < 10
    let middle = (lower + upper) / 2
    alterparam vdiff = $&middle
    reset
    tran 5p 3n
    let out_middle = v(so)[length(v(so)) - 1] - v(son)[length(v(son)) - 1]
    if out_middle > 0
      let upper = middle
    else
      let lower = middle
    end
    let step = step + 1
  end
  let offset = 500 * (lower + upper)
  echo "offset_mv = $&offset"
else
  echo "sa_offset: the bracket did not resolve both ways"
end
.endc
