sk_macro read bench: access time, read energy and read errors (active mode)

VVDD vdd 0 {vdd}
VVREF vref_s 0 0.25
RVREF vref_s vref 10k

* CLOCK
* rising edges at 20 ns + 40 ns k, k = 0..15
VCLK clk_s 0 pulse(0 {vdd} 20n 0.15n 0.15n 19.85n 40n 16)
RCLK clk_s clk 500

* ADDRESS
* A3 and A1 share one source (A31), A2 and A0 another (A20)
VA31 a31_s 0 pwl(0 0 21n 0 21.15n {vdd} 61n {vdd} 61.15n 0 101n 0 101.15n {vdd} 141n {vdd}
+ 141.15n 0 341n 0 341.15n {vdd} 381n {vdd} 381.15n 0 421n 0 421.15n {vdd} 461n {vdd} 461.15n 0
+ 541n 0 541.15n {vdd})
VA20 a20_s 0 pwl(0 0 21n 0 21.15n {vdd} 101n {vdd} 101.15n 0 341n 0 341.15n {vdd} 421n {vdd}
+ 421.15n 0 461n 0 461.15n {vdd} 501n {vdd} 501.15n 0 581n 0 581.15n {vdd})
RA3 a31_s a3 500
RA1 a31_s a1 500
RA2 a20_s a2 500
RA0 a20_s a0 500
VCS cs_s 0 pwl(0 0 141n 0 141.15n {vdd} 301n {vdd} 301.15n 0)
RCS cs_s csel 500
VWE we_s 0 pwl(0 {vdd} 181n {vdd} 181.15n 0 221n 0 221.15n {vdd} 261n {vdd} 261.15n 0)
RWE we_s we 500
VRE re_s 0 pwl(0 0 181n 0 181.15n {vdd} 221n {vdd} 221.15n 0 261n 0 261.15n {vdd} 621n {vdd} 621.15n 0)
RRE re_s re 500

* DATA
* odd bits from DO, even bits from DE (AAAA is DO 1, DE 0)
VDO do_s 0 pwl(0 {vdd} 21n {vdd} 21.15n 0 101n 0 101.15n {vdd} 141n {vdd} 141.15n 0 221n 0 221.15n {vdd})
VDE de_s 0 pwl(0 0 21n 0 21.15n {vdd} 61n {vdd} 61.15n 0 101n 0 101.15n {vdd} 141n {vdd} 141.15n 0
+ 221n 0 221.15n {vdd})
RD15 do_s d15 500
RD13 do_s d13 500
RD11 do_s d11 500
RD9 do_s d9 500
RD7 do_s d7 500
RD5 do_s d5 500
RD3 do_s d3 500
RD1 do_s d1 500
RD14 de_s d14 500
RD12 de_s d12 500
RD10 de_s d10 500
RD8 de_s d8 500
RD6 de_s d6 500
RD4 de_s d4 500
RD2 de_s d2 500
RD0 de_s d0 500

* STATIC CONTROLS
* active mode at code 7
VLO lo_s 0 0
VHI hi_s 0 {vdd}
RRET lo_s ret 1k
RHDR hi_s hdr_en 1k
RREG hi_s reg_en 1k
RBLD lo_s bleed_en 1k
RCAP lo_s cap_en 1k
RC3 lo_s code3 1k
RC2 hi_s code2 1k
RC1 hi_s code1 1k
RC0 hi_s code0 1k

XDUT vdd 0 vref clk a3 a2 a1 a0 csel we re d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3
+ d2 d1 d0 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ret hdr_en reg_en
+ bleed_en cap_en code3 code2 code1 code0 vrail varr sk_macro
* rail ammeter
VAMM vrail varr 0

* Q LOADS
* sg13g2_dfrbp_1 D input (1.55 fF, typical liberty) and 10 fF of wire
CQ15 q15 0 11.5f
CQ14 q14 0 11.5f
CQ13 q13 0 11.5f
CQ12 q12 0 11.5f
CQ11 q11 0 11.5f
CQ10 q10 0 11.5f
CQ9 q9 0 11.5f
CQ8 q8 0 11.5f
CQ7 q7 0 11.5f
CQ6 q6 0 11.5f
CQ5 q5 0 11.5f
CQ4 q4 0 11.5f
CQ3 q3 0 11.5f
CQ2 q2 0 11.5f
CQ1 q1 0 11.5f
CQ0 q0 0 11.5f

