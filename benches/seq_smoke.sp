.title sram_sequencer smoke test at 50 MHz
.include circuits/sram_sequencer.sp

* supplies
vdd vdd 0 {vdd}

* clock and reset
vclk clk_src 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
rclk clk_src CLK 1k
vrstn rstn_src 0 pwl(0 0 15n 0 15.05n {vdd})
rrstn rstn_src RSTN 1k

* stimulus
vcen cen_src 0 pwl(0n 0 105n 0 105.05n {vdd} 125n {vdd} 125.05n 0 165n 0 165.05n {vdd} 185n {vdd} 185.05n 0 285n 0 285.05n {vdd} 345n {vdd} 345.05n 0 425n 0 425.05n {vdd})
rcen cen_src CEN 1k
vwen wen_src 0 pwl(0n {vdd} 65n {vdd} 65.05n 0 85n 0 85.05n {vdd} 125n {vdd} 125.05n 0 165n 0 165.05n {vdd} 345n {vdd} 345.05n 0 365n 0 365.05n {vdd})
rwen wen_src WEN 1k
va0 a0_src 0 pwl(0n 0 65n 0 65.05n {vdd} 85n {vdd} 85.05n 0 125n 0 125.05n {vdd} 285n {vdd} 285.05n 0 365n 0 365.05n {vdd} 405n {vdd} 405.05n 0)
ra0 a0_src A0 1k
va1 a1_src 0 pwl(0n 0 85n 0 85.05n {vdd} 285n {vdd} 285.05n 0 345n 0 345.05n {vdd} 365n {vdd} 365.05n 0)
ra1 a1_src A1 1k
va2 a2_src 0 pwl(0n 0 65n 0 65.05n {vdd} 85n {vdd} 85.05n 0 145n 0 145.05n {vdd} 165n {vdd} 165.05n 0 185n 0 185.05n {vdd} 285n {vdd} 285.05n 0 345n 0 345.05n {vdd} 365n {vdd} 365.05n 0 405n 0 405.05n {vdd})
ra2 a2_src A2 1k
va3 a3_src 0 pwl(0n 0 85n 0 85.05n {vdd} 125n {vdd} 125.05n 0 185n 0 185.05n {vdd} 285n {vdd} 285.05n 0 365n 0 365.05n {vdd})
ra3 a3_src A3 1k
vd0 d0_src 0 pwl(0n 0 65n 0 65.05n {vdd} 85n {vdd} 85.05n 0 105n 0 105.05n {vdd} 125n {vdd} 125.05n 0 145n 0 145.05n {vdd} 165n {vdd} 165.05n 0 185n 0 185.05n {vdd} 285n {vdd} 285.05n 0)
rd0 d0_src D0 1k
vd1 d1_src 0 pwl(0n 0 65n 0 65.05n {vdd} 85n {vdd} 85.05n 0 105n 0 105.05n {vdd} 125n {vdd} 125.05n 0 145n 0 145.05n {vdd} 165n {vdd} 165.05n 0 185n 0 185.05n {vdd} 285n {vdd} 285.05n 0)
rd1 d1_src D1 1k
vd2 d2_src 0 pwl(0n 0 105n 0 105.05n {vdd} 285n {vdd} 285.05n 0 345n 0 345.05n {vdd} 425n {vdd} 425.05n 0)
rd2 d2_src D2 1k
vd3 d3_src 0 pwl(0n 0 105n 0 105.05n {vdd} 285n {vdd} 285.05n 0)
rd3 d3_src D3 1k
vd4 d4_src 0 pwl(0n 0 105n 0 105.05n {vdd} 285n {vdd} 285.05n 0 345n 0 345.05n {vdd} 425n {vdd} 425.05n 0)
rd4 d4_src D4 1k
vd5 d5_src 0 pwl(0n 0 105n 0 105.05n {vdd} 285n {vdd} 285.05n 0 345n 0 345.05n {vdd} 425n {vdd} 425.05n 0)
rd5 d5_src D5 1k
vd6 d6_src 0 pwl(0n 0 65n 0 65.05n {vdd} 85n {vdd} 85.05n 0 105n 0 105.05n {vdd} 125n {vdd} 125.05n 0 145n 0 145.05n {vdd} 165n {vdd} 165.05n 0 185n 0 185.05n {vdd} 285n {vdd} 285.05n 0)
rd6 d6_src D6 1k
vd7 d7_src 0 pwl(0n 0 65n 0 65.05n {vdd} 85n {vdd} 85.05n 0 105n 0 105.05n {vdd} 125n {vdd} 125.05n 0 145n 0 145.05n {vdd} 165n {vdd} 165.05n 0 185n 0 185.05n {vdd} 285n {vdd} 285.05n 0)
rd7 d7_src D7 1k
vd8 d8_src 0 pwl(0n 0 65n 0 65.05n {vdd} 85n {vdd} 85.05n 0 105n 0 105.05n {vdd} 125n {vdd} 125.05n 0 145n 0 145.05n {vdd} 165n {vdd} 165.05n 0 185n 0 185.05n {vdd} 285n {vdd} 285.05n 0)
rd8 d8_src D8 1k
vd9 d9_src 0 pwl(0n 0 105n 0 105.05n {vdd} 285n {vdd} 285.05n 0 345n 0 345.05n {vdd} 425n {vdd} 425.05n 0)
rd9 d9_src D9 1k
vd10 d10_src 0 pwl(0n 0 65n 0 65.05n {vdd} 85n {vdd} 85.05n 0 105n 0 105.05n {vdd} 125n {vdd} 125.05n 0 145n 0 145.05n {vdd} 165n {vdd} 165.05n 0 185n 0 185.05n {vdd} 285n {vdd} 285.05n 0)
rd10 d10_src D10 1k
vd11 d11_src 0 pwl(0n 0 105n 0 105.05n {vdd} 285n {vdd} 285.05n 0)
rd11 d11_src D11 1k
vd12 d12_src 0 pwl(0n 0 105n 0 105.05n {vdd} 285n {vdd} 285.05n 0 345n 0 345.05n {vdd} 425n {vdd} 425.05n 0)
rd12 d12_src D12 1k
vd13 d13_src 0 pwl(0n 0 65n 0 65.05n {vdd} 85n {vdd} 85.05n 0 105n 0 105.05n {vdd} 125n {vdd} 125.05n 0 145n 0 145.05n {vdd} 165n {vdd} 165.05n 0 185n 0 185.05n {vdd} 285n {vdd} 285.05n 0)
rd13 d13_src D13 1k
vd14 d14_src 0 pwl(0n 0 105n 0 105.05n {vdd} 285n {vdd} 285.05n 0)
rd14 d14_src D14 1k
vd15 d15_src 0 pwl(0n 0 65n 0 65.05n {vdd} 85n {vdd} 85.05n 0 105n 0 105.05n {vdd} 125n {vdd} 125.05n 0 145n 0 145.05n {vdd} 165n {vdd} 165.05n 0 185n 0 185.05n {vdd} 285n {vdd} 285.05n 0)
rd15 d15_src D15 1k
vsleep sleep_src 0 pwl(0n 0 125n 0 125.05n {vdd} 225n {vdd} 225.05n 0 285n 0 285.05n {vdd} 325n {vdd} 325.05n 0 365n 0 365.05n {vdd} 385n {vdd} 385.05n 0 425n 0 425.05n {vdd} 485n {vdd} 485.05n 0 505n 0 505.05n {vdd})
rsleep sleep_src SLEEP 1k

