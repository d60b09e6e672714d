* drv: retention of sk_array and the canaries' trip, with mismatch

.param pt={vdd} pq={vdd} pc=0
* the array sweep's floor; `make drvsweep` sets it lower, outside CI
.param drv_floor=0.2025
.csparam drv_floor_v={drv_floor}
.options itl2=50 abstol=1e-15 klu
* abstol below the fA leakage of the cold corners

* SUPPLY AND RAIL
vvdd vdd 0 {vdd}
* Flat pulse: a DC point that falls back on the transient operating point shows by its
* rail at VDD. Each step sets its own pulse.
vrl VRAIL 0 pulse({vdd} {vdd} 0 1n 1n 1u 2u)

* WORD LINES LOW, BITLINES PARKED AT 0 V
* Word lines on the source itself: through 1 kohm, a step stopped at WWL16.
vpark park 0 0

* bitlines through a source resistance, as under RET
rwbl15 park WBL15 2k
rwbl14 park WBL14 2k
rwbl13 park WBL13 2k
rwbl12 park WBL12 2k
rwbl11 park WBL11 2k
rwbl10 park WBL10 2k
rwbl9 park WBL9 2k
rwbl8 park WBL8 2k
rwbl7 park WBL7 2k
rwbl6 park WBL6 2k
rwbl5 park WBL5 2k
rwbl4 park WBL4 2k
rwbl3 park WBL3 2k
rwbl2 park WBL2 2k
rwbl1 park WBL1 2k
rwbl0 park WBL0 2k
rwblb15 park WBLB15 2k
rwblb14 park WBLB14 2k
rwblb13 park WBLB13 2k
rwblb12 park WBLB12 2k
rwblb11 park WBLB11 2k
rwblb10 park WBLB10 2k
rwblb9 park WBLB9 2k
rwblb8 park WBLB8 2k
rwblb7 park WBLB7 2k
rwblb6 park WBLB6 2k
rwblb5 park WBLB5 2k
rwblb4 park WBLB4 2k
rwblb3 park WBLB3 2k
rwblb2 park WBLB2 2k
rwblb1 park WBLB1 2k
rwblb0 park WBLB0 2k
rrbl15 park RBL15 2k
rrbl14 park RBL14 2k
rrbl13 park RBL13 2k
rrbl12 park RBL12 2k
rrbl11 park RBL11 2k
rrbl10 park RBL10 2k
rrbl9 park RBL9 2k
rrbl8 park RBL8 2k
rrbl7 park RBL7 2k
rrbl6 park RBL6 2k
rrbl5 park RBL5 2k
rrbl4 park RBL4 2k
rrbl3 park RBL3 2k
rrbl2 park RBL2 2k
rrbl1 park RBL1 2k
rrbl0 park RBL0 2k

xa park park park park park park park park park park park park park park park park park park
+ park park park park park park park park park park park park park park park park WBL15 WBL14
+ WBL13 WBL12 WBL11 WBL10 WBL9 WBL8 WBL7 WBL6 WBL5 WBL4 WBL3 WBL2 WBL1 WBL0 WBLB15 WBLB14 WBLB13
+ WBLB12 WBLB11 WBLB10 WBLB9 WBLB8 WBLB7 WBLB6 WBLB5 WBLB4 WBLB3 WBLB2 WBLB1 WBLB0 RBL15 RBL14 RBL13
+ RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0 VRAIL 0 LKB sk_array

* CANARY SINK BIAS
* copies of the regulator's sk_bias and sk_lkbias, enabled
xbias vdd ibp ibn vdd 0 sk_bias
vlkb vdd vdlk 0
xlkb vdd ibp LKB vdlk 0 sk_lkbias
.param pnb=0.45 prt=0.25 pibn=0.25 pibp={vdd-0.35} plkb=0.15
.nodeset v(xbias.nb)={pnb} v(xbias.rt)={prt} v(ibn)={pibn} v(ibp)={pibp} v(lkb)={plkb}
+ v(xbias.su)=0 v(xbias.s1)={vdd} v(xbias.enb)=0 v(xlkb.enb)=0