* INITIAL STATE
* Every cell starts at 0 and every column-read latch at Q = 1 (M = 0). A symmetric cell or
* latch otherwise starts, and may stay, at its metastable point. The cell nets are those of
* the extracted sk_array: signoff does not map a cell net named through sk_macro.
.ic v(xdut.xarr.xr16_xc15_q)=0 v(xdut.xarr.xr16_xc14_q)=0 v(xdut.xarr.xr16_xc13_q)=0
+ v(xdut.xarr.xr16_xc12_q)=0 v(xdut.xarr.xr16_xc11_q)=0 v(xdut.xarr.xr16_xc10_q)=0
+ v(xdut.xarr.xr16_xc9_q)=0 v(xdut.xarr.xr16_xc8_q)=0 v(xdut.xarr.xr16_xc7_q)=0
+ v(xdut.xarr.xr16_xc6_q)=0 v(xdut.xarr.xr16_xc5_q)=0 v(xdut.xarr.xr16_xc4_q)=0
+ v(xdut.xarr.xr16_xc3_q)=0 v(xdut.xarr.xr16_xc2_q)=0 v(xdut.xarr.xr16_xc1_q)=0
+ v(xdut.xarr.xr16_xc0_q)=0
.ic v(xdut.xarr.xr15_xc15_q)=0 v(xdut.xarr.xr15_xc14_q)=0 v(xdut.xarr.xr15_xc13_q)=0
+ v(xdut.xarr.xr15_xc12_q)=0 v(xdut.xarr.xr15_xc11_q)=0 v(xdut.xarr.xr15_xc10_q)=0
+ v(xdut.xarr.xr15_xc9_q)=0 v(xdut.xarr.xr15_xc8_q)=0 v(xdut.xarr.xr15_xc7_q)=0
+ v(xdut.xarr.xr15_xc6_q)=0 v(xdut.xarr.xr15_xc5_q)=0 v(xdut.xarr.xr15_xc4_q)=0
+ v(xdut.xarr.xr15_xc3_q)=0 v(xdut.xarr.xr15_xc2_q)=0 v(xdut.xarr.xr15_xc1_q)=0
+ v(xdut.xarr.xr15_xc0_q)=0
.ic v(xdut.xarr.xr14_xc15_q)=0 v(xdut.xarr.xr14_xc14_q)=0 v(xdut.xarr.xr14_xc13_q)=0
+ v(xdut.xarr.xr14_xc12_q)=0 v(xdut.xarr.xr14_xc11_q)=0 v(xdut.xarr.xr14_xc10_q)=0
+ v(xdut.xarr.xr14_xc9_q)=0 v(xdut.xarr.xr14_xc8_q)=0 v(xdut.xarr.xr14_xc7_q)=0
+ v(xdut.xarr.xr14_xc6_q)=0 v(xdut.xarr.xr14_xc5_q)=0 v(xdut.xarr.xr14_xc4_q)=0
+ v(xdut.xarr.xr14_xc3_q)=0 v(xdut.xarr.xr14_xc2_q)=0 v(xdut.xarr.xr14_xc1_q)=0
+ v(xdut.xarr.xr14_xc0_q)=0
.ic v(xdut.xarr.xr13_xc15_q)=0 v(xdut.xarr.xr13_xc14_q)=0 v(xdut.xarr.xr13_xc13_q)=0
+ v(xdut.xarr.xr13_xc12_q)=0 v(xdut.xarr.xr13_xc11_q)=0 v(xdut.xarr.xr13_xc10_q)=0
+ v(xdut.xarr.xr13_xc9_q)=0 v(xdut.xarr.xr13_xc8_q)=0 v(xdut.xarr.xr13_xc7_q)=0
+ v(xdut.xarr.xr13_xc6_q)=0 v(xdut.xarr.xr13_xc5_q)=0 v(xdut.xarr.xr13_xc4_q)=0
+ v(xdut.xarr.xr13_xc3_q)=0 v(xdut.xarr.xr13_xc2_q)=0 v(xdut.xarr.xr13_xc1_q)=0
+ v(xdut.xarr.xr13_xc0_q)=0
.ic v(xdut.xarr.xr12_xc15_q)=0 v(xdut.xarr.xr12_xc14_q)=0 v(xdut.xarr.xr12_xc13_q)=0
+ v(xdut.xarr.xr12_xc12_q)=0 v(xdut.xarr.xr12_xc11_q)=0 v(xdut.xarr.xr12_xc10_q)=0
+ v(xdut.xarr.xr12_xc9_q)=0 v(xdut.xarr.xr12_xc8_q)=0 v(xdut.xarr.xr12_xc7_q)=0
+ v(xdut.xarr.xr12_xc6_q)=0 v(xdut.xarr.xr12_xc5_q)=0 v(xdut.xarr.xr12_xc4_q)=0
+ v(xdut.xarr.xr12_xc3_q)=0 v(xdut.xarr.xr12_xc2_q)=0 v(xdut.xarr.xr12_xc1_q)=0
+ v(xdut.xarr.xr12_xc0_q)=0
.ic v(xdut.xarr.xr11_xc15_q)=0 v(xdut.xarr.xr11_xc14_q)=0 v(xdut.xarr.xr11_xc13_q)=0
+ v(xdut.xarr.xr11_xc12_q)=0 v(xdut.xarr.xr11_xc11_q)=0 v(xdut.xarr.xr11_xc10_q)=0
+ v(xdut.xarr.xr11_xc9_q)=0 v(xdut.xarr.xr11_xc8_q)=0 v(xdut.xarr.xr11_xc7_q)=0
+ v(xdut.xarr.xr11_xc6_q)=0 v(xdut.xarr.xr11_xc5_q)=0 v(xdut.xarr.xr11_xc4_q)=0
+ v(xdut.xarr.xr11_xc3_q)=0 v(xdut.xarr.xr11_xc2_q)=0 v(xdut.xarr.xr11_xc1_q)=0
+ v(xdut.xarr.xr11_xc0_q)=0
.ic v(xdut.xarr.xr10_xc15_q)=0 v(xdut.xarr.xr10_xc14_q)=0 v(xdut.xarr.xr10_xc13_q)=0
+ v(xdut.xarr.xr10_xc12_q)=0 v(xdut.xarr.xr10_xc11_q)=0 v(xdut.xarr.xr10_xc10_q)=0
+ v(xdut.xarr.xr10_xc9_q)=0 v(xdut.xarr.xr10_xc8_q)=0 v(xdut.xarr.xr10_xc7_q)=0
+ v(xdut.xarr.xr10_xc6_q)=0 v(xdut.xarr.xr10_xc5_q)=0 v(xdut.xarr.xr10_xc4_q)=0
+ v(xdut.xarr.xr10_xc3_q)=0 v(xdut.xarr.xr10_xc2_q)=0 v(xdut.xarr.xr10_xc1_q)=0
+ v(xdut.xarr.xr10_xc0_q)=0
.ic v(xdut.xarr.xr9_xc15_q)=0 v(xdut.xarr.xr9_xc14_q)=0 v(xdut.xarr.xr9_xc13_q)=0
+ v(xdut.xarr.xr9_xc12_q)=0 v(xdut.xarr.xr9_xc11_q)=0 v(xdut.xarr.xr9_xc10_q)=0
+ v(xdut.xarr.xr9_xc9_q)=0 v(xdut.xarr.xr9_xc8_q)=0 v(xdut.xarr.xr9_xc7_q)=0 v(xdut.xarr.xr9_xc6_q)=0
+ v(xdut.xarr.xr9_xc5_q)=0 v(xdut.xarr.xr9_xc4_q)=0 v(xdut.xarr.xr9_xc3_q)=0 v(xdut.xarr.xr9_xc2_q)=0
+ v(xdut.xarr.xr9_xc1_q)=0 v(xdut.xarr.xr9_xc0_q)=0
.ic v(xdut.xarr.xr8_xc15_q)=0 v(xdut.xarr.xr8_xc14_q)=0 v(xdut.xarr.xr8_xc13_q)=0
+ v(xdut.xarr.xr8_xc12_q)=0 v(xdut.xarr.xr8_xc11_q)=0 v(xdut.xarr.xr8_xc10_q)=0
+ v(xdut.xarr.xr8_xc9_q)=0 v(xdut.xarr.xr8_xc8_q)=0 v(xdut.xarr.xr8_xc7_q)=0 v(xdut.xarr.xr8_xc6_q)=0
+ v(xdut.xarr.xr8_xc5_q)=0 v(xdut.xarr.xr8_xc4_q)=0 v(xdut.xarr.xr8_xc3_q)=0 v(xdut.xarr.xr8_xc2_q)=0
+ v(xdut.xarr.xr8_xc1_q)=0 v(xdut.xarr.xr8_xc0_q)=0
.ic v(xdut.xarr.xr7_xc15_q)=0 v(xdut.xarr.xr7_xc14_q)=0 v(xdut.xarr.xr7_xc13_q)=0
+ v(xdut.xarr.xr7_xc12_q)=0 v(xdut.xarr.xr7_xc11_q)=0 v(xdut.xarr.xr7_xc10_q)=0
+ v(xdut.xarr.xr7_xc9_q)=0 v(xdut.xarr.xr7_xc8_q)=0 v(xdut.xarr.xr7_xc7_q)=0 v(xdut.xarr.xr7_xc6_q)=0
+ v(xdut.xarr.xr7_xc5_q)=0 v(xdut.xarr.xr7_xc4_q)=0 v(xdut.xarr.xr7_xc3_q)=0 v(xdut.xarr.xr7_xc2_q)=0
+ v(xdut.xarr.xr7_xc1_q)=0 v(xdut.xarr.xr7_xc0_q)=0
.ic v(xdut.xarr.xr6_xc15_q)=0 v(xdut.xarr.xr6_xc14_q)=0 v(xdut.xarr.xr6_xc13_q)=0
+ v(xdut.xarr.xr6_xc12_q)=0 v(xdut.xarr.xr6_xc11_q)=0 v(xdut.xarr.xr6_xc10_q)=0
+ v(xdut.xarr.xr6_xc9_q)=0 v(xdut.xarr.xr6_xc8_q)=0 v(xdut.xarr.xr6_xc7_q)=0 v(xdut.xarr.xr6_xc6_q)=0
+ v(xdut.xarr.xr6_xc5_q)=0 v(xdut.xarr.xr6_xc4_q)=0 v(xdut.xarr.xr6_xc3_q)=0 v(xdut.xarr.xr6_xc2_q)=0
+ v(xdut.xarr.xr6_xc1_q)=0 v(xdut.xarr.xr6_xc0_q)=0
.ic v(xdut.xarr.xr5_xc15_q)=0 v(xdut.xarr.xr5_xc14_q)=0 v(xdut.xarr.xr5_xc13_q)=0
+ v(xdut.xarr.xr5_xc12_q)=0 v(xdut.xarr.xr5_xc11_q)=0 v(xdut.xarr.xr5_xc10_q)=0
+ v(xdut.xarr.xr5_xc9_q)=0 v(xdut.xarr.xr5_xc8_q)=0 v(xdut.xarr.xr5_xc7_q)=0 v(xdut.xarr.xr5_xc6_q)=0
+ v(xdut.xarr.xr5_xc5_q)=0 v(xdut.xarr.xr5_xc4_q)=0 v(xdut.xarr.xr5_xc3_q)=0 v(xdut.xarr.xr5_xc2_q)=0
+ v(xdut.xarr.xr5_xc1_q)=0 v(xdut.xarr.xr5_xc0_q)=0
.ic v(xdut.xarr.xr4_xc15_q)=0 v(xdut.xarr.xr4_xc14_q)=0 v(xdut.xarr.xr4_xc13_q)=0
+ v(xdut.xarr.xr4_xc12_q)=0 v(xdut.xarr.xr4_xc11_q)=0 v(xdut.xarr.xr4_xc10_q)=0
+ v(xdut.xarr.xr4_xc9_q)=0 v(xdut.xarr.xr4_xc8_q)=0 v(xdut.xarr.xr4_xc7_q)=0 v(xdut.xarr.xr4_xc6_q)=0
+ v(xdut.xarr.xr4_xc5_q)=0 v(xdut.xarr.xr4_xc4_q)=0 v(xdut.xarr.xr4_xc3_q)=0 v(xdut.xarr.xr4_xc2_q)=0
+ v(xdut.xarr.xr4_xc1_q)=0 v(xdut.xarr.xr4_xc0_q)=0
.ic v(xdut.xarr.xr3_xc15_q)=0 v(xdut.xarr.xr3_xc14_q)=0 v(xdut.xarr.xr3_xc13_q)=0
+ v(xdut.xarr.xr3_xc12_q)=0 v(xdut.xarr.xr3_xc11_q)=0 v(xdut.xarr.xr3_xc10_q)=0
+ v(xdut.xarr.xr3_xc9_q)=0 v(xdut.xarr.xr3_xc8_q)=0 v(xdut.xarr.xr3_xc7_q)=0 v(xdut.xarr.xr3_xc6_q)=0
+ v(xdut.xarr.xr3_xc5_q)=0 v(xdut.xarr.xr3_xc4_q)=0 v(xdut.xarr.xr3_xc3_q)=0 v(xdut.xarr.xr3_xc2_q)=0
+ v(xdut.xarr.xr3_xc1_q)=0 v(xdut.xarr.xr3_xc0_q)=0
.ic v(xdut.xarr.xr2_xc15_q)=0 v(xdut.xarr.xr2_xc14_q)=0 v(xdut.xarr.xr2_xc13_q)=0
+ v(xdut.xarr.xr2_xc12_q)=0 v(xdut.xarr.xr2_xc11_q)=0 v(xdut.xarr.xr2_xc10_q)=0
+ v(xdut.xarr.xr2_xc9_q)=0 v(xdut.xarr.xr2_xc8_q)=0 v(xdut.xarr.xr2_xc7_q)=0 v(xdut.xarr.xr2_xc6_q)=0
+ v(xdut.xarr.xr2_xc5_q)=0 v(xdut.xarr.xr2_xc4_q)=0 v(xdut.xarr.xr2_xc3_q)=0 v(xdut.xarr.xr2_xc2_q)=0
+ v(xdut.xarr.xr2_xc1_q)=0 v(xdut.xarr.xr2_xc0_q)=0
.ic v(xdut.xarr.xr1_xc15_q)=0 v(xdut.xarr.xr1_xc14_q)=0 v(xdut.xarr.xr1_xc13_q)=0
+ v(xdut.xarr.xr1_xc12_q)=0 v(xdut.xarr.xr1_xc11_q)=0 v(xdut.xarr.xr1_xc10_q)=0
+ v(xdut.xarr.xr1_xc9_q)=0 v(xdut.xarr.xr1_xc8_q)=0 v(xdut.xarr.xr1_xc7_q)=0 v(xdut.xarr.xr1_xc6_q)=0
+ v(xdut.xarr.xr1_xc5_q)=0 v(xdut.xarr.xr1_xc4_q)=0 v(xdut.xarr.xr1_xc3_q)=0 v(xdut.xarr.xr1_xc2_q)=0
+ v(xdut.xarr.xr1_xc1_q)=0 v(xdut.xarr.xr1_xc0_q)=0
.ic v(xdut.xarr.xr0_xc15_q)=0 v(xdut.xarr.xr0_xc14_q)=0 v(xdut.xarr.xr0_xc13_q)=0
+ v(xdut.xarr.xr0_xc12_q)=0 v(xdut.xarr.xr0_xc11_q)=0 v(xdut.xarr.xr0_xc10_q)=0
+ v(xdut.xarr.xr0_xc9_q)=0 v(xdut.xarr.xr0_xc8_q)=0 v(xdut.xarr.xr0_xc7_q)=0 v(xdut.xarr.xr0_xc6_q)=0
+ v(xdut.xarr.xr0_xc5_q)=0 v(xdut.xarr.xr0_xc4_q)=0 v(xdut.xarr.xr0_xc3_q)=0 v(xdut.xarr.xr0_xc2_q)=0
+ v(xdut.xarr.xr0_xc1_q)=0 v(xdut.xarr.xr0_xc0_q)=0
.ic v(xdut.xrd15.m)=0 v(xdut.xrd14.m)=0 v(xdut.xrd13.m)=0 v(xdut.xrd12.m)=0 v(xdut.xrd11.m)=0
+ v(xdut.xrd10.m)=0 v(xdut.xrd9.m)=0 v(xdut.xrd8.m)=0 v(xdut.xrd7.m)=0 v(xdut.xrd6.m)=0
+ v(xdut.xrd5.m)=0 v(xdut.xrd4.m)=0 v(xdut.xrd3.m)=0 v(xdut.xrd2.m)=0 v(xdut.xrd1.m)=0
+ v(xdut.xrd0.m)=0