* sequencer
xseq CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4
+ D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 SLEEP RSTN
+ AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9
+ DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 WLEN PREN WE RD CLAMP ISO HDRN READY vdd 0 sram_sequencer

* loads
cl_aq0 AQ0 0 5f
cl_aq1 AQ1 0 5f
cl_aq2 AQ2 0 5f
cl_aq3 AQ3 0 5f
cl_dq0 DQ0 0 5f
cl_dq1 DQ1 0 5f
cl_dq2 DQ2 0 5f
cl_dq3 DQ3 0 5f
cl_dq4 DQ4 0 5f
cl_dq5 DQ5 0 5f
cl_dq6 DQ6 0 5f
cl_dq7 DQ7 0 5f
cl_dq8 DQ8 0 5f
cl_dq9 DQ9 0 5f
cl_dq10 DQ10 0 5f
cl_dq11 DQ11 0 5f
cl_dq12 DQ12 0 5f
cl_dq13 DQ13 0 5f
cl_dq14 DQ14 0 5f
cl_dq15 DQ15 0 5f
cl_wlen WLEN 0 5f
cl_pren PREN 0 5f
cl_we WE 0 5f
cl_rd RD 0 5f
cl_clamp CLAMP 0 5f
cl_iso ISO 0 5f
cl_hdrn HDRN 0 5f
cl_ready READY 0 5f

