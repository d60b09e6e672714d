* drv: retention of sk_array with every word line low and the write and read bitlines
* parked at 0 V through a source resistance, as under RET. The canaries' sinks are biased
* from a copy of the regulator's bias path (sk_bias and sk_lkbias, REG_EN high).
*   array_drv_mv   highest rail at which any of the 256 array cells has lost its state:
*                  a static downward DC sweep of the rail (continuation from the written
*                  state given by .nodeset), once storing all 0 and once all 1; the canary
*                  row holds 0 in both (its sinks then carry no current), so it cannot
*                  disturb the array's sweep; 0.5 V down to the floor (0.2025 V) in 2.5 mV
*                  steps. Where every cell holds its state down to the floor, the floor is
*                  printed: an upper bound of the array's retention voltage (and
*                  array_drv_at_floor = 1), so that margin_mv is then a lower bound
*   canary_trip_mv the calibration's own step, dwell and restore, in 5 mV steps: all rows
*                  written to 1 at VDD, rail descent (100 ns ramp), 2 us at the step
*                  voltage (the controller's settle and dwell), restore to VDD (300 ns
*                  ramp: with mismatch a 2-100 ns ramp stops on 'timestep too small'), read
*                  the canaries' state 170 ns later; the trip is the highest step at which
*                  any of the 16 canaries no longer holds 1. The steps start two steps
*                  above the canaries' static trip, from a DC sweep in the same run (0.7 V
*                  down, stopping after the first canary's fold), and go down to 40 mV
*                  below it.
*   margin_mv      canary_trip_mv - array_drv_mv
*   canary_flip_ns one code (30 mV) below canary_trip_mv: time from the rail's arrival at
*                  the step to the first canary whose Q falls below its QB (the controller
*                  reads the word once the dwell ends; the aim is a third of the 1 us dwell)
*   canary_flips_333ns  how many of the 16 canaries have flipped by 333 ns in that run
*   lkbias_na      supply current of the sk_lkbias copy (its replicas), operating point
*   cell_leak_na   rail current at array_drv + 150 mV over 272 cells (canaries at 0)
* A cell has lost its state where its stored difference (Q-QB for a 1) has fallen below
* 20 % of the rail: flipped, or faded towards the metastable point.
* A figure whose sweep, transient or check failed is not printed.

.param pt=0.6 pq=0.6 pc=0
.options itl2=500 abstol=1e-15 klu
* itl2: let Newton follow a cell's fold in the DC sweep instead of restarting the whole
* array from scratch; abstol below the fA leakage of the cold corners

vvdd vdd 0 {vdd}
* rail: swept in DC; in the transient a step from VDD to the step voltage and back,
* through the source resistance of a header switch
vrl rsrc 0 dc 0.6 pulse({vdd} 0.3 30n 100n 300n 2u 10u)
rrl rsrc VRAIL 100
* write word lines: all rows written at once at the start of each transient step
vwwl wwls 0 pulse(0 {vdd} 5n 150p 150p 10n 1)
* write data: WBL at VDD for the write, then parked at 0 V; WBLB parked at 0 V
vwbl wbls 0 pulse(0 {vdd} 1n 150p 150p 20n 1)
vpark park 0 0

rwwl16 wwls WWL16 1k
rwwl15 wwls WWL15 1k
rwwl14 wwls WWL14 1k
rwwl13 wwls WWL13 1k
rwwl12 wwls WWL12 1k
rwwl11 wwls WWL11 1k
rwwl10 wwls WWL10 1k
rwwl9 wwls WWL9 1k
rwwl8 wwls WWL8 1k
rwwl7 wwls WWL7 1k
rwwl6 wwls WWL6 1k
rwwl5 wwls WWL5 1k
rwwl4 wwls WWL4 1k
rwwl3 wwls WWL3 1k
rwwl2 wwls WWL2 1k
rwwl1 wwls WWL1 1k
rwwl0 wwls WWL0 1k
rrwl16 park RWL16 1k
rrwl15 park RWL15 1k
rrwl14 park RWL14 1k
rrwl13 park RWL13 1k
rrwl12 park RWL12 1k
rrwl11 park RWL11 1k
rrwl10 park RWL10 1k
rrwl9 park RWL9 1k
rrwl8 park RWL8 1k
rrwl7 park RWL7 1k
rrwl6 park RWL6 1k
rrwl5 park RWL5 1k
rrwl4 park RWL4 1k
rrwl3 park RWL3 1k
rrwl2 park RWL2 1k
rrwl1 park RWL1 1k
rrwl0 park RWL0 1k
rwbl15 wbls WBL15 2k
rwbl14 wbls WBL14 2k
rwbl13 wbls WBL13 2k
rwbl12 wbls WBL12 2k
rwbl11 wbls WBL11 2k
rwbl10 wbls WBL10 2k
rwbl9 wbls WBL9 2k
rwbl8 wbls WBL8 2k
rwbl7 wbls WBL7 2k
rwbl6 wbls WBL6 2k
rwbl5 wbls WBL5 2k
rwbl4 wbls WBL4 2k
rwbl3 wbls WBL3 2k
rwbl2 wbls WBL2 2k
rwbl1 wbls WBL1 2k
rwbl0 wbls WBL0 2k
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

