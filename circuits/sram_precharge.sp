* sram_precharge: bitline precharge and equalize on VDDP
.subckt sram_precharge BL BLB PREN VDDP
Xpre_bl BL PREN VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ full-swing restore in 1.8 ns at ss_cold
Xpre_blb BLB PREN VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches Xpre_bl
Xeq BL PREN BLB VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evens out the last few mV between the sides
.ends sram_precharge