* WRITTEN STATE
* Q at pq and QB at pt - pq in the array, Q at pc and QB at pt - pc in the canaries.
* Both nodes are given, so that no mismatched cell starts near its metastable point.
.nodeset v(xa.xr16.xc15.q)={pc} v(xa.xr16.xc14.q)={pc} v(xa.xr16.xc13.q)={pc} v(xa.xr16.xc12.q)={pc}
+ v(xa.xr16.xc11.q)={pc} v(xa.xr16.xc10.q)={pc} v(xa.xr16.xc9.q)={pc} v(xa.xr16.xc8.q)={pc}
+ v(xa.xr16.xc7.q)={pc} v(xa.xr16.xc6.q)={pc} v(xa.xr16.xc5.q)={pc} v(xa.xr16.xc4.q)={pc}
+ v(xa.xr16.xc3.q)={pc} v(xa.xr16.xc2.q)={pc} v(xa.xr16.xc1.q)={pc} v(xa.xr16.xc0.q)={pc}
.nodeset v(xa.xr16.xc15.qb)={pt-pc} v(xa.xr16.xc14.qb)={pt-pc} v(xa.xr16.xc13.qb)={pt-pc}
+ v(xa.xr16.xc12.qb)={pt-pc} v(xa.xr16.xc11.qb)={pt-pc} v(xa.xr16.xc10.qb)={pt-pc}
+ v(xa.xr16.xc9.qb)={pt-pc} v(xa.xr16.xc8.qb)={pt-pc} v(xa.xr16.xc7.qb)={pt-pc}
+ v(xa.xr16.xc6.qb)={pt-pc} v(xa.xr16.xc5.qb)={pt-pc} v(xa.xr16.xc4.qb)={pt-pc}
+ v(xa.xr16.xc3.qb)={pt-pc} v(xa.xr16.xc2.qb)={pt-pc} v(xa.xr16.xc1.qb)={pt-pc}
+ v(xa.xr16.xc0.qb)={pt-pc}
.nodeset v(xa.xr15.xc15.q)={pq} v(xa.xr15.xc14.q)={pq} v(xa.xr15.xc13.q)={pq} v(xa.xr15.xc12.q)={pq}
+ v(xa.xr15.xc11.q)={pq} v(xa.xr15.xc10.q)={pq} v(xa.xr15.xc9.q)={pq} v(xa.xr15.xc8.q)={pq}
+ v(xa.xr15.xc7.q)={pq} v(xa.xr15.xc6.q)={pq} v(xa.xr15.xc5.q)={pq} v(xa.xr15.xc4.q)={pq}
+ v(xa.xr15.xc3.q)={pq} v(xa.xr15.xc2.q)={pq} v(xa.xr15.xc1.q)={pq} v(xa.xr15.xc0.q)={pq}
.nodeset v(xa.xr15.xc15.qb)={pt-pq} v(xa.xr15.xc14.qb)={pt-pq} v(xa.xr15.xc13.qb)={pt-pq}
+ v(xa.xr15.xc12.qb)={pt-pq} v(xa.xr15.xc11.qb)={pt-pq} v(xa.xr15.xc10.qb)={pt-pq}
+ v(xa.xr15.xc9.qb)={pt-pq} v(xa.xr15.xc8.qb)={pt-pq} v(xa.xr15.xc7.qb)={pt-pq}
+ v(xa.xr15.xc6.qb)={pt-pq} v(xa.xr15.xc5.qb)={pt-pq} v(xa.xr15.xc4.qb)={pt-pq}
+ v(xa.xr15.xc3.qb)={pt-pq} v(xa.xr15.xc2.qb)={pt-pq} v(xa.xr15.xc1.qb)={pt-pq}
+ v(xa.xr15.xc0.qb)={pt-pq}
.nodeset v(xa.xr14.xc15.q)={pq} v(xa.xr14.xc14.q)={pq} v(xa.xr14.xc13.q)={pq} v(xa.xr14.xc12.q)={pq}
+ v(xa.xr14.xc11.q)={pq} v(xa.xr14.xc10.q)={pq} v(xa.xr14.xc9.q)={pq} v(xa.xr14.xc8.q)={pq}
+ v(xa.xr14.xc7.q)={pq} v(xa.xr14.xc6.q)={pq} v(xa.xr14.xc5.q)={pq} v(xa.xr14.xc4.q)={pq}
+ v(xa.xr14.xc3.q)={pq} v(xa.xr14.xc2.q)={pq} v(xa.xr14.xc1.q)={pq} v(xa.xr14.xc0.q)={pq}
.nodeset v(xa.xr14.xc15.qb)={pt-pq} v(xa.xr14.xc14.qb)={pt-pq} v(xa.xr14.xc13.qb)={pt-pq}
+ v(xa.xr14.xc12.qb)={pt-pq} v(xa.xr14.xc11.qb)={pt-pq} v(xa.xr14.xc10.qb)={pt-pq}
+ v(xa.xr14.xc9.qb)={pt-pq} v(xa.xr14.xc8.qb)={pt-pq} v(xa.xr14.xc7.qb)={pt-pq}
+ v(xa.xr14.xc6.qb)={pt-pq} v(xa.xr14.xc5.qb)={pt-pq} v(xa.xr14.xc4.qb)={pt-pq}
+ v(xa.xr14.xc3.qb)={pt-pq} v(xa.xr14.xc2.qb)={pt-pq} v(xa.xr14.xc1.qb)={pt-pq}
+ v(xa.xr14.xc0.qb)={pt-pq}
.nodeset v(xa.xr13.xc15.q)={pq} v(xa.xr13.xc14.q)={pq} v(xa.xr13.xc13.q)={pq} v(xa.xr13.xc12.q)={pq}
+ v(xa.xr13.xc11.q)={pq} v(xa.xr13.xc10.q)={pq} v(xa.xr13.xc9.q)={pq} v(xa.xr13.xc8.q)={pq}
+ v(xa.xr13.xc7.q)={pq} v(xa.xr13.xc6.q)={pq} v(xa.xr13.xc5.q)={pq} v(xa.xr13.xc4.q)={pq}
+ v(xa.xr13.xc3.q)={pq} v(xa.xr13.xc2.q)={pq} v(xa.xr13.xc1.q)={pq} v(xa.xr13.xc0.q)={pq}
.nodeset v(xa.xr13.xc15.qb)={pt-pq} v(xa.xr13.xc14.qb)={pt-pq} v(xa.xr13.xc13.qb)={pt-pq}
+ v(xa.xr13.xc12.qb)={pt-pq} v(xa.xr13.xc11.qb)={pt-pq} v(xa.xr13.xc10.qb)={pt-pq}
+ v(xa.xr13.xc9.qb)={pt-pq} v(xa.xr13.xc8.qb)={pt-pq} v(xa.xr13.xc7.qb)={pt-pq}
+ v(xa.xr13.xc6.qb)={pt-pq} v(xa.xr13.xc5.qb)={pt-pq} v(xa.xr13.xc4.qb)={pt-pq}
+ v(xa.xr13.xc3.qb)={pt-pq} v(xa.xr13.xc2.qb)={pt-pq} v(xa.xr13.xc1.qb)={pt-pq}
+ v(xa.xr13.xc0.qb)={pt-pq}
.nodeset v(xa.xr12.xc15.q)={pq} v(xa.xr12.xc14.q)={pq} v(xa.xr12.xc13.q)={pq} v(xa.xr12.xc12.q)={pq}
+ v(xa.xr12.xc11.q)={pq} v(xa.xr12.xc10.q)={pq} v(xa.xr12.xc9.q)={pq} v(xa.xr12.xc8.q)={pq}
+ v(xa.xr12.xc7.q)={pq} v(xa.xr12.xc6.q)={pq} v(xa.xr12.xc5.q)={pq} v(xa.xr12.xc4.q)={pq}
+ v(xa.xr12.xc3.q)={pq} v(xa.xr12.xc2.q)={pq} v(xa.xr12.xc1.q)={pq} v(xa.xr12.xc0.q)={pq}
.nodeset v(xa.xr12.xc15.qb)={pt-pq} v(xa.xr12.xc14.qb)={pt-pq} v(xa.xr12.xc13.qb)={pt-pq}
+ v(xa.xr12.xc12.qb)={pt-pq} v(xa.xr12.xc11.qb)={pt-pq} v(xa.xr12.xc10.qb)={pt-pq}
+ v(xa.xr12.xc9.qb)={pt-pq} v(xa.xr12.xc8.qb)={pt-pq} v(xa.xr12.xc7.qb)={pt-pq}
+ v(xa.xr12.xc6.qb)={pt-pq} v(xa.xr12.xc5.qb)={pt-pq} v(xa.xr12.xc4.qb)={pt-pq}
+ v(xa.xr12.xc3.qb)={pt-pq} v(xa.xr12.xc2.qb)={pt-pq} v(xa.xr12.xc1.qb)={pt-pq}
+ v(xa.xr12.xc0.qb)={pt-pq}
.nodeset v(xa.xr11.xc15.q)={pq} v(xa.xr11.xc14.q)={pq} v(xa.xr11.xc13.q)={pq} v(xa.xr11.xc12.q)={pq}
+ v(xa.xr11.xc11.q)={pq} v(xa.xr11.xc10.q)={pq} v(xa.xr11.xc9.q)={pq} v(xa.xr11.xc8.q)={pq}
+ v(xa.xr11.xc7.q)={pq} v(xa.xr11.xc6.q)={pq} v(xa.xr11.xc5.q)={pq} v(xa.xr11.xc4.q)={pq}
+ v(xa.xr11.xc3.q)={pq} v(xa.xr11.xc2.q)={pq} v(xa.xr11.xc1.q)={pq} v(xa.xr11.xc0.q)={pq}
.nodeset v(xa.xr11.xc15.qb)={pt-pq} v(xa.xr11.xc14.qb)={pt-pq} v(xa.xr11.xc13.qb)={pt-pq}
+ v(xa.xr11.xc12.qb)={pt-pq} v(xa.xr11.xc11.qb)={pt-pq} v(xa.xr11.xc10.qb)={pt-pq}
+ v(xa.xr11.xc9.qb)={pt-pq} v(xa.xr11.xc8.qb)={pt-pq} v(xa.xr11.xc7.qb)={pt-pq}
+ v(xa.xr11.xc6.qb)={pt-pq} v(xa.xr11.xc5.qb)={pt-pq} v(xa.xr11.xc4.qb)={pt-pq}
+ v(xa.xr11.xc3.qb)={pt-pq} v(xa.xr11.xc2.qb)={pt-pq} v(xa.xr11.xc1.qb)={pt-pq}
+ v(xa.xr11.xc0.qb)={pt-pq}
.nodeset v(xa.xr10.xc15.q)={pq} v(xa.xr10.xc14.q)={pq} v(xa.xr10.xc13.q)={pq} v(xa.xr10.xc12.q)={pq}
+ v(xa.xr10.xc11.q)={pq} v(xa.xr10.xc10.q)={pq} v(xa.xr10.xc9.q)={pq} v(xa.xr10.xc8.q)={pq}
+ v(xa.xr10.xc7.q)={pq} v(xa.xr10.xc6.q)={pq} v(xa.xr10.xc5.q)={pq} v(xa.xr10.xc4.q)={pq}
+ v(xa.xr10.xc3.q)={pq} v(xa.xr10.xc2.q)={pq} v(xa.xr10.xc1.q)={pq} v(xa.xr10.xc0.q)={pq}
.nodeset v(xa.xr10.xc15.qb)={pt-pq} v(xa.xr10.xc14.qb)={pt-pq} v(xa.xr10.xc13.qb)={pt-pq}
+ v(xa.xr10.xc12.qb)={pt-pq} v(xa.xr10.xc11.qb)={pt-pq} v(xa.xr10.xc10.qb)={pt-pq}
+ v(xa.xr10.xc9.qb)={pt-pq} v(xa.xr10.xc8.qb)={pt-pq} v(xa.xr10.xc7.qb)={pt-pq}
+ v(xa.xr10.xc6.qb)={pt-pq} v(xa.xr10.xc5.qb)={pt-pq} v(xa.xr10.xc4.qb)={pt-pq}
+ v(xa.xr10.xc3.qb)={pt-pq} v(xa.xr10.xc2.qb)={pt-pq} v(xa.xr10.xc1.qb)={pt-pq}
+ v(xa.xr10.xc0.qb)={pt-pq}
.nodeset v(xa.xr9.xc15.q)={pq} v(xa.xr9.xc14.q)={pq} v(xa.xr9.xc13.q)={pq} v(xa.xr9.xc12.q)={pq}
+ v(xa.xr9.xc11.q)={pq} v(xa.xr9.xc10.q)={pq} v(xa.xr9.xc9.q)={pq} v(xa.xr9.xc8.q)={pq}
+ v(xa.xr9.xc7.q)={pq} v(xa.xr9.xc6.q)={pq} v(xa.xr9.xc5.q)={pq} v(xa.xr9.xc4.q)={pq}
+ v(xa.xr9.xc3.q)={pq} v(xa.xr9.xc2.q)={pq} v(xa.xr9.xc1.q)={pq} v(xa.xr9.xc0.q)={pq}
.nodeset v(xa.xr9.xc15.qb)={pt-pq} v(xa.xr9.xc14.qb)={pt-pq} v(xa.xr9.xc13.qb)={pt-pq}
+ v(xa.xr9.xc12.qb)={pt-pq} v(xa.xr9.xc11.qb)={pt-pq} v(xa.xr9.xc10.qb)={pt-pq}
+ v(xa.xr9.xc9.qb)={pt-pq} v(xa.xr9.xc8.qb)={pt-pq} v(xa.xr9.xc7.qb)={pt-pq}
+ v(xa.xr9.xc6.qb)={pt-pq} v(xa.xr9.xc5.qb)={pt-pq} v(xa.xr9.xc4.qb)={pt-pq}
+ v(xa.xr9.xc3.qb)={pt-pq} v(xa.xr9.xc2.qb)={pt-pq} v(xa.xr9.xc1.qb)={pt-pq}
+ v(xa.xr9.xc0.qb)={pt-pq}
.nodeset v(xa.xr8.xc15.q)={pq} v(xa.xr8.xc14.q)={pq} v(xa.xr8.xc13.q)={pq} v(xa.xr8.xc12.q)={pq}
+ v(xa.xr8.xc11.q)={pq} v(xa.xr8.xc10.q)={pq} v(xa.xr8.xc9.q)={pq} v(xa.xr8.xc8.q)={pq}
+ v(xa.xr8.xc7.q)={pq} v(xa.xr8.xc6.q)={pq} v(xa.xr8.xc5.q)={pq} v(xa.xr8.xc4.q)={pq}
+ v(xa.xr8.xc3.q)={pq} v(xa.xr8.xc2.q)={pq} v(xa.xr8.xc1.q)={pq} v(xa.xr8.xc0.q)={pq}
.nodeset v(xa.xr8.xc15.qb)={pt-pq} v(xa.xr8.xc14.qb)={pt-pq} v(xa.xr8.xc13.qb)={pt-pq}
+ v(xa.xr8.xc12.qb)={pt-pq} v(xa.xr8.xc11.qb)={pt-pq} v(xa.xr8.xc10.qb)={pt-pq}
+ v(xa.xr8.xc9.qb)={pt-pq} v(xa.xr8.xc8.qb)={pt-pq} v(xa.xr8.xc7.qb)={pt-pq}
+ v(xa.xr8.xc6.qb)={pt-pq} v(xa.xr8.xc5.qb)={pt-pq} v(xa.xr8.xc4.qb)={pt-pq}
+ v(xa.xr8.xc3.qb)={pt-pq} v(xa.xr8.xc2.qb)={pt-pq} v(xa.xr8.xc1.qb)={pt-pq}
+ v(xa.xr8.xc0.qb)={pt-pq}
.nodeset v(xa.xr7.xc15.q)={pq} v(xa.xr7.xc14.q)={pq} v(xa.xr7.xc13.q)={pq} v(xa.xr7.xc12.q)={pq}
+ v(xa.xr7.xc11.q)={pq} v(xa.xr7.xc10.q)={pq} v(xa.xr7.xc9.q)={pq} v(xa.xr7.xc8.q)={pq}
+ v(xa.xr7.xc7.q)={pq} v(xa.xr7.xc6.q)={pq} v(xa.xr7.xc5.q)={pq} v(xa.xr7.xc4.q)={pq}
+ v(xa.xr7.xc3.q)={pq} v(xa.xr7.xc2.q)={pq} v(xa.xr7.xc1.q)={pq} v(xa.xr7.xc0.q)={pq}
.nodeset v(xa.xr7.xc15.qb)={pt-pq} v(xa.xr7.xc14.qb)={pt-pq} v(xa.xr7.xc13.qb)={pt-pq}
+ v(xa.xr7.xc12.qb)={pt-pq} v(xa.xr7.xc11.qb)={pt-pq} v(xa.xr7.xc10.qb)={pt-pq}
+ v(xa.xr7.xc9.qb)={pt-pq} v(xa.xr7.xc8.qb)={pt-pq} v(xa.xr7.xc7.qb)={pt-pq}
+ v(xa.xr7.xc6.qb)={pt-pq} v(xa.xr7.xc5.qb)={pt-pq} v(xa.xr7.xc4.qb)={pt-pq}
+ v(xa.xr7.xc3.qb)={pt-pq} v(xa.xr7.xc2.qb)={pt-pq} v(xa.xr7.xc1.qb)={pt-pq}
+ v(xa.xr7.xc0.qb)={pt-pq}
.nodeset v(xa.xr6.xc15.q)={pq} v(xa.xr6.xc14.q)={pq} v(xa.xr6.xc13.q)={pq} v(xa.xr6.xc12.q)={pq}
+ v(xa.xr6.xc11.q)={pq} v(xa.xr6.xc10.q)={pq} v(xa.xr6.xc9.q)={pq} v(xa.xr6.xc8.q)={pq}
+ v(xa.xr6.xc7.q)={pq} v(xa.xr6.xc6.q)={pq} v(xa.xr6.xc5.q)={pq} v(xa.xr6.xc4.q)={pq}
+ v(xa.xr6.xc3.q)={pq} v(xa.xr6.xc2.q)={pq} v(xa.xr6.xc1.q)={pq} v(xa.xr6.xc0.q)={pq}
.nodeset v(xa.xr6.xc15.qb)={pt-pq} v(xa.xr6.xc14.qb)={pt-pq} v(xa.xr6.xc13.qb)={pt-pq}
+ v(xa.xr6.xc12.qb)={pt-pq} v(xa.xr6.xc11.qb)={pt-pq} v(xa.xr6.xc10.qb)={pt-pq}
+ v(xa.xr6.xc9.qb)={pt-pq} v(xa.xr6.xc8.qb)={pt-pq} v(xa.xr6.xc7.qb)={pt-pq}
+ v(xa.xr6.xc6.qb)={pt-pq} v(xa.xr6.xc5.qb)={pt-pq} v(xa.xr6.xc4.qb)={pt-pq}
+ v(xa.xr6.xc3.qb)={pt-pq} v(xa.xr6.xc2.qb)={pt-pq} v(xa.xr6.xc1.qb)={pt-pq}
+ v(xa.xr6.xc0.qb)={pt-pq}
.nodeset v(xa.xr5.xc15.q)={pq} v(xa.xr5.xc14.q)={pq} v(xa.xr5.xc13.q)={pq} v(xa.xr5.xc12.q)={pq}
+ v(xa.xr5.xc11.q)={pq} v(xa.xr5.xc10.q)={pq} v(xa.xr5.xc9.q)={pq} v(xa.xr5.xc8.q)={pq}
+ v(xa.xr5.xc7.q)={pq} v(xa.xr5.xc6.q)={pq} v(xa.xr5.xc5.q)={pq} v(xa.xr5.xc4.q)={pq}
+ v(xa.xr5.xc3.q)={pq} v(xa.xr5.xc2.q)={pq} v(xa.xr5.xc1.q)={pq} v(xa.xr5.xc0.q)={pq}
.nodeset v(xa.xr5.xc15.qb)={pt-pq} v(xa.xr5.xc14.qb)={pt-pq} v(xa.xr5.xc13.qb)={pt-pq}
+ v(xa.xr5.xc12.qb)={pt-pq} v(xa.xr5.xc11.qb)={pt-pq} v(xa.xr5.xc10.qb)={pt-pq}
+ v(xa.xr5.xc9.qb)={pt-pq} v(xa.xr5.xc8.qb)={pt-pq} v(xa.xr5.xc7.qb)={pt-pq}
+ v(xa.xr5.xc6.qb)={pt-pq} v(xa.xr5.xc5.qb)={pt-pq} v(xa.xr5.xc4.qb)={pt-pq}
+ v(xa.xr5.xc3.qb)={pt-pq} v(xa.xr5.xc2.qb)={pt-pq} v(xa.xr5.xc1.qb)={pt-pq}
+ v(xa.xr5.xc0.qb)={pt-pq}
.nodeset v(xa.xr4.xc15.q)={pq} v(xa.xr4.xc14.q)={pq} v(xa.xr4.xc13.q)={pq} v(xa.xr4.xc12.q)={pq}
+ v(xa.xr4.xc11.q)={pq} v(xa.xr4.xc10.q)={pq} v(xa.xr4.xc9.q)={pq} v(xa.xr4.xc8.q)={pq}
+ v(xa.xr4.xc7.q)={pq} v(xa.xr4.xc6.q)={pq} v(xa.xr4.xc5.q)={pq} v(xa.xr4.xc4.q)={pq}
+ v(xa.xr4.xc3.q)={pq} v(xa.xr4.xc2.q)={pq} v(xa.xr4.xc1.q)={pq} v(xa.xr4.xc0.q)={pq}
.nodeset v(xa.xr4.xc15.qb)={pt-pq} v(xa.xr4.xc14.qb)={pt-pq} v(xa.xr4.xc13.qb)={pt-pq}
+ v(xa.xr4.xc12.qb)={pt-pq} v(xa.xr4.xc11.qb)={pt-pq} v(xa.xr4.xc10.qb)={pt-pq}
+ v(xa.xr4.xc9.qb)={pt-pq} v(xa.xr4.xc8.qb)={pt-pq} v(xa.xr4.xc7.qb)={pt-pq}
+ v(xa.xr4.xc6.qb)={pt-pq} v(xa.xr4.xc5.qb)={pt-pq} v(xa.xr4.xc4.qb)={pt-pq}
+ v(xa.xr4.xc3.qb)={pt-pq} v(xa.xr4.xc2.qb)={pt-pq} v(xa.xr4.xc1.qb)={pt-pq}
+ v(xa.xr4.xc0.qb)={pt-pq}
.nodeset v(xa.xr3.xc15.q)={pq} v(xa.xr3.xc14.q)={pq} v(xa.xr3.xc13.q)={pq} v(xa.xr3.xc12.q)={pq}
+ v(xa.xr3.xc11.q)={pq} v(xa.xr3.xc10.q)={pq} v(xa.xr3.xc9.q)={pq} v(xa.xr3.xc8.q)={pq}
+ v(xa.xr3.xc7.q)={pq} v(xa.xr3.xc6.q)={pq} v(xa.xr3.xc5.q)={pq} v(xa.xr3.xc4.q)={pq}
+ v(xa.xr3.xc3.q)={pq} v(xa.xr3.xc2.q)={pq} v(xa.xr3.xc1.q)={pq} v(xa.xr3.xc0.q)={pq}
.nodeset v(xa.xr3.xc15.qb)={pt-pq} v(xa.xr3.xc14.qb)={pt-pq} v(xa.xr3.xc13.qb)={pt-pq}
+ v(xa.xr3.xc12.qb)={pt-pq} v(xa.xr3.xc11.qb)={pt-pq} v(xa.xr3.xc10.qb)={pt-pq}
+ v(xa.xr3.xc9.qb)={pt-pq} v(xa.xr3.xc8.qb)={pt-pq} v(xa.xr3.xc7.qb)={pt-pq}
+ v(xa.xr3.xc6.qb)={pt-pq} v(xa.xr3.xc5.qb)={pt-pq} v(xa.xr3.xc4.qb)={pt-pq}
+ v(xa.xr3.xc3.qb)={pt-pq} v(xa.xr3.xc2.qb)={pt-pq} v(xa.xr3.xc1.qb)={pt-pq}
+ v(xa.xr3.xc0.qb)={pt-pq}
.nodeset v(xa.xr2.xc15.q)={pq} v(xa.xr2.xc14.q)={pq} v(xa.xr2.xc13.q)={pq} v(xa.xr2.xc12.q)={pq}
+ v(xa.xr2.xc11.q)={pq} v(xa.xr2.xc10.q)={pq} v(xa.xr2.xc9.q)={pq} v(xa.xr2.xc8.q)={pq}
+ v(xa.xr2.xc7.q)={pq} v(xa.xr2.xc6.q)={pq} v(xa.xr2.xc5.q)={pq} v(xa.xr2.xc4.q)={pq}
+ v(xa.xr2.xc3.q)={pq} v(xa.xr2.xc2.q)={pq} v(xa.xr2.xc1.q)={pq} v(xa.xr2.xc0.q)={pq}
.nodeset v(xa.xr2.xc15.qb)={pt-pq} v(xa.xr2.xc14.qb)={pt-pq} v(xa.xr2.xc13.qb)={pt-pq}
+ v(xa.xr2.xc12.qb)={pt-pq} v(xa.xr2.xc11.qb)={pt-pq} v(xa.xr2.xc10.qb)={pt-pq}
+ v(xa.xr2.xc9.qb)={pt-pq} v(xa.xr2.xc8.qb)={pt-pq} v(xa.xr2.xc7.qb)={pt-pq}
+ v(xa.xr2.xc6.qb)={pt-pq} v(xa.xr2.xc5.qb)={pt-pq} v(xa.xr2.xc4.qb)={pt-pq}
+ v(xa.xr2.xc3.qb)={pt-pq} v(xa.xr2.xc2.qb)={pt-pq} v(xa.xr2.xc1.qb)={pt-pq}
+ v(xa.xr2.xc0.qb)={pt-pq}
.nodeset v(xa.xr1.xc15.q)={pq} v(xa.xr1.xc14.q)={pq} v(xa.xr1.xc13.q)={pq} v(xa.xr1.xc12.q)={pq}
+ v(xa.xr1.xc11.q)={pq} v(xa.xr1.xc10.q)={pq} v(xa.xr1.xc9.q)={pq} v(xa.xr1.xc8.q)={pq}
+ v(xa.xr1.xc7.q)={pq} v(xa.xr1.xc6.q)={pq} v(xa.xr1.xc5.q)={pq} v(xa.xr1.xc4.q)={pq}
+ v(xa.xr1.xc3.q)={pq} v(xa.xr1.xc2.q)={pq} v(xa.xr1.xc1.q)={pq} v(xa.xr1.xc0.q)={pq}
.nodeset v(xa.xr1.xc15.qb)={pt-pq} v(xa.xr1.xc14.qb)={pt-pq} v(xa.xr1.xc13.qb)={pt-pq}
+ v(xa.xr1.xc12.qb)={pt-pq} v(xa.xr1.xc11.qb)={pt-pq} v(xa.xr1.xc10.qb)={pt-pq}
+ v(xa.xr1.xc9.qb)={pt-pq} v(xa.xr1.xc8.qb)={pt-pq} v(xa.xr1.xc7.qb)={pt-pq}
+ v(xa.xr1.xc6.qb)={pt-pq} v(xa.xr1.xc5.qb)={pt-pq} v(xa.xr1.xc4.qb)={pt-pq}
+ v(xa.xr1.xc3.qb)={pt-pq} v(xa.xr1.xc2.qb)={pt-pq} v(xa.xr1.xc1.qb)={pt-pq}
+ v(xa.xr1.xc0.qb)={pt-pq}
.nodeset v(xa.xr0.xc15.q)={pq} v(xa.xr0.xc14.q)={pq} v(xa.xr0.xc13.q)={pq} v(xa.xr0.xc12.q)={pq}
+ v(xa.xr0.xc11.q)={pq} v(xa.xr0.xc10.q)={pq} v(xa.xr0.xc9.q)={pq} v(xa.xr0.xc8.q)={pq}
+ v(xa.xr0.xc7.q)={pq} v(xa.xr0.xc6.q)={pq} v(xa.xr0.xc5.q)={pq} v(xa.xr0.xc4.q)={pq}
+ v(xa.xr0.xc3.q)={pq} v(xa.xr0.xc2.q)={pq} v(xa.xr0.xc1.q)={pq} v(xa.xr0.xc0.q)={pq}
.nodeset v(xa.xr0.xc15.qb)={pt-pq} v(xa.xr0.xc14.qb)={pt-pq} v(xa.xr0.xc13.qb)={pt-pq}
+ v(xa.xr0.xc12.qb)={pt-pq} v(xa.xr0.xc11.qb)={pt-pq} v(xa.xr0.xc10.qb)={pt-pq}
+ v(xa.xr0.xc9.qb)={pt-pq} v(xa.xr0.xc8.qb)={pt-pq} v(xa.xr0.xc7.qb)={pt-pq}
+ v(xa.xr0.xc6.qb)={pt-pq} v(xa.xr0.xc5.qb)={pt-pq} v(xa.xr0.xc4.qb)={pt-pq}
+ v(xa.xr0.xc3.qb)={pt-pq} v(xa.xr0.xc2.qb)={pt-pq} v(xa.xr0.xc1.qb)={pt-pq}
+ v(xa.xr0.xc0.qb)={pt-pq}