xa WWL16 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 RWL16
+ RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WBL15 WBL14
+ WBL13 WBL12 WBL11 WBL10 WBL9 WBL8 WBL7 WBL6 WBL5 WBL4 WBL3 WBL2 WBL1 WBL0 WBLB15 WBLB14 WBLB13
+ WBLB12 WBLB11 WBLB10 WBLB9 WBLB8 WBLB7 WBLB6 WBLB5 WBLB4 WBLB3 WBLB2 WBLB1 WBLB0 RBL15 RBL14 RBL13
+ RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0 VRAIL 0 LKB sk_array

* the canaries' sink bias: a copy of the regulator's bias (sk_bias) and sk_lkbias, enabled;
* vlkb measures sk_lkbias's supply current
xbias vdd ibp ibn vdd 0 sk_bias
vlkb vdd vdlk 0
xlkb vdd ibp LKB vdlk 0 sk_lkbias
* the bias's own operating point, found once and then given to every later analysis, so
* that Newton starts there and no gmin stepping scrambles the cells' written state
.param pnb=0.45 prt=0.25 pibn=0.25 pibp={vdd-0.35} plkb=0.15
.nodeset v(xbias.nb)={pnb} v(xbias.rt)={prt} v(ibn)={pibn} v(ibp)={pibp} v(lkb)={plkb}
+ v(xbias.su)=0 v(xbias.s1)={vdd} v(xbias.enb)=0 v(xlkb.enb)=0