.tran 10p 540n

* timing
.meas tran clk_to_wlen trig v(CLK) val={0.5*vdd} rise=4 targ v(WLEN) val={0.5*vdd} rise=1
.meas tran clk_to_wlen_ns param='clk_to_wlen*1e9'
.meas tran clk_to_wlen_fall trig v(CLK) val={0.5*vdd} fall=4 targ v(WLEN) val={0.5*vdd} fall=1
.meas tran clk_to_wlen_fall_ns param='clk_to_wlen_fall*1e9'
.meas tran clk_to_pren trig v(CLK) val={0.5*vdd} rise=4 targ v(PREN) val={0.5*vdd} rise=1
.meas tran clk_to_pren_ns param='clk_to_pren*1e9'
.meas tran clk_to_we trig v(CLK) val={0.5*vdd} rise=4 targ v(WE) val={0.5*vdd} rise=1
.meas tran clk_to_we_ns param='clk_to_we*1e9'
.meas tran wlen_width trig v(WLEN) val={0.5*vdd} rise=1 targ v(WLEN) val={0.5*vdd} fall=1
.meas tran wlen_width_ns param='wlen_width*1e9'
.meas tran wake trig v(SLEEP) val={0.5*vdd} fall=1 targ v(WLEN) val={0.5*vdd} rise=4
.meas tran wake_ns param='wake*1e9'

* windows counted by area
.meas tran wlen_area integ v(WLEN) from=0 to=540n
.meas tran wlen_windows param='wlen_area/(vdd*10n)'
.meas tran we_area integ v(WE) from=0 to=540n
.meas tran we_cycles param='we_area/(vdd*20n)'
.meas tran rd_area integ v(RD) from=0 to=540n
.meas tran rd_cycles param='rd_area/(vdd*20n)'

* reset, then wake to ready
.meas tran hdrn_reset find v(HDRN) at=8n
.meas tran clamp_reset find v(CLAMP) at=8n
.meas tran iso_reset find v(ISO) at=8n
.meas tran ready_reset find v(READY) at=8n
.meas tran pren_reset find v(PREN) at=8n
.meas tran wlen_reset find v(WLEN) at=8n
.meas tran hdrn_e1h find v(HDRN) at=35n
.meas tran clamp_e1h find v(CLAMP) at=35n
.meas tran iso_e1h find v(ISO) at=35n
.meas tran ready_e1h find v(READY) at=35n
.meas tran pren_e1h find v(PREN) at=35n
.meas tran clamp_e2h find v(CLAMP) at=55n
.meas tran iso_e2h find v(ISO) at=55n
.meas tran ready_e2h find v(READY) at=55n
.meas tran wlen_e2h find v(WLEN) at=55n