.control
set num_threads=1
option noinit
* a short transient operating point where gmin and source stepping fail
optran 1 1 1 10n 100n 0
set ok = 1
set drvmax = -1
set drvfloor = 0
set ileak0 = -1
let flv = drv_floor_v
let flx = flv + 0.0001
set fl = "$&flv"
set flx = "$&flx"

* NETS
* written out, as only literal names reach the flat nets of the extracted core
set aq = ( xa.xr0.xc0.q xa.xr0.xc1.q xa.xr0.xc2.q xa.xr0.xc3.q xa.xr0.xc4.q xa.xr0.xc5.q
+ xa.xr0.xc6.q xa.xr0.xc7.q xa.xr0.xc8.q xa.xr0.xc9.q xa.xr0.xc10.q xa.xr0.xc11.q xa.xr0.xc12.q
+ xa.xr0.xc13.q xa.xr0.xc14.q xa.xr0.xc15.q xa.xr1.xc0.q xa.xr1.xc1.q xa.xr1.xc2.q xa.xr1.xc3.q
+ xa.xr1.xc4.q xa.xr1.xc5.q xa.xr1.xc6.q xa.xr1.xc7.q xa.xr1.xc8.q xa.xr1.xc9.q xa.xr1.xc10.q
+ xa.xr1.xc11.q xa.xr1.xc12.q xa.xr1.xc13.q xa.xr1.xc14.q xa.xr1.xc15.q xa.xr2.xc0.q
+ xa.xr2.xc1.q xa.xr2.xc2.q xa.xr2.xc3.q xa.xr2.xc4.q xa.xr2.xc5.q xa.xr2.xc6.q xa.xr2.xc7.q
+ xa.xr2.xc8.q xa.xr2.xc9.q xa.xr2.xc10.q xa.xr2.xc11.q xa.xr2.xc12.q xa.xr2.xc13.q
+ xa.xr2.xc14.q xa.xr2.xc15.q xa.xr3.xc0.q xa.xr3.xc1.q xa.xr3.xc2.q xa.xr3.xc3.q xa.xr3.xc4.q
+ xa.xr3.xc5.q xa.xr3.xc6.q xa.xr3.xc7.q xa.xr3.xc8.q xa.xr3.xc9.q xa.xr3.xc10.q xa.xr3.xc11.q
+ xa.xr3.xc12.q xa.xr3.xc13.q xa.xr3.xc14.q xa.xr3.xc15.q xa.xr4.xc0.q xa.xr4.xc1.q xa.xr4.xc2.q
+ xa.xr4.xc3.q xa.xr4.xc4.q xa.xr4.xc5.q xa.xr4.xc6.q xa.xr4.xc7.q xa.xr4.xc8.q xa.xr4.xc9.q
+ xa.xr4.xc10.q xa.xr4.xc11.q xa.xr4.xc12.q xa.xr4.xc13.q xa.xr4.xc14.q xa.xr4.xc15.q
+ xa.xr5.xc0.q xa.xr5.xc1.q xa.xr5.xc2.q xa.xr5.xc3.q xa.xr5.xc4.q xa.xr5.xc5.q xa.xr5.xc6.q
+ xa.xr5.xc7.q xa.xr5.xc8.q xa.xr5.xc9.q xa.xr5.xc10.q xa.xr5.xc11.q xa.xr5.xc12.q xa.xr5.xc13.q
+ xa.xr5.xc14.q xa.xr5.xc15.q xa.xr6.xc0.q xa.xr6.xc1.q xa.xr6.xc2.q xa.xr6.xc3.q xa.xr6.xc4.q
+ xa.xr6.xc5.q xa.xr6.xc6.q xa.xr6.xc7.q xa.xr6.xc8.q xa.xr6.xc9.q xa.xr6.xc10.q xa.xr6.xc11.q
+ xa.xr6.xc12.q xa.xr6.xc13.q xa.xr6.xc14.q xa.xr6.xc15.q xa.xr7.xc0.q xa.xr7.xc1.q xa.xr7.xc2.q
+ xa.xr7.xc3.q xa.xr7.xc4.q xa.xr7.xc5.q xa.xr7.xc6.q xa.xr7.xc7.q xa.xr7.xc8.q xa.xr7.xc9.q
+ xa.xr7.xc10.q xa.xr7.xc11.q xa.xr7.xc12.q xa.xr7.xc13.q xa.xr7.xc14.q xa.xr7.xc15.q
+ xa.xr8.xc0.q xa.xr8.xc1.q xa.xr8.xc2.q xa.xr8.xc3.q xa.xr8.xc4.q xa.xr8.xc5.q xa.xr8.xc6.q
+ xa.xr8.xc7.q xa.xr8.xc8.q xa.xr8.xc9.q xa.xr8.xc10.q xa.xr8.xc11.q xa.xr8.xc12.q xa.xr8.xc13.q
+ xa.xr8.xc14.q xa.xr8.xc15.q xa.xr9.xc0.q xa.xr9.xc1.q xa.xr9.xc2.q xa.xr9.xc3.q xa.xr9.xc4.q
+ xa.xr9.xc5.q xa.xr9.xc6.q xa.xr9.xc7.q xa.xr9.xc8.q xa.xr9.xc9.q xa.xr9.xc10.q xa.xr9.xc11.q
+ xa.xr9.xc12.q xa.xr9.xc13.q xa.xr9.xc14.q xa.xr9.xc15.q xa.xr10.xc0.q xa.xr10.xc1.q
+ xa.xr10.xc2.q xa.xr10.xc3.q xa.xr10.xc4.q xa.xr10.xc5.q xa.xr10.xc6.q xa.xr10.xc7.q
+ xa.xr10.xc8.q xa.xr10.xc9.q xa.xr10.xc10.q xa.xr10.xc11.q xa.xr10.xc12.q xa.xr10.xc13.q
+ xa.xr10.xc14.q xa.xr10.xc15.q xa.xr11.xc0.q xa.xr11.xc1.q xa.xr11.xc2.q xa.xr11.xc3.q
+ xa.xr11.xc4.q xa.xr11.xc5.q xa.xr11.xc6.q xa.xr11.xc7.q xa.xr11.xc8.q xa.xr11.xc9.q
+ xa.xr11.xc10.q xa.xr11.xc11.q xa.xr11.xc12.q xa.xr11.xc13.q xa.xr11.xc14.q xa.xr11.xc15.q
+ xa.xr12.xc0.q xa.xr12.xc1.q xa.xr12.xc2.q xa.xr12.xc3.q xa.xr12.xc4.q xa.xr12.xc5.q
+ xa.xr12.xc6.q xa.xr12.xc7.q xa.xr12.xc8.q xa.xr12.xc9.q xa.xr12.xc10.q xa.xr12.xc11.q
+ xa.xr12.xc12.q xa.xr12.xc13.q xa.xr12.xc14.q xa.xr12.xc15.q xa.xr13.xc0.q xa.xr13.xc1.q
+ xa.xr13.xc2.q xa.xr13.xc3.q xa.xr13.xc4.q xa.xr13.xc5.q xa.xr13.xc6.q xa.xr13.xc7.q
+ xa.xr13.xc8.q xa.xr13.xc9.q xa.xr13.xc10.q xa.xr13.xc11.q xa.xr13.xc12.q xa.xr13.xc13.q
+ xa.xr13.xc14.q xa.xr13.xc15.q xa.xr14.xc0.q xa.xr14.xc1.q xa.xr14.xc2.q xa.xr14.xc3.q
+ xa.xr14.xc4.q xa.xr14.xc5.q xa.xr14.xc6.q xa.xr14.xc7.q xa.xr14.xc8.q xa.xr14.xc9.q
+ xa.xr14.xc10.q xa.xr14.xc11.q xa.xr14.xc12.q xa.xr14.xc13.q xa.xr14.xc14.q xa.xr14.xc15.q
+ xa.xr15.xc0.q xa.xr15.xc1.q xa.xr15.xc2.q xa.xr15.xc3.q xa.xr15.xc4.q xa.xr15.xc5.q
+ xa.xr15.xc6.q xa.xr15.xc7.q xa.xr15.xc8.q xa.xr15.xc9.q xa.xr15.xc10.q xa.xr15.xc11.q
+ xa.xr15.xc12.q xa.xr15.xc13.q xa.xr15.xc14.q xa.xr15.xc15.q )
set aqb = ( xa.xr0.xc0.qb xa.xr0.xc1.qb xa.xr0.xc2.qb xa.xr0.xc3.qb xa.xr0.xc4.qb xa.xr0.xc5.qb
+ xa.xr0.xc6.qb xa.xr0.xc7.qb xa.xr0.xc8.qb xa.xr0.xc9.qb xa.xr0.xc10.qb xa.xr0.xc11.qb
+ xa.xr0.xc12.qb xa.xr0.xc13.qb xa.xr0.xc14.qb xa.xr0.xc15.qb xa.xr1.xc0.qb xa.xr1.xc1.qb
+ xa.xr1.xc2.qb xa.xr1.xc3.qb xa.xr1.xc4.qb xa.xr1.xc5.qb xa.xr1.xc6.qb xa.xr1.xc7.qb
+ xa.xr1.xc8.qb xa.xr1.xc9.qb xa.xr1.xc10.qb xa.xr1.xc11.qb xa.xr1.xc12.qb xa.xr1.xc13.qb
+ xa.xr1.xc14.qb xa.xr1.xc15.qb xa.xr2.xc0.qb xa.xr2.xc1.qb xa.xr2.xc2.qb xa.xr2.xc3.qb
+ xa.xr2.xc4.qb xa.xr2.xc5.qb xa.xr2.xc6.qb xa.xr2.xc7.qb xa.xr2.xc8.qb xa.xr2.xc9.qb
+ xa.xr2.xc10.qb xa.xr2.xc11.qb xa.xr2.xc12.qb xa.xr2.xc13.qb xa.xr2.xc14.qb xa.xr2.xc15.qb
+ xa.xr3.xc0.qb xa.xr3.xc1.qb xa.xr3.xc2.qb xa.xr3.xc3.qb xa.xr3.xc4.qb xa.xr3.xc5.qb
+ xa.xr3.xc6.qb xa.xr3.xc7.qb xa.xr3.xc8.qb xa.xr3.xc9.qb xa.xr3.xc10.qb xa.xr3.xc11.qb
+ xa.xr3.xc12.qb xa.xr3.xc13.qb xa.xr3.xc14.qb xa.xr3.xc15.qb xa.xr4.xc0.qb xa.xr4.xc1.qb
+ xa.xr4.xc2.qb xa.xr4.xc3.qb xa.xr4.xc4.qb xa.xr4.xc5.qb xa.xr4.xc6.qb xa.xr4.xc7.qb
+ xa.xr4.xc8.qb xa.xr4.xc9.qb xa.xr4.xc10.qb xa.xr4.xc11.qb xa.xr4.xc12.qb xa.xr4.xc13.qb
+ xa.xr4.xc14.qb xa.xr4.xc15.qb xa.xr5.xc0.qb xa.xr5.xc1.qb xa.xr5.xc2.qb xa.xr5.xc3.qb
+ xa.xr5.xc4.qb xa.xr5.xc5.qb xa.xr5.xc6.qb xa.xr5.xc7.qb xa.xr5.xc8.qb xa.xr5.xc9.qb
+ xa.xr5.xc10.qb xa.xr5.xc11.qb xa.xr5.xc12.qb xa.xr5.xc13.qb xa.xr5.xc14.qb xa.xr5.xc15.qb
+ xa.xr6.xc0.qb xa.xr6.xc1.qb xa.xr6.xc2.qb xa.xr6.xc3.qb xa.xr6.xc4.qb xa.xr6.xc5.qb
+ xa.xr6.xc6.qb xa.xr6.xc7.qb xa.xr6.xc8.qb xa.xr6.xc9.qb xa.xr6.xc10.qb xa.xr6.xc11.qb
+ xa.xr6.xc12.qb xa.xr6.xc13.qb xa.xr6.xc14.qb xa.xr6.xc15.qb xa.xr7.xc0.qb xa.xr7.xc1.qb
+ xa.xr7.xc2.qb xa.xr7.xc3.qb xa.xr7.xc4.qb xa.xr7.xc5.qb xa.xr7.xc6.qb xa.xr7.xc7.qb
+ xa.xr7.xc8.qb xa.xr7.xc9.qb xa.xr7.xc10.qb xa.xr7.xc11.qb xa.xr7.xc12.qb xa.xr7.xc13.qb
+ xa.xr7.xc14.qb xa.xr7.xc15.qb xa.xr8.xc0.qb xa.xr8.xc1.qb xa.xr8.xc2.qb xa.xr8.xc3.qb
+ xa.xr8.xc4.qb xa.xr8.xc5.qb xa.xr8.xc6.qb xa.xr8.xc7.qb xa.xr8.xc8.qb xa.xr8.xc9.qb
+ xa.xr8.xc10.qb xa.xr8.xc11.qb xa.xr8.xc12.qb xa.xr8.xc13.qb xa.xr8.xc14.qb xa.xr8.xc15.qb
+ xa.xr9.xc0.qb xa.xr9.xc1.qb xa.xr9.xc2.qb xa.xr9.xc3.qb xa.xr9.xc4.qb xa.xr9.xc5.qb
+ xa.xr9.xc6.qb xa.xr9.xc7.qb xa.xr9.xc8.qb xa.xr9.xc9.qb xa.xr9.xc10.qb xa.xr9.xc11.qb
+ xa.xr9.xc12.qb xa.xr9.xc13.qb xa.xr9.xc14.qb xa.xr9.xc15.qb xa.xr10.xc0.qb xa.xr10.xc1.qb
+ xa.xr10.xc2.qb xa.xr10.xc3.qb xa.xr10.xc4.qb xa.xr10.xc5.qb xa.xr10.xc6.qb xa.xr10.xc7.qb
+ xa.xr10.xc8.qb xa.xr10.xc9.qb xa.xr10.xc10.qb xa.xr10.xc11.qb xa.xr10.xc12.qb xa.xr10.xc13.qb
+ xa.xr10.xc14.qb xa.xr10.xc15.qb xa.xr11.xc0.qb xa.xr11.xc1.qb xa.xr11.xc2.qb xa.xr11.xc3.qb
+ xa.xr11.xc4.qb xa.xr11.xc5.qb xa.xr11.xc6.qb xa.xr11.xc7.qb xa.xr11.xc8.qb xa.xr11.xc9.qb
+ xa.xr11.xc10.qb xa.xr11.xc11.qb xa.xr11.xc12.qb xa.xr11.xc13.qb xa.xr11.xc14.qb
+ xa.xr11.xc15.qb xa.xr12.xc0.qb xa.xr12.xc1.qb xa.xr12.xc2.qb xa.xr12.xc3.qb xa.xr12.xc4.qb
+ xa.xr12.xc5.qb xa.xr12.xc6.qb xa.xr12.xc7.qb xa.xr12.xc8.qb xa.xr12.xc9.qb xa.xr12.xc10.qb
+ xa.xr12.xc11.qb xa.xr12.xc12.qb xa.xr12.xc13.qb xa.xr12.xc14.qb xa.xr12.xc15.qb xa.xr13.xc0.qb
+ xa.xr13.xc1.qb xa.xr13.xc2.qb xa.xr13.xc3.qb xa.xr13.xc4.qb xa.xr13.xc5.qb xa.xr13.xc6.qb
+ xa.xr13.xc7.qb xa.xr13.xc8.qb xa.xr13.xc9.qb xa.xr13.xc10.qb xa.xr13.xc11.qb xa.xr13.xc12.qb
+ xa.xr13.xc13.qb xa.xr13.xc14.qb xa.xr13.xc15.qb xa.xr14.xc0.qb xa.xr14.xc1.qb xa.xr14.xc2.qb
+ xa.xr14.xc3.qb xa.xr14.xc4.qb xa.xr14.xc5.qb xa.xr14.xc6.qb xa.xr14.xc7.qb xa.xr14.xc8.qb
+ xa.xr14.xc9.qb xa.xr14.xc10.qb xa.xr14.xc11.qb xa.xr14.xc12.qb xa.xr14.xc13.qb xa.xr14.xc14.qb
+ xa.xr14.xc15.qb xa.xr15.xc0.qb xa.xr15.xc1.qb xa.xr15.xc2.qb xa.xr15.xc3.qb xa.xr15.xc4.qb
+ xa.xr15.xc5.qb xa.xr15.xc6.qb xa.xr15.xc7.qb xa.xr15.xc8.qb xa.xr15.xc9.qb xa.xr15.xc10.qb
+ xa.xr15.xc11.qb xa.xr15.xc12.qb xa.xr15.xc13.qb xa.xr15.xc14.qb xa.xr15.xc15.qb )
set cq = ( xa.xr16.xc0.q xa.xr16.xc1.q xa.xr16.xc2.q xa.xr16.xc3.q xa.xr16.xc4.q xa.xr16.xc5.q
+ xa.xr16.xc6.q xa.xr16.xc7.q xa.xr16.xc8.q xa.xr16.xc9.q xa.xr16.xc10.q xa.xr16.xc11.q
+ xa.xr16.xc12.q xa.xr16.xc13.q xa.xr16.xc14.q xa.xr16.xc15.q )
set cqb = ( xa.xr16.xc0.qb xa.xr16.xc1.qb xa.xr16.xc2.qb xa.xr16.xc3.qb xa.xr16.xc4.qb
+ xa.xr16.xc5.qb xa.xr16.xc6.qb xa.xr16.xc7.qb xa.xr16.xc8.qb xa.xr16.xc9.qb xa.xr16.xc10.qb
+ xa.xr16.xc11.qb xa.xr16.xc12.qb xa.xr16.xc13.qb xa.xr16.xc14.qb xa.xr16.xc15.qb )