.include $ROOT/spice/sk_regulator.spice
.include $ROOT/spice/sk_macro.spice

.options klu
.control
save vdd clk q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vrail
+ vvdd#branch vvref#branch vclk#branch va31#branch va20#branch vcs#branch vwe#branch
+ vre#branch vdo#branch vde#branch vlo#branch vhi#branch
+ vref_s clk_s a31_s a20_s cs_s we_s re_s do_s de_s lo_s hi_s
tran 0.5n 695n 0 2n
let npoints = length(time)
echo "read bench: $&npoints time points"

let fail = 0
let tend = time[length(time) - 1]
if tend < 6.94e-7
  let fail = 1
end
meas tran vddv find v(vdd) at=1n
if vddv < 0.5
  let fail = 1
end
let vh = vddv/2
let v90 = 0.9*vddv
let v10 = 0.1*vddv

* READ ACCESSES
* cycle, expected odd bits, expected even bits
compose kr values 5 7 8 9 10 11 12 13 14 15
compose eo values 0 1 1 0 0 1 0 1 1 0
compose ee values 0 1 0 1 0 1 0 0 1 1
let nrd = length(kr)
let acc = 0
let nerr = 0
let emax = -1
let i = 0
while i < nrd
  let k = kr[i]
  let nr = k + 1
  let tclk = -1
  meas tran tclk when v(clk)=$&vh rise=$&nr
  if tclk < 0
    let fail = 1
  end
  let ts = tclk + 10n
  foreach b 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
    let bb = $b
    let par = bb - 2*floor(bb/2)
    let ex = par*eo[i] + (1 - par)*ee[i]
    let qs = -1
    meas tran qs find v(q$b) at=$&ts
    let qmin = -1
    meas tran qmin min v(q$b) from=$&tclk to=$&ts
    let qmax = -1
    meas tran qmax max v(q$b) from=$&tclk to=$&ts
    if qs < -0.5
      let fail = 1
    end
    if qmax < -0.5
      let fail = 1
    end
    * A bit on the wrong side of VDD/2 at the sample point is an error. One not yet within
    * 10% of its level there takes the whole window as its access time.
    let ta = ts
    if ex > 0.5
      if qs < vh
        let nerr = nerr + 1
      end
      if qs > v90
        if qmin > v90
          let ta = tclk
        else
          meas tran ta when v(q$b)=$&v90 rise=last from=$&tclk to=$&ts
        end
      end
    else
      if qs > vh
        let nerr = nerr + 1
      end
      if qs < v10
        if qmax < v10
          let ta = tclk
        else
          meas tran ta when v(q$b)=$&v10 fall=last from=$&tclk to=$&ts
        end
      end
    end
    let a = ta - tclk
    if a > acc
      let acc = a
    end
  end
  let i = i + 1