* write, read, idle
.meas tran wlen_e3h find v(WLEN) at=75n
.meas tran pren_e3h find v(PREN) at=75n
.meas tran we_e3h find v(WE) at=75n
.meas tran rd_e3h find v(RD) at=75n
.meas tran wlen_e3l find v(WLEN) at=85n
.meas tran pren_e3l find v(PREN) at=85n
.meas tran we_e3l find v(WE) at=85n
.meas tran aq0_e3 find v(AQ0) at=75n
.meas tran aq1_e3 find v(AQ1) at=75n
.meas tran aq2_e3 find v(AQ2) at=75n
.meas tran aq3_e3 find v(AQ3) at=75n
.meas tran aq_e3 param='(aq0_e3 > 0.5*vdd)*1 + (aq1_e3 > 0.5*vdd)*2 + (aq2_e3 > 0.5*vdd)*4 + (aq3_e3 > 0.5*vdd)*8'
.meas tran dq0_e3 find v(DQ0) at=75n
.meas tran dq1_e3 find v(DQ1) at=75n
.meas tran dq2_e3 find v(DQ2) at=75n
.meas tran dq3_e3 find v(DQ3) at=75n
.meas tran dq4_e3 find v(DQ4) at=75n
.meas tran dq5_e3 find v(DQ5) at=75n
.meas tran dq6_e3 find v(DQ6) at=75n
.meas tran dq7_e3 find v(DQ7) at=75n
.meas tran dq8_e3 find v(DQ8) at=75n
.meas tran dq9_e3 find v(DQ9) at=75n
.meas tran dq10_e3 find v(DQ10) at=75n
.meas tran dq11_e3 find v(DQ11) at=75n
.meas tran dq12_e3 find v(DQ12) at=75n
.meas tran dq13_e3 find v(DQ13) at=75n
.meas tran dq14_e3 find v(DQ14) at=75n
.meas tran dq15_e3 find v(DQ15) at=75n
.meas tran dq_e3 param='(dq0_e3 > 0.5*vdd)*1 + (dq1_e3 > 0.5*vdd)*2 + (dq2_e3 > 0.5*vdd)*4 + (dq3_e3 > 0.5*vdd)*8 + (dq4_e3 > 0.5*vdd)*16 + (dq5_e3 > 0.5*vdd)*32 + (dq6_e3 > 0.5*vdd)*64 + (dq7_e3 > 0.5*vdd)*128 + (dq8_e3 > 0.5*vdd)*256 + (dq9_e3 > 0.5*vdd)*512 + (dq10_e3 > 0.5*vdd)*1024 + (dq11_e3 > 0.5*vdd)*2048 + (dq12_e3 > 0.5*vdd)*4096 + (dq13_e3 > 0.5*vdd)*8192 + (dq14_e3 > 0.5*vdd)*16384 + (dq15_e3 > 0.5*vdd)*32768'
.meas tran wlen_e4h find v(WLEN) at=95n
.meas tran we_e4h find v(WE) at=95n
.meas tran rd_e4h find v(RD) at=95n
.meas tran aq0_e4 find v(AQ0) at=95n
.meas tran aq1_e4 find v(AQ1) at=95n
.meas tran aq2_e4 find v(AQ2) at=95n
.meas tran aq3_e4 find v(AQ3) at=95n
.meas tran aq_e4 param='(aq0_e4 > 0.5*vdd)*1 + (aq1_e4 > 0.5*vdd)*2 + (aq2_e4 > 0.5*vdd)*4 + (aq3_e4 > 0.5*vdd)*8'
.meas tran wlen_e5h find v(WLEN) at=115n
.meas tran we_e5h find v(WE) at=115n
.meas tran rd_e5h find v(RD) at=115n
.meas tran aq0_e5 find v(AQ0) at=115n
.meas tran aq1_e5 find v(AQ1) at=115n
.meas tran aq2_e5 find v(AQ2) at=115n
.meas tran aq3_e5 find v(AQ3) at=115n
.meas tran aq_e5 param='(aq0_e5 > 0.5*vdd)*1 + (aq1_e5 > 0.5*vdd)*2 + (aq2_e5 > 0.5*vdd)*4 + (aq3_e5 > 0.5*vdd)*8'