* BIAS
* its operating point becomes the .nodeset of every later analysis
op
let x1 = v(xbias.nb)
let x2 = v(xbias.rt)
let x3 = v(ibn)
let x4 = v(ibp)
let x5 = v(lkb)
let vd = v(vdd)
let vsg = vd - x4
let ilkb = i(vlkb)*1e9
let lkbmv = v(lkb)*1000
set vddv = "$&vd"
set vsg = "$&vsg"
set lkbv = "$&x5"
set lkbias = "$&ilkb"
echo "drv: LKB $&lkbmv mV, sk_lkbias $&ilkb nA, V_SG(IBP) $&vsg V"
if x2 < 0.1
  set ok = 0
  echo "drv: the bias copy did not start (RT below 0.1 V)"
end
alterparam pnb = $&x1
alterparam prt = $&x2
alterparam pibn = $&x3
alterparam pibp = $&x4
alterparam plkb = $&x5
destroy all

* ARRAY, ALL 1 THEN ALL 0
* 50 mV steps from 0.5 V to the floor, then 2.5 mV steps in segments of 25 mV below the
* last point held. A point that did not converge is solved again alone.
foreach pat 1 0
  set sg = 1
  if $pat = 0
    set sg = -1
    alterparam pq = 0
  end
  reset
  set top = 0.5025
  set bot = $fl
  set stp = 0.05
  set again = 0
  set drvp = -1
  repeat 20
    let tx = $top + 0.005
    delete all
    save v(vrail) i(vrl) $aq $aqb
    stop when v(vrail) > $&tx
    dc vrl $top $bot -$stp
    let vr = v(vrail)
    let np = length(vr)
    let npx = floor(($top - $bot)/$stp + 0.5) + 1
    let vx = $top - $stp*vector(np)

    * cells lost at each point (stored difference under 20 % of the rail), points off
    * the swept rail
    let sg = $sg
    let nl = vr*0
    let i = 1
    foreach n $aq
      set j = "$&i"
      let nl = nl + (sg*(v($n) - v($aqb[$j])) le 0.2*vr)
      let i = i + 1
    end
    let off = abs(vr - vx) gt 0.001
    let bad = (nl gt 0) + off
    let kf = vecmin(vector(np) + 2*npx*(bad eq 0))
    let full = np eq npx
    let conv = 1
    if kf < np
      * a point solved alone is a scalar, which takes no index
      if np > 1
        let conv = 1 - off[kf]
      else
        let conv = 1 - off
      end
    else
      let kf = np
    end
    let vf = $top - $stp*kf
    let vt = vf + $stp
    set kf = "$&kf"
    set np = "$&np"
    set full = "$&full"
    set conv = "$&conv"
    set vf = "$&vf"
    set vt = "$&vt"

    * rail current at 0.35 V, all 0, for cell_leak_na where both patterns reach the floor
    if $pat = 0
      if $stp = 0.05
        if $kf > 3
          let irl = -i(vrl)
          let il = irl[3]
          set ileak0 = "$&il"
        end
      end
    end
    destroy all

    * floor, next segment, a point solved again, or the first loss
    if $kf = $np
      if $full = 0
        set ok = 0
        echo "drv: pattern $pat: the sweep from $top V stopped early"
        break
      end
      if $bot < $flx
        set drvp = $bot
        set drvfloor = 1
        echo "drv: pattern $pat holds every cell down to the floor, $bot V"
        break
      end
      set again = 0
      set top = $bot
      let b = $bot - 0.025
      if b < $fl
        let b = $fl
      end
      set bot = "$&b"
    else
      if $stp = 0.05
        echo "drv: pattern $pat loses a cell between $vt and $vf V in 50 mV steps"
        set top = $vt
        let b = $vt - 0.025
        set bot = "$&b"
        set stp = 0.0025
      else
        if $conv = 1
          if $kf = 0
            if $again = 0
              set ok = 0
              echo "drv: pattern $pat not held at $top V, the top of a sweep"
              break
            end
          end
          set drvp = $vf
          echo "drv: pattern $pat loses its first cell at $vf V"
          break
        end
        if $again = 1
          set ok = 0
          echo "drv: pattern $pat: no convergence at $vf V, solved alone or in the sweep"
          break
        end
        echo "drv: pattern $pat: no convergence at $vf V in the sweep, solved alone"
        set again = 1
        set top = $vf
        set bot = $vf
      end
    end
  end
  if $drvp < 0
    set ok = 0
  end
  if $drvp > $drvmax
    set drvmax = $drvp
  end