end

* ENERGY
* every source's power over each read cycle, from edge - 10 ns to edge + 30 ns
let ptot = -v(vdd)*i(vvdd) - v(vref_s)*i(vvref) - v(clk_s)*i(vclk) - v(a31_s)*i(va31)
+ - v(a20_s)*i(va20) - v(cs_s)*i(vcs) - v(we_s)*i(vwe) - v(re_s)*i(vre) - v(do_s)*i(vdo)
+ - v(de_s)*i(vde) - v(lo_s)*i(vlo) - v(hi_s)*i(vhi)
* idle reference in cycle 16's slot
let eidle = -1
meas tran eidle integ ptot from=650n to=690n
if eidle < 0
  let fail = 1
end
* The canary-row reads (cycles 5, 7) are left out, since the canary row's static current
* depends on its word and the idle reference has it at FFFF.
let i = 2
while i < nrd
  let k = kr[i]
  let t1 = 10n + 40n*k
  let t2 = t1 + 40n
  let ek = -1
  meas tran ek integ ptot from=$&t1 to=$&t2
  if ek < 0
    let fail = 1
  end
  if ek > emax
    let emax = ek
  end
  let i = i + 1
end
let eread = emax - eidle

if fail > 0
  echo "read bench: a measurement failed; no figures"
else
  let access_ns = acc*1e9
  let energy_pj = eread*1e12
  let eidle_pj = eidle*1e12
  echo "access_ns = $&access_ns"
  echo "energy_pj = $&energy_pj"
  echo "read_errors = $&nerr"
  echo "idle_cycle_pj = $&eidle_pj"
end
.endc
.end