* write with sleep, entry, asleep
.meas tran wlen_e6h find v(WLEN) at=135n
.meas tran we_e6h find v(WE) at=135n
.meas tran ready_e6h find v(READY) at=135n
.meas tran clamp_e6h find v(CLAMP) at=135n
.meas tran dq0_e6 find v(DQ0) at=135n
.meas tran dq1_e6 find v(DQ1) at=135n
.meas tran dq2_e6 find v(DQ2) at=135n
.meas tran dq3_e6 find v(DQ3) at=135n
.meas tran dq4_e6 find v(DQ4) at=135n
.meas tran dq5_e6 find v(DQ5) at=135n
.meas tran dq6_e6 find v(DQ6) at=135n
.meas tran dq7_e6 find v(DQ7) at=135n
.meas tran dq8_e6 find v(DQ8) at=135n
.meas tran dq9_e6 find v(DQ9) at=135n
.meas tran dq10_e6 find v(DQ10) at=135n
.meas tran dq11_e6 find v(DQ11) at=135n
.meas tran dq12_e6 find v(DQ12) at=135n
.meas tran dq13_e6 find v(DQ13) at=135n
.meas tran dq14_e6 find v(DQ14) at=135n
.meas tran dq15_e6 find v(DQ15) at=135n
.meas tran dq_e6 param='(dq0_e6 > 0.5*vdd)*1 + (dq1_e6 > 0.5*vdd)*2 + (dq2_e6 > 0.5*vdd)*4 + (dq3_e6 > 0.5*vdd)*8 + (dq4_e6 > 0.5*vdd)*16 + (dq5_e6 > 0.5*vdd)*32 + (dq6_e6 > 0.5*vdd)*64 + (dq7_e6 > 0.5*vdd)*128 + (dq8_e6 > 0.5*vdd)*256 + (dq9_e6 > 0.5*vdd)*512 + (dq10_e6 > 0.5*vdd)*1024 + (dq11_e6 > 0.5*vdd)*2048 + (dq12_e6 > 0.5*vdd)*4096 + (dq13_e6 > 0.5*vdd)*8192 + (dq14_e6 > 0.5*vdd)*16384 + (dq15_e6 > 0.5*vdd)*32768'
.meas tran clamp_e7h find v(CLAMP) at=155n
.meas tran iso_e7h find v(ISO) at=155n
.meas tran hdrn_e7h find v(HDRN) at=155n
.meas tran we_e7h find v(WE) at=155n
.meas tran wlen_e7h find v(WLEN) at=155n
.meas tran hdrn_e8h find v(HDRN) at=175n
.meas tran clamp_e8h find v(CLAMP) at=175n
.meas tran wlen_e10h find v(WLEN) at=215n
.meas tran hdrn_e10h find v(HDRN) at=215n
.meas tran aq0_e10 find v(AQ0) at=215n
.meas tran aq1_e10 find v(AQ1) at=215n
.meas tran aq2_e10 find v(AQ2) at=215n
.meas tran aq3_e10 find v(AQ3) at=215n
.meas tran aq_e10 param='(aq0_e10 > 0.5*vdd)*1 + (aq1_e10 > 0.5*vdd)*2 + (aq2_e10 > 0.5*vdd)*4 + (aq3_e10 > 0.5*vdd)*8'
.meas tran dq0_e10 find v(DQ0) at=215n
.meas tran dq1_e10 find v(DQ1) at=215n
.meas tran dq2_e10 find v(DQ2) at=215n
.meas tran dq3_e10 find v(DQ3) at=215n
.meas tran dq4_e10 find v(DQ4) at=215n
.meas tran dq5_e10 find v(DQ5) at=215n
.meas tran dq6_e10 find v(DQ6) at=215n
.meas tran dq7_e10 find v(DQ7) at=215n
.meas tran dq8_e10 find v(DQ8) at=215n
.meas tran dq9_e10 find v(DQ9) at=215n
.meas tran dq10_e10 find v(DQ10) at=215n
.meas tran dq11_e10 find v(DQ11) at=215n
.meas tran dq12_e10 find v(DQ12) at=215n
.meas tran dq13_e10 find v(DQ13) at=215n
.meas tran dq14_e10 find v(DQ14) at=215n
.meas tran dq15_e10 find v(DQ15) at=215n
.meas tran dq_e10 param='(dq0_e10 > 0.5*vdd)*1 + (dq1_e10 > 0.5*vdd)*2 + (dq2_e10 > 0.5*vdd)*4 + (dq3_e10 > 0.5*vdd)*8 + (dq4_e10 > 0.5*vdd)*16 + (dq5_e10 > 0.5*vdd)*32 + (dq6_e10 > 0.5*vdd)*64 + (dq7_e10 > 0.5*vdd)*128 + (dq8_e10 > 0.5*vdd)*256 + (dq9_e10 > 0.5*vdd)*512 + (dq10_e10 > 0.5*vdd)*1024 + (dq11_e10 > 0.5*vdd)*2048 + (dq12_e10 > 0.5*vdd)*4096 + (dq13_e10 > 0.5*vdd)*8192 + (dq14_e10 > 0.5*vdd)*16384 + (dq15_e10 > 0.5*vdd)*32768'