* the written state at the top of each DC sweep (pt = 0.6 V; VDD for the transient): Q of
* every array cell at pq and QB at pt - pq, likewise the canaries with pc (both nodes given:
* the mismatched array converges at once, and no cell starts near its metastable point)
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
* Scalars are carried from one analysis to the next as shell variables (set), since a
* vector made by let lives only in the plot of its analysis.
set num_threads=1
* a DC point that fails to converge (a cell's fold at a cold corner) ends its sweep
* quickly instead of in a long transient operating point
optran 1 1 1 10n 100n 0
set ok = 1
set drvmax = -1
set drvfloor = 0

* ---- the bias copy's operating point, and sk_lkbias's supply current ----
op
let x1 = v(xbias.nb)
let x2 = v(xbias.rt)
let x3 = v(ibn)
let x4 = v(ibp)
let x5 = v(lkb)
let vd = v(vdd)
set vddv = "$&vd"
let ilkb = i(vlkb)*1e9
let lkbmv = v(lkb)*1000
set lkbias = "$&ilkb"
echo "drv: LKB $&lkbmv mV, sk_lkbias $&ilkb nA, V_SG(IBP) $&vd - $&x4 V"
if x2 < 0.1
  set ok = 0
  echo "drv: the bias copy did not start (RT below 0.1 V)"
end
alterparam pnb = $&x1
alterparam prt = $&x2
alterparam pibn = $&x3
alterparam pibp = $&x4
alterparam plkb = $&x5
reset
destroy all

* ---- array, all 1 then all 0: static downward sweep ----
* 2.5 mV steps, 0.5 V down to 0.2 V in one sweep, and no lower: 0.2 V lies below the
* calibration's code range (0.25-0.70 V), and below it every fold costs gmin stepping
* (minutes a sample, too long for ten samples at five corners). A cell that holds its
* state down to 0.2 V prints no array_drv_mv, so the canary_margin row is not met there
* and says so (note 'Array and canary: retention margin and canary speed'). Each segment starts from the written
* state (.nodeset). A point that does not converge (a fold at a cold corner) ends its
* segment; that point is taken as the loss.
foreach pat 1 0
  if $pat = 0
    alterparam pq=0
    reset
  end
  set found = 0
  foreach top 0.5
    if $found = 0
      let b = $top - 0.0475
      let npx = 20
      if $top = 0.5
        let b = 0.2025
        let npx = 120
      end
      set bot = "$&b"
      dc vrl $top $bot -0.0025
      let okv = $ok
      let vr = v(vrail)
      let np = length(vr)
      let m = vr*0 + 2
      foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
          set nq = "xa.xr{$r}.xc{$c}.q"
          set nqb = "xa.xr{$r}.xc{$c}.qb"
          let s = (v($nq) - v($nqb))/vr
          if $pat = 0
            let s = -s
          end
          let m = (m + s - abs(m - s))/2
        end
      end
      * every cell in its written state at the top of the sweep
      if $top = 0.5
        if m[0] < 0.5
          let okv = 0
          echo "drv: pattern $pat not written at the top of the sweep"
        end
      end
      let kf = floor(mean(m gt 0.2)*np + 0.5)
      let drvp = -1
      let atfloor = 0
      if kf < np
        let drvp = vr[kf]
      else
        if np < npx
          let drvp = vr[np-1] - 0.0025
        else
          * every cell holds down to the floor: the floor bounds the retention voltage
          let drvp = vr[np-1]
          let atfloor = 1
        end
      end
      set ok = "$&okv"
      if drvp > 0
        if atfloor = 1
          echo "drv: pattern $pat holds every cell down to the floor, $&drvp V"
          set drvfloor = 1
        else
          echo "drv: pattern $pat loses its first cell at $&drvp V"
        end
        if drvp > $drvmax
          set drvmax = "$&drvp"
        end
        set found = 1
      end
      destroy all
    end
  end
  if $found = 0
    set ok = 0
    echo "drv: pattern $pat: no cell lost its state down to the end of the sweep"
  end
end

* ---- rail current at array_drv + 150 mV (the sleep rail), pattern 0, canaries at 0 ----
set ileak = -1
if $drvmax > 0
  let vs = $drvmax + 0.15
  set vs = "$&vs"
  dc vrl 0.5 $vs -0.01
  let irl = -i(vrl)
  let il = irl[length(irl)-1]
  set ileak = "$&il"
end

* ---- canaries: static trip (DC), to place the transient steps ----
* from 0.7 V, the top of the code range, to 0.5 V in one sweep, then in 25 mV segments
* down to the floor, stopping after the first segment in which a canary loses its 1: each
* fold below the first costs gmin stepping and a transient operating point (over 15
* minutes a sample at ss_cold when the sweep ran through all 16 folds). Each segment
* starts again from the written state (.nodeset); a segment that stops early is taken as a
* loss at the point where it stopped.
alterparam pq=0
alterparam pt=0.7
alterparam pc=0.7
reset
set ctdc = -1
foreach top 0.7 0.5 0.475 0.45 0.425 0.4 0.375 0.35 0.325 0.3 0.275 0.25 0.225
  if $ctdc < 0
    let b = $top - 0.0225
    let npx = 10
    if $top = 0.7
      let b = 0.5025
      let npx = 80
    end
    set bot = "$&b"
    dc vrl $top $bot -0.0025
    let okv = $ok
    let vr = v(vrail)
    let np = length(vr)
    let m = vr*0 + 2
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      set nq = "xa.xr16.xc{$c}.q"
      set nqb = "xa.xr16.xc{$c}.qb"
      let s = (v($nq) - v($nqb))/vr
      let m = (m + s - abs(m - s))/2
    end
    if $top = 0.7
      if m[0] < 0.5
        let okv = 0
        echo "drv: canaries not written at the top of the sweep"
      end
    end
    let kf = floor(mean(m gt 0.2)*np + 0.5)
    let ct = -1
    if kf < np
      let ct = vr[kf]
    else
      if np < npx
        let ct = vr[np-1] - 0.0025
      end
    end
    set ok = "$&okv"
    if ct > 0
      set ctdc = "$&ct"
      echo "drv: canary static trip $&ct V"
    end
    destroy all
  end
end
if $ctdc < 0
  set ok = 0
  echo "drv: no canary lost its 1 in the static sweep"
end

* ---- canaries: step, dwell and restore, in 5 mV steps ----
* first step: the 5 mV grid point at or above the static trip, plus two steps; then down
* to 40 mV below the static trip at most (the descent couples the canaries' 0 nodes a few
* tens of mV below VSS, so the trip in the dwell lies below the static one)
set ctrip = -1
if $ctdc > 0
  * the transient starts from everything written to 1 at VDD
  alterparam pt=$vddv
  alterparam pq=$vddv
  alterparam pc=$vddv
  reset
  let vk = ceil($ctdc/0.005 - 0.001)*0.005 + 0.010
  set vk = "$&vk"
  set first = 1
  repeat 11
    alter @vrl[pulse] = [ $vddv $vk 30n 100n 300n 2u 10u ]
    tran 10n 2.6u
    let tend = time[length(time)-1]
    if tend < 2.59e-6
      * the restore at the cold corners can stop on 'timestep too small': run the step
      * again through a 1 kohm source and a 5 ns step limit
      destroy all
      alter rrl 1k
      tran 10n 2.6u 0 5n
      alter rrl 100
    end
    let okv = $ok
    let tend = time[length(time)-1]
    if tend < 2.59e-6
      let okv = 0
    end
    let nflip = 0
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      set nq = "xa.xr16.xc{$c}.q"
      set nqb = "xa.xr16.xc{$c}.qb"
      let dq = v($nq) - v($nqb)
      if dq[length(dq)-1] < 0.2*$vddv
        let nflip = nflip + 1
      end
    end
    echo "drv: step $vk V: $&nflip canaries flipped"
    set ok = "$&okv"
    if $ok = 0
      break
    end
    if nflip > 0
      if $first = 1
        * flipped at the first step: the steps did not start above the trip
        set ok = 0
        echo "drv: canaries flipped at the first step"
      else
        set ctrip = $vk
      end
      break
    end
    set first = 0
    let vk = $vk - 0.005
    set vk = "$&vk"
    destroy all
  end
end
if $ctrip < 0
  set ok = 0
  echo "drv: no canary flipped within the steps"
end

* ---- canaries: time to flip one code (30 mV) below the trip ----
set tflip = -1
set nfl = -1
if $ctrip > 0
  destroy all
  let vk = $ctrip - 0.030
  set vk = "$&vk"
  alter @vrl[pulse] = [ $vddv $vk 30n 100n 300n 2u 10u ]
  tran 5n 1.2u 0 5n
  let tend = time[length(time)-1]
  if tend > 1.19e-6
    let tfirst = 1
    let nf = 0
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      set nq = "xa.xr16.xc{$c}.q"
      set nqb = "xa.xr16.xc{$c}.qb"
      let neg = (v($nq) lt v($nqb)) * (time gt 1.3e-7)
      let tc = time*neg + (1 - neg)
      let tcm = vecmin(tc)
      if tcm < tfirst
        let tfirst = tcm
      end
      if tcm < 4.63e-7
        let nf = nf + 1
      end
    end
    set nfl = "$&nf"
    if tfirst < 1
      let tfl = (tfirst - 1.3e-7)*1e9
      set tflip = "$&tfl"
      echo "drv: step $vk V: first canary flips $&tfl ns after the rail arrives"
    else
      echo "drv: step $vk V: no canary flipped within 1.07 us"
    end
  else
    echo "drv: the flip-time run stopped early"
  end
end

if $ok = 1
  let a_mv = $drvmax*1000
  let c_mv = $ctrip*1000
  let mg = c_mv - a_mv
  echo "array_drv_mv = $&a_mv"
  echo "canary_trip_mv = $&c_mv"
  echo "margin_mv = $&mg"
  echo "array_drv_at_floor = $drvfloor"
  if $tflip > 0
    echo "canary_flip_ns = $tflip"
  end
  if $nfl >= 0
    echo "canary_flips_333ns = $nfl"
  end
  echo "lkbias_na = $lkbias"
  if $ileak > 0
    let lk = $ileak/272*1e9
    echo "cell_leak_na = $&lk"
  end
else
  echo "drv: a measurement failed; no figures"
end
.endc
.end