end

* RAIL CURRENT AT ARRAY_DRV + 150 MV, ALL 0
set ileak = -1
if $drvmax > 0
  if $drvmax < $flx
    set ileak = $ileak0
  end
end
if $drvmax > 0
  if $ileak < 0
    let vs = $drvmax + 0.15
    let st = vs - 0.5
    set vs = "$&vs"
    set st = "$&st"
    delete all
    save v(vrail) i(vrl)
    dc vrl 0.5 $vs $st
    let vr = v(vrail)
    let irl = -i(vrl)
    let np = length(vr)
    if abs(vr[np-1] - $vs) < 0.001
      let il = irl[np-1]
      set ileak = "$&il"
    end
    destroy all
  end
end

* CANARY TRIP
* All rows at 1 at VDD, 100 ns descent, 2 us dwell, 300 ns restore, read 170 ns later.
* A run ends once a canary's QB passes 60 % of the step. A run that stops on 'Timestep
* too small' is never read: it is run again with another step limit and a shifted
* pulse, then with trap.
set ctrip = -1
set tmaxs = ( 20n 17n 11n 20n 13n 7n )
set tdels = ( 0 2e-9 5e-9 1e-9 3e-9 4e-9 )
if $ok = 1
  alterparam pt = $vddv
  alterparam pq = $vddv
  alterparam pc = $vddv
  reset
  option method=gear
  * First step at the trip expected from V_SG(IBP) and LKB. Moves of 10, 10, 10, 20,
  * 40 mV until one step holds and a lower one flips, then that bracket halved to 5 mV.
  let k = 5*floor((53 + 929*$vsg - 85*$lkbv)/5 + 0.5)
  set vk = "$&k"
  set hold = 0
  set flip = 0
  set move = 10
  set nmove = 0
  repeat 16
    let vstep = $vk/1000
    let xq = 0.6*vstep
    set vstep = "$&vstep"
    set xq = "$&xq"
    set done = 0
    set try = 0
    repeat 6
      if $done = 0
        let t = $try + 1
        set try = "$&t"
        if $try = 4
          option method=trap
        end
        set tmax = $tmaxs[$try]
        set td = $tdels[$try]
        let ts = 2.57e-6 + $td
        set ts = "$&ts"
        alter @vrl[pulse] = [ $vddv $vstep $td 100n 300n 2u 10u ]
        delete all
        save v(vrail) $cq $cqb
        foreach n $cqb
          stop when v($n) > $xq
        end
        tran 20n $ts 0 $tmax
        option method=gear

        * a canary caught in the last 100 ns of the dwell or later: run on to the read
        let np = length(time)
        let tend = time[np-1]
        let qbx = 0
        foreach n $cqb
          let qb = v($n)
          if qb[np-1] > qbx
            let qbx = qb[np-1]
          end
        end
        let late = (tend lt ($ts - 1e-9))*(qbx gt $xq)*(tend gt (2.0e-6 + $td))
        set late = "$&late"
        if $late = 1
          let tns = tend*1e9
          echo "drv: step $vk mV: a canary passed 60 % at $&tns ns, run on to the read"
          delete all
          resume
        end

        * flipped at the end, written at the start
        let np = length(time)
        let tend = time[np-1]
        let vr = v(vrail)
        let nflip = 0
        let nw = 0
        let qbx = 0
        let i = 1
        foreach n $cq
          set j = "$&i"
          let dq = v($n) - v($cqb[$j])
          let qb = v($cqb[$j])
          if dq[np-1] < 0.2*vr[np-1]
            let nflip = nflip + 1
          end
          if dq[0] < 0.8*$vddv
            let nw = nw + 1
          end
          if qb[np-1] > qbx
            let qbx = qb[np-1]
          end
          let i = i + 1
        end
        let early = tend lt ($ts - 1e-9)
        let caught = early*(qbx gt $xq)*(1 - $late)
        let good = caught + (1 - early)
        let tns = tend*1e9
        echo "drv: step $vk mV, run $try: $&nflip canaries flipped, run to $&tns ns, $&np points"
        set nflip = "$&nflip"
        set nw = "$&nw"
        set caught = "$&caught"
        set done = "$&good"
        destroy all
      end
    end
    if $done = 0
      set ok = 0
      echo "drv: the step at $vk mV stopped in every run"
      break
    end
    if $nw > 0
      set ok = 0
      echo "drv: $nw canaries not written in the step at $vk mV"
      break
    end

    * next step
    if $caught = 1
      set nflip = 1
    end
    if $nflip > 0
      if $vk > $flip
        set flip = $vk
      end
    else
      if $hold = 0
        set hold = $vk
      end
      if $vk < $hold
        set hold = $vk
      end
    end
    if $hold = 0
      let k = $vk + $move
    else
      if $flip = 0
        let k = $vk - $move
      else
        if $hold - $flip <= 5
          set ctrip = $flip
          break
        end
        let k = 5*floor(($hold + $flip)/10)
      end
    end
    let nm = $nmove + 1
    set nmove = "$&nm"
    if $nmove > 2
      let mv = 2*$move
      set move = "$&mv"
    end
    if k > 700
      set ok = 0
      echo "drv: canaries flip at every step up to 0.7 V"
      break
    end
    if k < 200
      set ok = 0
      echo "drv: no canary flips down to 0.2 V"
      break
    end
    set vk = "$&k"
  end