* wake
.meas tran hdrn_e11h find v(HDRN) at=235n
.meas tran pren_e11h find v(PREN) at=235n
.meas tran clamp_e11h find v(CLAMP) at=235n
.meas tran ready_e11h find v(READY) at=235n
.meas tran clamp_e12h find v(CLAMP) at=255n
.meas tran iso_e12h find v(ISO) at=255n
.meas tran ready_e12h find v(READY) at=255n
.meas tran wlen_e12h find v(WLEN) at=255n
.meas tran wlen_e13h find v(WLEN) at=275n
.meas tran rd_e13h find v(RD) at=275n
.meas tran aq0_e13 find v(AQ0) at=275n
.meas tran aq1_e13 find v(AQ1) at=275n
.meas tran aq2_e13 find v(AQ2) at=275n
.meas tran aq3_e13 find v(AQ3) at=275n
.meas tran aq_e13 param='(aq0_e13 > 0.5*vdd)*1 + (aq1_e13 > 0.5*vdd)*2 + (aq2_e13 > 0.5*vdd)*4 + (aq3_e13 > 0.5*vdd)*8'

* entry cancelled from CLAMPED, then a write
.meas tran ready_e14h find v(READY) at=295n
.meas tran clamp_e14h find v(CLAMP) at=295n
.meas tran clamp_e15h find v(CLAMP) at=315n
.meas tran hdrn_e15h find v(HDRN) at=315n
.meas tran clamp_e16h find v(CLAMP) at=335n
.meas tran iso_e16h find v(ISO) at=335n
.meas tran ready_e16h find v(READY) at=335n
.meas tran hdrn_e16h find v(HDRN) at=335n
.meas tran wlen_e17h find v(WLEN) at=355n
.meas tran we_e17h find v(WE) at=355n

* entry cancelled from ENTER, then a read
.meas tran rd_e18h find v(RD) at=375n
.meas tran ready_e18h find v(READY) at=375n
.meas tran ready_e19h find v(READY) at=395n
.meas tran clamp_e19h find v(CLAMP) at=395n
.meas tran wlen_e19h find v(WLEN) at=395n
.meas tran wlen_e20h find v(WLEN) at=415n
.meas tran rd_e20h find v(RD) at=415n
.meas tran aq0_e20 find v(AQ0) at=415n
.meas tran aq1_e20 find v(AQ1) at=415n
.meas tran aq2_e20 find v(AQ2) at=415n
.meas tran aq3_e20 find v(AQ3) at=415n
.meas tran aq_e20 param='(aq0_e20 > 0.5*vdd)*1 + (aq1_e20 > 0.5*vdd)*2 + (aq2_e20 > 0.5*vdd)*4 + (aq3_e20 > 0.5*vdd)*8'

* sleep again during the exit
.meas tran hdrn_e23h find v(HDRN) at=475n
.meas tran hdrn_e24h find v(HDRN) at=495n
.meas tran clamp_e24h find v(CLAMP) at=495n
.meas tran hdrn_e25h find v(HDRN) at=515n
.meas tran clamp_e25h find v(CLAMP) at=515n
.meas tran ready_e25h find v(READY) at=515n
.meas tran hdrn_e26h find v(HDRN) at=535n

