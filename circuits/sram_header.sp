* sram_header: periphery power switch with VDDP decap
.subckt sram_header HDRN VDD VDDP VSS
* L = 0.18 leaks 40 nA off at ff_hot where L = 0.15 would leak 10 uA.
* switch
Xswitch0 VDDP HDRN VDD VDD sky130_fd_pr__pfet_01v8 W=100 L=0.18 ad=29 as=29 pd=200.6 ps=200.6 $ 24 segments make 2.4 mm, 6.5 ohm on at ss_cold for 20 mV under a 3 mA burst
Xswitch1 VDDP HDRN VDD VDD sky130_fd_pr__pfet_01v8 W=100 L=0.18 ad=29 as=29 pd=200.6 ps=200.6 $ same as Xswitch0
Xswitch2 VDDP HDRN VDD VDD sky130_fd_pr__pfet_01v8 W=100 L=0.18 ad=29 as=29 pd=200.6 ps=200.6 $ same as Xswitch0
Xswitch3 VDDP HDRN VDD VDD sky130_fd_pr__pfet_01v8 W=100 L=0.18 ad=29 as=29 pd=200.6 ps=200.6 $ same as Xswitch0
Xswitch4 VDDP HDRN VDD VDD sky130_fd_pr__pfet_01v8 W=100 L=0.18 ad=29 as=29 pd=200.6 ps=200.6 $ same as Xswitch0
Xswitch5 VDDP HDRN VDD VDD sky130_fd_pr__pfet_01v8 W=100 L=0.18 ad=29 as=29 pd=200.6 ps=200.6 $ same as Xswitch0
Xswitch6 VDDP HDRN VDD VDD sky130_fd_pr__pfet_01v8 W=100 L=0.18 ad=29 as=29 pd=200.6 ps=200.6 $ same as Xswitch0
Xswitch7 VDDP HDRN VDD VDD sky130_fd_pr__pfet_01v8 W=100 L=0.18 ad=29 as=29 pd=200.6 ps=200.6 $ same as Xswitch0
Xswitch8 VDDP HDRN VDD VDD sky130_fd_pr__pfet_01v8 W=100 L=0.18 ad=29 as=29 pd=200.6 ps=200.6 $ same as Xswitch0
Xswitch9 VDDP HDRN VDD VDD sky130_fd_pr__pfet_01v8 W=100 L=0.18 ad=29 as=29 pd=200.6 ps=200.6 $ same as Xswitch0
Xswitch10 VDDP HDRN VDD VDD sky130_fd_pr__pfet_01v8 W=100 L=0.18 ad=29 as=29 pd=200.6 ps=200.6 $ same as Xswitch0
Xswitch11 VDDP HDRN VDD VDD sky130_fd_pr__pfet_01v8 W=100 L=0.18 ad=29 as=29 pd=200.6 ps=200.6 $ same as Xswitch0
Xswitch12 VDDP HDRN VDD VDD sky130_fd_pr__pfet_01v8 W=100 L=0.18 ad=29 as=29 pd=200.6 ps=200.6 $ same as Xswitch0
Xswitch13 VDDP HDRN VDD VDD sky130_fd_pr__pfet_01v8 W=100 L=0.18 ad=29 as=29 pd=200.6 ps=200.6 $ same as Xswitch0
Xswitch14 VDDP HDRN VDD VDD sky130_fd_pr__pfet_01v8 W=100 L=0.18 ad=29 as=29 pd=200.6 ps=200.6 $ same as Xswitch0
Xswitch15 VDDP HDRN VDD VDD sky130_fd_pr__pfet_01v8 W=100 L=0.18 ad=29 as=29 pd=200.6 ps=200.6 $ same as Xswitch0
Xswitch16 VDDP HDRN VDD VDD sky130_fd_pr__pfet_01v8 W=100 L=0.18 ad=29 as=29 pd=200.6 ps=200.6 $ same as Xswitch0
Xswitch17 VDDP HDRN VDD VDD sky130_fd_pr__pfet_01v8 W=100 L=0.18 ad=29 as=29 pd=200.6 ps=200.6 $ same as Xswitch0
Xswitch18 VDDP HDRN VDD VDD sky130_fd_pr__pfet_01v8 W=100 L=0.18 ad=29 as=29 pd=200.6 ps=200.6 $ same as Xswitch0
Xswitch19 VDDP HDRN VDD VDD sky130_fd_pr__pfet_01v8 W=100 L=0.18 ad=29 as=29 pd=200.6 ps=200.6 $ same as Xswitch0
Xswitch20 VDDP HDRN VDD VDD sky130_fd_pr__pfet_01v8 W=100 L=0.18 ad=29 as=29 pd=200.6 ps=200.6 $ same as Xswitch0
Xswitch21 VDDP HDRN VDD VDD sky130_fd_pr__pfet_01v8 W=100 L=0.18 ad=29 as=29 pd=200.6 ps=200.6 $ same as Xswitch0
Xswitch22 VDDP HDRN VDD VDD sky130_fd_pr__pfet_01v8 W=100 L=0.18 ad=29 as=29 pd=200.6 ps=200.6 $ same as Xswitch0
Xswitch23 VDDP HDRN VDD VDD sky130_fd_pr__pfet_01v8 W=100 L=0.18 ad=29 as=29 pd=200.6 ps=200.6 $ same as Xswitch0

* decap
* The bottom plate sits on VDDP, so its parasitic to the substrate adds to the decap.
Xdecap VSS VDDP sky130_fd_pr__cap_mim_m3_1 W=50 L=50 $ 5 pF takes the edges the switch is too slow for
cbottom VDDP VSS 0.6p
.ends sram_header