end
if $ctrip < 0
  set ok = 0
  echo "drv: no canary trip"
end

* CANARY FLIP TIME, ONE CODE BELOW THE TRIP
* from the rail's arrival to the first crossing of Q and QB, interpolated; the run ends
* once a QB passes 80 % of the step
set tflip = -1
if $ctrip > 0
  let vstep = ($ctrip - 30)/1000
  let xq = 0.8*vstep
  set vstep = "$&vstep"
  set xq = "$&xq"
  set done = 0
  set try = 0
  repeat 6
    if $done = 0
      let t = $try + 1
      set try = "$&t"
      if $try = 4
        option method=trap
      end
      set tmax = $tmaxs[$try]
      set td = $tdels[$try]
      let ts = 2.1e-6 + $td
      set ts = "$&ts"
      alter @vrl[pulse] = [ $vddv $vstep $td 100n 300n 2u 10u ]
      delete all
      save v(vrail) $cq $cqb
      foreach n $cqb
        stop when v($n) > $xq
      end
      tran 20n $ts 0 $tmax
      option method=gear

      * first crossing over the canaries
      let np = length(time)
      let tend = time[np-1]
      let tfirst = 1
      let qbx = 0
      let i = 1
      foreach n $cq
        set j = "$&i"
        let d = v($n) - v($cqb[$j])
        let qb = v($cqb[$j])
        let neg = (d lt 0)*(time gt (1e-7 + $td))
        let i1 = vecmin(vector(np) + 2*np*(neg eq 0))
        if i1 < np
          let tc = time[i1-1] + (time[i1] - time[i1-1])*d[i1-1]/(d[i1-1] - d[i1])
          if tc < tfirst
            let tfirst = tc
          end
        end
        if qb[np-1] > qbx
          let qbx = qb[np-1]
        end
        let i = i + 1
      end
      let good = (tend gt ($ts - 1e-9)) + (qbx gt $xq)
      set done = "$&good"
      if $done = 0
        let tns = tend*1e9
        echo "drv: flip-time run $try stopped at $&tns ns"
      else
        if tfirst < 1
          let tfl = (tfirst - 1e-7 - $td)*1e9
          set tflip = "$&tfl"
          echo "drv: step $vstep V: first canary flips $&tfl ns after the rail arrives"
        else
          echo "drv: step $vstep V: no canary flipped within the 2 us dwell"
        end
      end
      destroy all
    end
  end
  if $done = 0
    echo "drv: the flip-time run stopped in every run"
  end
end

* FIGURES
if $ok = 1
  let a_mv = $drvmax*1000
  let mg = $ctrip - a_mv
  echo "array_drv_mv = $&a_mv"
  echo "canary_trip_mv = $ctrip"
  echo "margin_mv = $&mg"
  echo "array_drv_at_floor = $drvfloor"
  if $tflip > 0
    echo "canary_flip_ns = $tflip"
  end
  echo "lkbias_na = $lkbias"
  if $ileak > 0
    let lk = $ileak/272*1e9
    echo "cell_leak_na = $&lk"
  end
else
  echo "drv: a measurement failed, no figures"
end
.endc
.end
