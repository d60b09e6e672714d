sk_macro read bench: access time, read energy and read errors (active mode)

VVDD vdd 0 {vdd}
VVREF vref_s 0 0.25
RVREF vref_s vref 10k

* CLOCK
* rising edges at 20 ns + 40 ns k, k = 0..17
VCLK clk_s 0 pulse(0 {vdd} 20n 0.15n 0.15n 19.85n 40n 18)
RCLK clk_s clk 500

* ADDRESS
* A3 and A1 share one source (A31), A2 and A0 another (A20)
VA31 a31_s 0 pwl(0 0 21n 0 21.15n {vdd} 61n {vdd} 61.15n 0 101n 0 101.15n {vdd} 141n {vdd} 141.15n 0
+ 341n 0 341.15n {vdd} 381n {vdd} 381.15n 0 421n 0 421.15n {vdd} 461n {vdd} 461.15n 0
+ 501n 0 501.15n {vdd} 541n {vdd} 541.15n 0 621n 0 621.15n {vdd})
VA20 a20_s 0 pwl(0 0 21n 0 21.15n {vdd} 101n {vdd} 101.15n 0 341n 0 341.15n {vdd} 381n {vdd} 381.15n 0
+ 421n 0 421.15n {vdd} 501n {vdd} 501.15n 0 541n 0 541.15n {vdd} 581n {vdd} 581.15n 0
+ 661n 0 661.15n {vdd})
RA3 a31_s a3 500
RA1 a31_s a1 500
RA2 a20_s a2 500
RA0 a20_s a0 500
VCS cs_s 0 pwl(0 0 141n 0 141.15n {vdd} 301n {vdd} 301.15n 0)
RCS cs_s csel 500
VWE we_s 0 pwl(0 {vdd} 181n {vdd} 181.15n 0 221n 0 221.15n {vdd} 261n {vdd} 261.15n 0)
RWE we_s we 500
VRE re_s 0 pwl(0 0 181n 0 181.15n {vdd} 221n {vdd} 221.15n 0 261n 0 261.15n {vdd} 701n {vdd} 701.15n 0)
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
* latch otherwise starts, and may stay, at its metastable point.
.ic v(xdut.xarr.xr16.xc15.q)=0 v(xdut.xarr.xr16.xc14.q)=0 v(xdut.xarr.xr16.xc13.q)=0 
+ v(xdut.xarr.xr16.xc12.q)=0 v(xdut.xarr.xr16.xc11.q)=0 v(xdut.xarr.xr16.xc10.q)=0 
+ v(xdut.xarr.xr16.xc9.q)=0 v(xdut.xarr.xr16.xc8.q)=0 v(xdut.xarr.xr16.xc7.q)=0 
+ v(xdut.xarr.xr16.xc6.q)=0 v(xdut.xarr.xr16.xc5.q)=0 v(xdut.xarr.xr16.xc4.q)=0 
+ v(xdut.xarr.xr16.xc3.q)=0 v(xdut.xarr.xr16.xc2.q)=0 v(xdut.xarr.xr16.xc1.q)=0 
+ v(xdut.xarr.xr16.xc0.q)=0
.ic v(xdut.xarr.xr15.xc15.q)=0 v(xdut.xarr.xr15.xc14.q)=0 v(xdut.xarr.xr15.xc13.q)=0 
+ v(xdut.xarr.xr15.xc12.q)=0 v(xdut.xarr.xr15.xc11.q)=0 v(xdut.xarr.xr15.xc10.q)=0 
+ v(xdut.xarr.xr15.xc9.q)=0 v(xdut.xarr.xr15.xc8.q)=0 v(xdut.xarr.xr15.xc7.q)=0 
+ v(xdut.xarr.xr15.xc6.q)=0 v(xdut.xarr.xr15.xc5.q)=0 v(xdut.xarr.xr15.xc4.q)=0 
+ v(xdut.xarr.xr15.xc3.q)=0 v(xdut.xarr.xr15.xc2.q)=0 v(xdut.xarr.xr15.xc1.q)=0 
+ v(xdut.xarr.xr15.xc0.q)=0
.ic v(xdut.xarr.xr14.xc15.q)=0 v(xdut.xarr.xr14.xc14.q)=0 v(xdut.xarr.xr14.xc13.q)=0 
+ v(xdut.xarr.xr14.xc12.q)=0 v(xdut.xarr.xr14.xc11.q)=0 v(xdut.xarr.xr14.xc10.q)=0 
+ v(xdut.xarr.xr14.xc9.q)=0 v(xdut.xarr.xr14.xc8.q)=0 v(xdut.xarr.xr14.xc7.q)=0 
+ v(xdut.xarr.xr14.xc6.q)=0 v(xdut.xarr.xr14.xc5.q)=0 v(xdut.xarr.xr14.xc4.q)=0 
+ v(xdut.xarr.xr14.xc3.q)=0 v(xdut.xarr.xr14.xc2.q)=0 v(xdut.xarr.xr14.xc1.q)=0 
+ v(xdut.xarr.xr14.xc0.q)=0
.ic v(xdut.xarr.xr13.xc15.q)=0 v(xdut.xarr.xr13.xc14.q)=0 v(xdut.xarr.xr13.xc13.q)=0 
+ v(xdut.xarr.xr13.xc12.q)=0 v(xdut.xarr.xr13.xc11.q)=0 v(xdut.xarr.xr13.xc10.q)=0 
+ v(xdut.xarr.xr13.xc9.q)=0 v(xdut.xarr.xr13.xc8.q)=0 v(xdut.xarr.xr13.xc7.q)=0 
+ v(xdut.xarr.xr13.xc6.q)=0 v(xdut.xarr.xr13.xc5.q)=0 v(xdut.xarr.xr13.xc4.q)=0 
+ v(xdut.xarr.xr13.xc3.q)=0 v(xdut.xarr.xr13.xc2.q)=0 v(xdut.xarr.xr13.xc1.q)=0 
+ v(xdut.xarr.xr13.xc0.q)=0
.ic v(xdut.xarr.xr12.xc15.q)=0 v(xdut.xarr.xr12.xc14.q)=0 v(xdut.xarr.xr12.xc13.q)=0 
+ v(xdut.xarr.xr12.xc12.q)=0 v(xdut.xarr.xr12.xc11.q)=0 v(xdut.xarr.xr12.xc10.q)=0 
+ v(xdut.xarr.xr12.xc9.q)=0 v(xdut.xarr.xr12.xc8.q)=0 v(xdut.xarr.xr12.xc7.q)=0 
+ v(xdut.xarr.xr12.xc6.q)=0 v(xdut.xarr.xr12.xc5.q)=0 v(xdut.xarr.xr12.xc4.q)=0 
+ v(xdut.xarr.xr12.xc3.q)=0 v(xdut.xarr.xr12.xc2.q)=0 v(xdut.xarr.xr12.xc1.q)=0 
+ v(xdut.xarr.xr12.xc0.q)=0
.ic v(xdut.xarr.xr11.xc15.q)=0 v(xdut.xarr.xr11.xc14.q)=0 v(xdut.xarr.xr11.xc13.q)=0 
+ v(xdut.xarr.xr11.xc12.q)=0 v(xdut.xarr.xr11.xc11.q)=0 v(xdut.xarr.xr11.xc10.q)=0 
+ v(xdut.xarr.xr11.xc9.q)=0 v(xdut.xarr.xr11.xc8.q)=0 v(xdut.xarr.xr11.xc7.q)=0 
+ v(xdut.xarr.xr11.xc6.q)=0 v(xdut.xarr.xr11.xc5.q)=0 v(xdut.xarr.xr11.xc4.q)=0 
+ v(xdut.xarr.xr11.xc3.q)=0 v(xdut.xarr.xr11.xc2.q)=0 v(xdut.xarr.xr11.xc1.q)=0 
+ v(xdut.xarr.xr11.xc0.q)=0
.ic v(xdut.xarr.xr10.xc15.q)=0 v(xdut.xarr.xr10.xc14.q)=0 v(xdut.xarr.xr10.xc13.q)=0 
+ v(xdut.xarr.xr10.xc12.q)=0 v(xdut.xarr.xr10.xc11.q)=0 v(xdut.xarr.xr10.xc10.q)=0 
+ v(xdut.xarr.xr10.xc9.q)=0 v(xdut.xarr.xr10.xc8.q)=0 v(xdut.xarr.xr10.xc7.q)=0 
+ v(xdut.xarr.xr10.xc6.q)=0 v(xdut.xarr.xr10.xc5.q)=0 v(xdut.xarr.xr10.xc4.q)=0 
+ v(xdut.xarr.xr10.xc3.q)=0 v(xdut.xarr.xr10.xc2.q)=0 v(xdut.xarr.xr10.xc1.q)=0 
+ v(xdut.xarr.xr10.xc0.q)=0
.ic v(xdut.xarr.xr9.xc15.q)=0 v(xdut.xarr.xr9.xc14.q)=0 v(xdut.xarr.xr9.xc13.q)=0 
+ v(xdut.xarr.xr9.xc12.q)=0 v(xdut.xarr.xr9.xc11.q)=0 v(xdut.xarr.xr9.xc10.q)=0 
+ v(xdut.xarr.xr9.xc9.q)=0 v(xdut.xarr.xr9.xc8.q)=0 v(xdut.xarr.xr9.xc7.q)=0 v(xdut.xarr.xr9.xc6.q)=0 
+ v(xdut.xarr.xr9.xc5.q)=0 v(xdut.xarr.xr9.xc4.q)=0 v(xdut.xarr.xr9.xc3.q)=0 v(xdut.xarr.xr9.xc2.q)=0 
+ v(xdut.xarr.xr9.xc1.q)=0 v(xdut.xarr.xr9.xc0.q)=0
.ic v(xdut.xarr.xr8.xc15.q)=0 v(xdut.xarr.xr8.xc14.q)=0 v(xdut.xarr.xr8.xc13.q)=0 
+ v(xdut.xarr.xr8.xc12.q)=0 v(xdut.xarr.xr8.xc11.q)=0 v(xdut.xarr.xr8.xc10.q)=0 
+ v(xdut.xarr.xr8.xc9.q)=0 v(xdut.xarr.xr8.xc8.q)=0 v(xdut.xarr.xr8.xc7.q)=0 v(xdut.xarr.xr8.xc6.q)=0 
+ v(xdut.xarr.xr8.xc5.q)=0 v(xdut.xarr.xr8.xc4.q)=0 v(xdut.xarr.xr8.xc3.q)=0 v(xdut.xarr.xr8.xc2.q)=0 
+ v(xdut.xarr.xr8.xc1.q)=0 v(xdut.xarr.xr8.xc0.q)=0
.ic v(xdut.xarr.xr7.xc15.q)=0 v(xdut.xarr.xr7.xc14.q)=0 v(xdut.xarr.xr7.xc13.q)=0 
+ v(xdut.xarr.xr7.xc12.q)=0 v(xdut.xarr.xr7.xc11.q)=0 v(xdut.xarr.xr7.xc10.q)=0 
+ v(xdut.xarr.xr7.xc9.q)=0 v(xdut.xarr.xr7.xc8.q)=0 v(xdut.xarr.xr7.xc7.q)=0 v(xdut.xarr.xr7.xc6.q)=0 
+ v(xdut.xarr.xr7.xc5.q)=0 v(xdut.xarr.xr7.xc4.q)=0 v(xdut.xarr.xr7.xc3.q)=0 v(xdut.xarr.xr7.xc2.q)=0 
+ v(xdut.xarr.xr7.xc1.q)=0 v(xdut.xarr.xr7.xc0.q)=0
.ic v(xdut.xarr.xr6.xc15.q)=0 v(xdut.xarr.xr6.xc14.q)=0 v(xdut.xarr.xr6.xc13.q)=0 
+ v(xdut.xarr.xr6.xc12.q)=0 v(xdut.xarr.xr6.xc11.q)=0 v(xdut.xarr.xr6.xc10.q)=0 
+ v(xdut.xarr.xr6.xc9.q)=0 v(xdut.xarr.xr6.xc8.q)=0 v(xdut.xarr.xr6.xc7.q)=0 v(xdut.xarr.xr6.xc6.q)=0 
+ v(xdut.xarr.xr6.xc5.q)=0 v(xdut.xarr.xr6.xc4.q)=0 v(xdut.xarr.xr6.xc3.q)=0 v(xdut.xarr.xr6.xc2.q)=0 
+ v(xdut.xarr.xr6.xc1.q)=0 v(xdut.xarr.xr6.xc0.q)=0
.ic v(xdut.xarr.xr5.xc15.q)=0 v(xdut.xarr.xr5.xc14.q)=0 v(xdut.xarr.xr5.xc13.q)=0 
+ v(xdut.xarr.xr5.xc12.q)=0 v(xdut.xarr.xr5.xc11.q)=0 v(xdut.xarr.xr5.xc10.q)=0 
+ v(xdut.xarr.xr5.xc9.q)=0 v(xdut.xarr.xr5.xc8.q)=0 v(xdut.xarr.xr5.xc7.q)=0 v(xdut.xarr.xr5.xc6.q)=0 
+ v(xdut.xarr.xr5.xc5.q)=0 v(xdut.xarr.xr5.xc4.q)=0 v(xdut.xarr.xr5.xc3.q)=0 v(xdut.xarr.xr5.xc2.q)=0 
+ v(xdut.xarr.xr5.xc1.q)=0 v(xdut.xarr.xr5.xc0.q)=0
.ic v(xdut.xarr.xr4.xc15.q)=0 v(xdut.xarr.xr4.xc14.q)=0 v(xdut.xarr.xr4.xc13.q)=0 
+ v(xdut.xarr.xr4.xc12.q)=0 v(xdut.xarr.xr4.xc11.q)=0 v(xdut.xarr.xr4.xc10.q)=0 
+ v(xdut.xarr.xr4.xc9.q)=0 v(xdut.xarr.xr4.xc8.q)=0 v(xdut.xarr.xr4.xc7.q)=0 v(xdut.xarr.xr4.xc6.q)=0 
+ v(xdut.xarr.xr4.xc5.q)=0 v(xdut.xarr.xr4.xc4.q)=0 v(xdut.xarr.xr4.xc3.q)=0 v(xdut.xarr.xr4.xc2.q)=0 
+ v(xdut.xarr.xr4.xc1.q)=0 v(xdut.xarr.xr4.xc0.q)=0
.ic v(xdut.xarr.xr3.xc15.q)=0 v(xdut.xarr.xr3.xc14.q)=0 v(xdut.xarr.xr3.xc13.q)=0 
+ v(xdut.xarr.xr3.xc12.q)=0 v(xdut.xarr.xr3.xc11.q)=0 v(xdut.xarr.xr3.xc10.q)=0 
+ v(xdut.xarr.xr3.xc9.q)=0 v(xdut.xarr.xr3.xc8.q)=0 v(xdut.xarr.xr3.xc7.q)=0 v(xdut.xarr.xr3.xc6.q)=0 
+ v(xdut.xarr.xr3.xc5.q)=0 v(xdut.xarr.xr3.xc4.q)=0 v(xdut.xarr.xr3.xc3.q)=0 v(xdut.xarr.xr3.xc2.q)=0 
+ v(xdut.xarr.xr3.xc1.q)=0 v(xdut.xarr.xr3.xc0.q)=0
.ic v(xdut.xarr.xr2.xc15.q)=0 v(xdut.xarr.xr2.xc14.q)=0 v(xdut.xarr.xr2.xc13.q)=0 
+ v(xdut.xarr.xr2.xc12.q)=0 v(xdut.xarr.xr2.xc11.q)=0 v(xdut.xarr.xr2.xc10.q)=0 
+ v(xdut.xarr.xr2.xc9.q)=0 v(xdut.xarr.xr2.xc8.q)=0 v(xdut.xarr.xr2.xc7.q)=0 v(xdut.xarr.xr2.xc6.q)=0 
+ v(xdut.xarr.xr2.xc5.q)=0 v(xdut.xarr.xr2.xc4.q)=0 v(xdut.xarr.xr2.xc3.q)=0 v(xdut.xarr.xr2.xc2.q)=0 
+ v(xdut.xarr.xr2.xc1.q)=0 v(xdut.xarr.xr2.xc0.q)=0
.ic v(xdut.xarr.xr1.xc15.q)=0 v(xdut.xarr.xr1.xc14.q)=0 v(xdut.xarr.xr1.xc13.q)=0 
+ v(xdut.xarr.xr1.xc12.q)=0 v(xdut.xarr.xr1.xc11.q)=0 v(xdut.xarr.xr1.xc10.q)=0 
+ v(xdut.xarr.xr1.xc9.q)=0 v(xdut.xarr.xr1.xc8.q)=0 v(xdut.xarr.xr1.xc7.q)=0 v(xdut.xarr.xr1.xc6.q)=0 
+ v(xdut.xarr.xr1.xc5.q)=0 v(xdut.xarr.xr1.xc4.q)=0 v(xdut.xarr.xr1.xc3.q)=0 v(xdut.xarr.xr1.xc2.q)=0 
+ v(xdut.xarr.xr1.xc1.q)=0 v(xdut.xarr.xr1.xc0.q)=0
.ic v(xdut.xarr.xr0.xc15.q)=0 v(xdut.xarr.xr0.xc14.q)=0 v(xdut.xarr.xr0.xc13.q)=0 
+ v(xdut.xarr.xr0.xc12.q)=0 v(xdut.xarr.xr0.xc11.q)=0 v(xdut.xarr.xr0.xc10.q)=0 
+ v(xdut.xarr.xr0.xc9.q)=0 v(xdut.xarr.xr0.xc8.q)=0 v(xdut.xarr.xr0.xc7.q)=0 v(xdut.xarr.xr0.xc6.q)=0 
+ v(xdut.xarr.xr0.xc5.q)=0 v(xdut.xarr.xr0.xc4.q)=0 v(xdut.xarr.xr0.xc3.q)=0 v(xdut.xarr.xr0.xc2.q)=0 
+ v(xdut.xarr.xr0.xc1.q)=0 v(xdut.xarr.xr0.xc0.q)=0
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
tran 0.5n 820n
let fail = 0
meas tran vddv find v(vdd) at=1n
if vddv < 0.5
  let fail = 1
end
let vh = vddv/2
let v90 = 0.9*vddv
let v10 = 0.1*vddv

* READ ACCESSES
* cycle, expected odd bits, expected even bits
compose kr values 5 7 8 9 10 11 12 13 14 15 16 17
compose eo values 0 1 1 0 1 0 0 1 0 1 1 0
compose ee values 0 1 0 1 0 1 0 1 0 0 1 1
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
* idle reference in cycle 18's slot
let eidle = -1
meas tran eidle integ ptot from=730n to=770n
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