* result
.meas tran fail_0 param='(abs(wlen_windows - 7) > 0.1) + (abs(we_cycles - 3) > 0.1) + (abs(rd_cycles - 4) > 0.1) + (abs(clk_to_wlen_ns - tlogic - 0.06) > 0.05) + (abs(clk_to_wlen_fall_ns - tlogic - 0.06) > 0.05) + (abs(clk_to_pren_ns - clk_to_wlen_ns) > 0.005) + (abs(wlen_width_ns - 10) > 0.05) + (hdrn_reset < 0.9*vdd)'
.meas tran fail_1 param='(clamp_reset < 0.9*vdd) + (iso_reset < 0.9*vdd) + (ready_reset > 0.1*vdd) + (pren_reset > 0.1*vdd) + (wlen_reset > 0.1*vdd) + (hdrn_e1h > 0.1*vdd) + (clamp_e1h < 0.9*vdd) + (iso_e1h < 0.9*vdd)'
.meas tran fail_2 param='(ready_e1h > 0.1*vdd) + (pren_e1h > 0.1*vdd) + (clamp_e2h > 0.1*vdd) + (iso_e2h > 0.1*vdd) + (ready_e2h < 0.9*vdd) + (wlen_e2h > 0.1*vdd) + (wlen_e3h < 0.9*vdd) + (pren_e3h < 0.9*vdd)'
.meas tran fail_3 param='(we_e3h < 0.9*vdd) + (rd_e3h > 0.1*vdd) + (wlen_e3l > 0.1*vdd) + (pren_e3l > 0.1*vdd) + (we_e3l < 0.9*vdd) + (abs(aq_e3 - 5) > 0.5) + (abs(dq_e3 - 42435) > 0.5) + (wlen_e4h < 0.9*vdd)'
.meas tran fail_4 param='(we_e4h > 0.1*vdd) + (rd_e4h < 0.9*vdd) + (abs(aq_e4 - 10) > 0.5) + (wlen_e5h > 0.1*vdd) + (we_e5h > 0.1*vdd) + (rd_e5h > 0.1*vdd) + (abs(aq_e5 - 10) > 0.5) + (wlen_e6h < 0.9*vdd)'
.meas tran fail_5 param='(we_e6h < 0.9*vdd) + (ready_e6h > 0.1*vdd) + (clamp_e6h > 0.1*vdd) + (abs(dq_e6 - 23100) > 0.5) + (clamp_e7h < 0.9*vdd) + (iso_e7h < 0.9*vdd) + (hdrn_e7h > 0.1*vdd) + (we_e7h > 0.1*vdd)'
.meas tran fail_6 param='(wlen_e7h > 0.1*vdd) + (hdrn_e8h < 0.9*vdd) + (clamp_e8h < 0.9*vdd) + (wlen_e10h > 0.1*vdd) + (hdrn_e10h < 0.9*vdd) + (abs(aq_e10 - 3) > 0.5) + (abs(dq_e10 - 23100) > 0.5) + (hdrn_e11h > 0.1*vdd)'
.meas tran fail_7 param='(pren_e11h > 0.1*vdd) + (clamp_e11h < 0.9*vdd) + (ready_e11h > 0.1*vdd) + (clamp_e12h > 0.1*vdd) + (iso_e12h > 0.1*vdd) + (ready_e12h < 0.9*vdd) + (wlen_e12h > 0.1*vdd) + (wlen_e13h < 0.9*vdd)'
.meas tran fail_8 param='(rd_e13h < 0.9*vdd) + (abs(aq_e13 - 15) > 0.5) + (ready_e14h > 0.1*vdd) + (clamp_e14h > 0.1*vdd) + (clamp_e15h < 0.9*vdd) + (hdrn_e15h > 0.1*vdd) + (clamp_e16h > 0.1*vdd) + (iso_e16h > 0.1*vdd)'
.meas tran fail_9 param='(ready_e16h < 0.9*vdd) + (hdrn_e16h > 0.1*vdd) + (wlen_e17h < 0.9*vdd) + (we_e17h < 0.9*vdd) + (rd_e18h < 0.9*vdd) + (ready_e18h > 0.1*vdd) + (ready_e19h < 0.9*vdd) + (clamp_e19h > 0.1*vdd)'
.meas tran fail_10 param='(wlen_e19h > 0.1*vdd) + (wlen_e20h < 0.9*vdd) + (rd_e20h < 0.9*vdd) + (abs(aq_e20 - 12) > 0.5) + (hdrn_e23h < 0.9*vdd) + (hdrn_e24h > 0.1*vdd) + (clamp_e24h < 0.9*vdd) + (hdrn_e25h > 0.1*vdd)'
.meas tran fail_11 param='(clamp_e25h < 0.9*vdd) + (ready_e25h > 0.1*vdd) + (hdrn_e26h < 0.9*vdd)'
.meas tran failures param='fail_0 + fail_1 + fail_2 + fail_3 + fail_4 + fail_5 + fail_6 + fail_7 + fail_8 + fail_9 + fail_10 + fail_11'

.end
