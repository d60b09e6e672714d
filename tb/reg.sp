reg: sk_regulator with the real array as load, in retention and in the calibration

.include $ROOT/spice/sk_regulator.spice
.options klu

* Run parameters: the defaults set the start-up run (bias and OTA as with REG_EN low), and
* the state runs change them with alterparam.
.param kcopy=1 penable=0 pcode3=1 pcode2=1 pcode1=1 pcode0=1 pbleed=0 tbleed=1
.param prail=0.7 pcq=0
.param pnb=0 prt=0 pibp={vdd} pibn=0 pg={vdd} ptail={vdd} pd1=0 plkb=0
* string taps as a share of the rail (sk_rstring's resistor lengths)
.param rt1=0.8928 rt2=0.80636 rt3=0.73519 rt4=0.67557 rt5=0.62492 rt6=0.58133 rt7=0.54345
+ rt8=0.51021 rt9=0.48082 rt10=0.45465 rt11=0.43119 rt12=0.41005 rt13=0.39091 rt14=0.37348
+ rt15=0.35755

* SUPPLIES AND SOURCES
Vdd vdd 0 {vdd}
Vref vrefs 0 0.25
Rref vrefs vref 10k
* controls; start-up run: CODE = 15, CAP_EN high, BLEED_EN low, REG_EN rising at 0.5 us
* (150 ps edge); BLEED_EN rises at tbleed where it starts low
Vc3 c3s 0 {vdd*pcode3}
Vc2 c2s 0 {vdd*pcode2}
Vc1 c1s 0 {vdd*pcode1}
Vc0 c0s 0 {vdd*pcode0}
Vcap caps 0 {vdd}
Vbl bls 0 pwl(0 {vdd*pbleed} {tbleed} {vdd*pbleed} {tbleed+150p} {vdd})
Ven ens 0 pwl(0 {penable} 0.5u {penable} 0.50015u {vdd})
Rc3 c3s c3 1k
Rc2 c2s c2 1k
Rc1 c1s c1 1k
Rc0 c0s c0 1k
Rcap caps cap 1k
Rbl bls bl 1k
Ren ens en 1k

* REGULATOR AND LOAD
Xreg vref c3 c2 c1 c0 en bl cap vrail lkb_reg vdd 0 sk_regulator
* array rail through its ammeter; all word lines and bitlines at 0 V through 100 ohm
Vam vrail varr 0
Vz zs 0 0
Rz zs z 100
* LKB from the regulator, as in sk_macro: the sinks biased, with no drain-source voltage on a
* canary that holds 0
Xarr z z z z z z z z z z z z z z z z z z z z z z z z z z z z z z z z z z
+ z z z z z z z z z z z z z z z z z z z z z z z z z z z z z z z z z z
+ z z z z z z z z z z z z z z varr 0 lkb_reg sk_array

* COPIES FOR THE TAIL, BIAS, BLEED, STRING, FLOOR AND THE PASS WINDOW
* every source scaled by kcopy, so that the state runs hold the copies off
Vdb vdb 0 {vdd*kcopy}
Xb2 vdb ibp2 ibn2 vdb 0 sk_bias
Vr2 r2 0 {0.25*kcopy}
Vdo vdo 0 {vdd*kcopy}
Xo2 r2 r2 o2 ibp2 vdo 0 sk_ota5t
Vp3s p3s 0 {0.255*kcopy}
Rp3 p3s p3 1k
Vdo3 vdo3 0 {vdd*kcopy}
Xo3 p3 r2 ceil ibp2 vdo3 0 sk_ota5t
Vdp vdp 0 {vdd*kcopy}
Vflo flos 0 {0.1*kcopy}
Rflo flos flo 1k
Vm15c m15c 0 {0.7*kcopy}
Vb15c b15c 0 {0.7*kcopy}
Vm15f m15f 0 {0.7*kcopy}
Vb15f b15f 0 {0.7*kcopy}
Vm0c m0c 0 {0.25*kcopy}
Vb0c b0c 0 {0.25*kcopy}
Xpmc m15c ceil vdp 0 vdp sk_regpass
Xpbc b15c ceil ceil 0 vdp sk_regpass
Xpmf m15f flo vdp 0 vdp sk_regpass
Xpbf b15f flo flo 0 vdp sk_regpass
Xpm0 m0c ceil vdp vdp vdp sk_regpass
Xpb0 b0c ceil ceil vdp vdp sk_regpass
Vbl7 bl7 0 {0.7*kcopy}
Vbl2 bl2 0 {0.25*kcopy}
Vdbl vdbl 0 {vdd*kcopy}
Xbl7 bl7 vdb ibn2 ibp2 r2 vdbl 0 sk_bleed
Xbl2 bl2 vdb ibn2 ibp2 r2 vdbl 0 sk_bleed
Vst st 0 {0.7*kcopy}
Vdst vdst 0 {vdd*kcopy}
Xst st vdst vdst vdst vdst tapc vdst 0 sk_rstring
Vfl fl 0 {0.7*kcopy}
Xfl fl ibn2 0 sk_regfloor

* INITIAL STATE
* Held at these values for the operating point of each run and released at 0 s: rail and
* cap (with the cap_cmim's inner node), the bias core, and Q of every cell, which sets its
* QB (data cells at 0, the canary row xr16 at pcq). Each held node costs a scan of every
* matrix column in each step of that operating point (ngspice's ZeroNoncurRow).
.ic v(vrail)={prail} v(xreg.cz)={prail} v(xreg.ct)={prail} v(xreg.xc.1)={prail}
.ic v(xreg.xbias.nb)={pnb} v(xreg.xbias.rt)={prt} v(xreg.ibp)={pibp} v(xreg.ibn)={pibn}
.ic v(xarr.xr0.xc15.q)=0 v(xarr.xr0.xc14.q)=0 v(xarr.xr0.xc13.q)=0 v(xarr.xr0.xc12.q)=0 v(xarr.xr0.xc11.q)=0 v(xarr.xr0.xc10.q)=0 v(xarr.xr0.xc9.q)=0 v(xarr.xr0.xc8.q)=0 v(xarr.xr0.xc7.q)=0 v(xarr.xr0.xc6.q)=0 v(xarr.xr0.xc5.q)=0 v(xarr.xr0.xc4.q)=0 v(xarr.xr0.xc3.q)=0 v(xarr.xr0.xc2.q)=0 v(xarr.xr0.xc1.q)=0 v(xarr.xr0.xc0.q)=0
.ic v(xarr.xr1.xc15.q)=0 v(xarr.xr1.xc14.q)=0 v(xarr.xr1.xc13.q)=0 v(xarr.xr1.xc12.q)=0 v(xarr.xr1.xc11.q)=0 v(xarr.xr1.xc10.q)=0 v(xarr.xr1.xc9.q)=0 v(xarr.xr1.xc8.q)=0 v(xarr.xr1.xc7.q)=0 v(xarr.xr1.xc6.q)=0 v(xarr.xr1.xc5.q)=0 v(xarr.xr1.xc4.q)=0 v(xarr.xr1.xc3.q)=0 v(xarr.xr1.xc2.q)=0 v(xarr.xr1.xc1.q)=0 v(xarr.xr1.xc0.q)=0
.ic v(xarr.xr2.xc15.q)=0 v(xarr.xr2.xc14.q)=0 v(xarr.xr2.xc13.q)=0 v(xarr.xr2.xc12.q)=0 v(xarr.xr2.xc11.q)=0 v(xarr.xr2.xc10.q)=0 v(xarr.xr2.xc9.q)=0 v(xarr.xr2.xc8.q)=0 v(xarr.xr2.xc7.q)=0 v(xarr.xr2.xc6.q)=0 v(xarr.xr2.xc5.q)=0 v(xarr.xr2.xc4.q)=0 v(xarr.xr2.xc3.q)=0 v(xarr.xr2.xc2.q)=0 v(xarr.xr2.xc1.q)=0 v(xarr.xr2.xc0.q)=0
.ic v(xarr.xr3.xc15.q)=0 v(xarr.xr3.xc14.q)=0 v(xarr.xr3.xc13.q)=0 v(xarr.xr3.xc12.q)=0 v(xarr.xr3.xc11.q)=0 v(xarr.xr3.xc10.q)=0 v(xarr.xr3.xc9.q)=0 v(xarr.xr3.xc8.q)=0 v(xarr.xr3.xc7.q)=0 v(xarr.xr3.xc6.q)=0 v(xarr.xr3.xc5.q)=0 v(xarr.xr3.xc4.q)=0 v(xarr.xr3.xc3.q)=0 v(xarr.xr3.xc2.q)=0 v(xarr.xr3.xc1.q)=0 v(xarr.xr3.xc0.q)=0
.ic v(xarr.xr4.xc15.q)=0 v(xarr.xr4.xc14.q)=0 v(xarr.xr4.xc13.q)=0 v(xarr.xr4.xc12.q)=0 v(xarr.xr4.xc11.q)=0 v(xarr.xr4.xc10.q)=0 v(xarr.xr4.xc9.q)=0 v(xarr.xr4.xc8.q)=0 v(xarr.xr4.xc7.q)=0 v(xarr.xr4.xc6.q)=0 v(xarr.xr4.xc5.q)=0 v(xarr.xr4.xc4.q)=0 v(xarr.xr4.xc3.q)=0 v(xarr.xr4.xc2.q)=0 v(xarr.xr4.xc1.q)=0 v(xarr.xr4.xc0.q)=0
.ic v(xarr.xr5.xc15.q)=0 v(xarr.xr5.xc14.q)=0 v(xarr.xr5.xc13.q)=0 v(xarr.xr5.xc12.q)=0 v(xarr.xr5.xc11.q)=0 v(xarr.xr5.xc10.q)=0 v(xarr.xr5.xc9.q)=0 v(xarr.xr5.xc8.q)=0 v(xarr.xr5.xc7.q)=0 v(xarr.xr5.xc6.q)=0 v(xarr.xr5.xc5.q)=0 v(xarr.xr5.xc4.q)=0 v(xarr.xr5.xc3.q)=0 v(xarr.xr5.xc2.q)=0 v(xarr.xr5.xc1.q)=0 v(xarr.xr5.xc0.q)=0
.ic v(xarr.xr6.xc15.q)=0 v(xarr.xr6.xc14.q)=0 v(xarr.xr6.xc13.q)=0 v(xarr.xr6.xc12.q)=0 v(xarr.xr6.xc11.q)=0 v(xarr.xr6.xc10.q)=0 v(xarr.xr6.xc9.q)=0 v(xarr.xr6.xc8.q)=0 v(xarr.xr6.xc7.q)=0 v(xarr.xr6.xc6.q)=0 v(xarr.xr6.xc5.q)=0 v(xarr.xr6.xc4.q)=0 v(xarr.xr6.xc3.q)=0 v(xarr.xr6.xc2.q)=0 v(xarr.xr6.xc1.q)=0 v(xarr.xr6.xc0.q)=0
.ic v(xarr.xr7.xc15.q)=0 v(xarr.xr7.xc14.q)=0 v(xarr.xr7.xc13.q)=0 v(xarr.xr7.xc12.q)=0 v(xarr.xr7.xc11.q)=0 v(xarr.xr7.xc10.q)=0 v(xarr.xr7.xc9.q)=0 v(xarr.xr7.xc8.q)=0 v(xarr.xr7.xc7.q)=0 v(xarr.xr7.xc6.q)=0 v(xarr.xr7.xc5.q)=0 v(xarr.xr7.xc4.q)=0 v(xarr.xr7.xc3.q)=0 v(xarr.xr7.xc2.q)=0 v(xarr.xr7.xc1.q)=0 v(xarr.xr7.xc0.q)=0
.ic v(xarr.xr8.xc15.q)=0 v(xarr.xr8.xc14.q)=0 v(xarr.xr8.xc13.q)=0 v(xarr.xr8.xc12.q)=0 v(xarr.xr8.xc11.q)=0 v(xarr.xr8.xc10.q)=0 v(xarr.xr8.xc9.q)=0 v(xarr.xr8.xc8.q)=0 v(xarr.xr8.xc7.q)=0 v(xarr.xr8.xc6.q)=0 v(xarr.xr8.xc5.q)=0 v(xarr.xr8.xc4.q)=0 v(xarr.xr8.xc3.q)=0 v(xarr.xr8.xc2.q)=0 v(xarr.xr8.xc1.q)=0 v(xarr.xr8.xc0.q)=0
.ic v(xarr.xr9.xc15.q)=0 v(xarr.xr9.xc14.q)=0 v(xarr.xr9.xc13.q)=0 v(xarr.xr9.xc12.q)=0 v(xarr.xr9.xc11.q)=0 v(xarr.xr9.xc10.q)=0 v(xarr.xr9.xc9.q)=0 v(xarr.xr9.xc8.q)=0 v(xarr.xr9.xc7.q)=0 v(xarr.xr9.xc6.q)=0 v(xarr.xr9.xc5.q)=0 v(xarr.xr9.xc4.q)=0 v(xarr.xr9.xc3.q)=0 v(xarr.xr9.xc2.q)=0 v(xarr.xr9.xc1.q)=0 v(xarr.xr9.xc0.q)=0
.ic v(xarr.xr10.xc15.q)=0 v(xarr.xr10.xc14.q)=0 v(xarr.xr10.xc13.q)=0 v(xarr.xr10.xc12.q)=0 v(xarr.xr10.xc11.q)=0 v(xarr.xr10.xc10.q)=0 v(xarr.xr10.xc9.q)=0 v(xarr.xr10.xc8.q)=0 v(xarr.xr10.xc7.q)=0 v(xarr.xr10.xc6.q)=0 v(xarr.xr10.xc5.q)=0 v(xarr.xr10.xc4.q)=0 v(xarr.xr10.xc3.q)=0 v(xarr.xr10.xc2.q)=0 v(xarr.xr10.xc1.q)=0 v(xarr.xr10.xc0.q)=0
.ic v(xarr.xr11.xc15.q)=0 v(xarr.xr11.xc14.q)=0 v(xarr.xr11.xc13.q)=0 v(xarr.xr11.xc12.q)=0 v(xarr.xr11.xc11.q)=0 v(xarr.xr11.xc10.q)=0 v(xarr.xr11.xc9.q)=0 v(xarr.xr11.xc8.q)=0 v(xarr.xr11.xc7.q)=0 v(xarr.xr11.xc6.q)=0 v(xarr.xr11.xc5.q)=0 v(xarr.xr11.xc4.q)=0 v(xarr.xr11.xc3.q)=0 v(xarr.xr11.xc2.q)=0 v(xarr.xr11.xc1.q)=0 v(xarr.xr11.xc0.q)=0
.ic v(xarr.xr12.xc15.q)=0 v(xarr.xr12.xc14.q)=0 v(xarr.xr12.xc13.q)=0 v(xarr.xr12.xc12.q)=0 v(xarr.xr12.xc11.q)=0 v(xarr.xr12.xc10.q)=0 v(xarr.xr12.xc9.q)=0 v(xarr.xr12.xc8.q)=0 v(xarr.xr12.xc7.q)=0 v(xarr.xr12.xc6.q)=0 v(xarr.xr12.xc5.q)=0 v(xarr.xr12.xc4.q)=0 v(xarr.xr12.xc3.q)=0 v(xarr.xr12.xc2.q)=0 v(xarr.xr12.xc1.q)=0 v(xarr.xr12.xc0.q)=0
.ic v(xarr.xr13.xc15.q)=0 v(xarr.xr13.xc14.q)=0 v(xarr.xr13.xc13.q)=0 v(xarr.xr13.xc12.q)=0 v(xarr.xr13.xc11.q)=0 v(xarr.xr13.xc10.q)=0 v(xarr.xr13.xc9.q)=0 v(xarr.xr13.xc8.q)=0 v(xarr.xr13.xc7.q)=0 v(xarr.xr13.xc6.q)=0 v(xarr.xr13.xc5.q)=0 v(xarr.xr13.xc4.q)=0 v(xarr.xr13.xc3.q)=0 v(xarr.xr13.xc2.q)=0 v(xarr.xr13.xc1.q)=0 v(xarr.xr13.xc0.q)=0
.ic v(xarr.xr14.xc15.q)=0 v(xarr.xr14.xc14.q)=0 v(xarr.xr14.xc13.q)=0 v(xarr.xr14.xc12.q)=0 v(xarr.xr14.xc11.q)=0 v(xarr.xr14.xc10.q)=0 v(xarr.xr14.xc9.q)=0 v(xarr.xr14.xc8.q)=0 v(xarr.xr14.xc7.q)=0 v(xarr.xr14.xc6.q)=0 v(xarr.xr14.xc5.q)=0 v(xarr.xr14.xc4.q)=0 v(xarr.xr14.xc3.q)=0 v(xarr.xr14.xc2.q)=0 v(xarr.xr14.xc1.q)=0 v(xarr.xr14.xc0.q)=0
.ic v(xarr.xr15.xc15.q)=0 v(xarr.xr15.xc14.q)=0 v(xarr.xr15.xc13.q)=0 v(xarr.xr15.xc12.q)=0 v(xarr.xr15.xc11.q)=0 v(xarr.xr15.xc10.q)=0 v(xarr.xr15.xc9.q)=0 v(xarr.xr15.xc8.q)=0 v(xarr.xr15.xc7.q)=0 v(xarr.xr15.xc6.q)=0 v(xarr.xr15.xc5.q)=0 v(xarr.xr15.xc4.q)=0 v(xarr.xr15.xc3.q)=0 v(xarr.xr15.xc2.q)=0 v(xarr.xr15.xc1.q)=0 v(xarr.xr15.xc0.q)=0
.ic v(xarr.xr16.xc15.q)={pcq} v(xarr.xr16.xc14.q)={pcq} v(xarr.xr16.xc13.q)={pcq} v(xarr.xr16.xc12.q)={pcq} v(xarr.xr16.xc11.q)={pcq} v(xarr.xr16.xc10.q)={pcq} v(xarr.xr16.xc9.q)={pcq} v(xarr.xr16.xc8.q)={pcq} v(xarr.xr16.xc7.q)={pcq} v(xarr.xr16.xc6.q)={pcq} v(xarr.xr16.xc5.q)={pcq} v(xarr.xr16.xc4.q)={pcq} v(xarr.xr16.xc3.q)={pcq} v(xarr.xr16.xc2.q)={pcq} v(xarr.xr16.xc1.q)={pcq} v(xarr.xr16.xc0.q)={pcq}

* Hints for the operating point: from zero, Newton fails on the string and the OTA and gmin
* stepping then costs about 10 s a run.
.nodeset v(xreg.g)={pg} v(xreg.xota.tail)={ptail} v(xreg.xota.d1)={pd1} v(lkb_reg)={plkb}
+ v(xreg.tap)=0.25 v(xreg.xstr.t1)={prail*rt1} v(xreg.xstr.t2)={prail*rt2}
+ v(xreg.xstr.t3)={prail*rt3} v(xreg.xstr.t4)={prail*rt4} v(xreg.xstr.t5)={prail*rt5}
+ v(xreg.xstr.t6)={prail*rt6} v(xreg.xstr.t7)={prail*rt7} v(xreg.xstr.t8)={prail*rt8}
+ v(xreg.xstr.t9)={prail*rt9} v(xreg.xstr.t10)={prail*rt10} v(xreg.xstr.t11)={prail*rt11}
+ v(xreg.xstr.t12)={prail*rt12} v(xreg.xstr.t13)={prail*rt13} v(xreg.xstr.t14)={prail*rt14}
+ v(xreg.xstr.t15)={prail*rt15}

* SAVED VECTORS
* The cell checks look vectors up by name: with every node of the PSP devices saved
* (about 12,600) each state costs 6 s of lookups, with these about 0.2 s.
.save v(vrail) v(vdd) v(ceil) i(vdd) i(vam) i(vdb) i(vdo) i(vm15c) i(vb15c) i(vm15f) i(vb15f)
+ i(vm0c) i(vb0c) i(vbl7) i(vbl2) i(vst) i(vfl) v(xreg.xbias.nb) v(xreg.xbias.rt) v(xreg.ibp)
+ v(xreg.ibn) v(xreg.g) v(xreg.xota.tail) v(xreg.xota.d1) v(lkb_reg)
.save v(xarr.xr0.xc15.q) v(xarr.xr0.xc15.qb) v(xarr.xr0.xc14.q) v(xarr.xr0.xc14.qb) v(xarr.xr0.xc13.q) v(xarr.xr0.xc13.qb) v(xarr.xr0.xc12.q) v(xarr.xr0.xc12.qb) v(xarr.xr0.xc11.q) v(xarr.xr0.xc11.qb) v(xarr.xr0.xc10.q) v(xarr.xr0.xc10.qb) v(xarr.xr0.xc9.q) v(xarr.xr0.xc9.qb) v(xarr.xr0.xc8.q) v(xarr.xr0.xc8.qb) v(xarr.xr0.xc7.q) v(xarr.xr0.xc7.qb) v(xarr.xr0.xc6.q) v(xarr.xr0.xc6.qb) v(xarr.xr0.xc5.q) v(xarr.xr0.xc5.qb) v(xarr.xr0.xc4.q) v(xarr.xr0.xc4.qb) v(xarr.xr0.xc3.q) v(xarr.xr0.xc3.qb) v(xarr.xr0.xc2.q) v(xarr.xr0.xc2.qb) v(xarr.xr0.xc1.q) v(xarr.xr0.xc1.qb) v(xarr.xr0.xc0.q) v(xarr.xr0.xc0.qb)
.save v(xarr.xr1.xc15.q) v(xarr.xr1.xc15.qb) v(xarr.xr1.xc14.q) v(xarr.xr1.xc14.qb) v(xarr.xr1.xc13.q) v(xarr.xr1.xc13.qb) v(xarr.xr1.xc12.q) v(xarr.xr1.xc12.qb) v(xarr.xr1.xc11.q) v(xarr.xr1.xc11.qb) v(xarr.xr1.xc10.q) v(xarr.xr1.xc10.qb) v(xarr.xr1.xc9.q) v(xarr.xr1.xc9.qb) v(xarr.xr1.xc8.q) v(xarr.xr1.xc8.qb) v(xarr.xr1.xc7.q) v(xarr.xr1.xc7.qb) v(xarr.xr1.xc6.q) v(xarr.xr1.xc6.qb) v(xarr.xr1.xc5.q) v(xarr.xr1.xc5.qb) v(xarr.xr1.xc4.q) v(xarr.xr1.xc4.qb) v(xarr.xr1.xc3.q) v(xarr.xr1.xc3.qb) v(xarr.xr1.xc2.q) v(xarr.xr1.xc2.qb) v(xarr.xr1.xc1.q) v(xarr.xr1.xc1.qb) v(xarr.xr1.xc0.q) v(xarr.xr1.xc0.qb)
.save v(xarr.xr2.xc15.q) v(xarr.xr2.xc15.qb) v(xarr.xr2.xc14.q) v(xarr.xr2.xc14.qb) v(xarr.xr2.xc13.q) v(xarr.xr2.xc13.qb) v(xarr.xr2.xc12.q) v(xarr.xr2.xc12.qb) v(xarr.xr2.xc11.q) v(xarr.xr2.xc11.qb) v(xarr.xr2.xc10.q) v(xarr.xr2.xc10.qb) v(xarr.xr2.xc9.q) v(xarr.xr2.xc9.qb) v(xarr.xr2.xc8.q) v(xarr.xr2.xc8.qb) v(xarr.xr2.xc7.q) v(xarr.xr2.xc7.qb) v(xarr.xr2.xc6.q) v(xarr.xr2.xc6.qb) v(xarr.xr2.xc5.q) v(xarr.xr2.xc5.qb) v(xarr.xr2.xc4.q) v(xarr.xr2.xc4.qb) v(xarr.xr2.xc3.q) v(xarr.xr2.xc3.qb) v(xarr.xr2.xc2.q) v(xarr.xr2.xc2.qb) v(xarr.xr2.xc1.q) v(xarr.xr2.xc1.qb) v(xarr.xr2.xc0.q) v(xarr.xr2.xc0.qb)
.save v(xarr.xr3.xc15.q) v(xarr.xr3.xc15.qb) v(xarr.xr3.xc14.q) v(xarr.xr3.xc14.qb) v(xarr.xr3.xc13.q) v(xarr.xr3.xc13.qb) v(xarr.xr3.xc12.q) v(xarr.xr3.xc12.qb) v(xarr.xr3.xc11.q) v(xarr.xr3.xc11.qb) v(xarr.xr3.xc10.q) v(xarr.xr3.xc10.qb) v(xarr.xr3.xc9.q) v(xarr.xr3.xc9.qb) v(xarr.xr3.xc8.q) v(xarr.xr3.xc8.qb) v(xarr.xr3.xc7.q) v(xarr.xr3.xc7.qb) v(xarr.xr3.xc6.q) v(xarr.xr3.xc6.qb) v(xarr.xr3.xc5.q) v(xarr.xr3.xc5.qb) v(xarr.xr3.xc4.q) v(xarr.xr3.xc4.qb) v(xarr.xr3.xc3.q) v(xarr.xr3.xc3.qb) v(xarr.xr3.xc2.q) v(xarr.xr3.xc2.qb) v(xarr.xr3.xc1.q) v(xarr.xr3.xc1.qb) v(xarr.xr3.xc0.q) v(xarr.xr3.xc0.qb)
.save v(xarr.xr4.xc15.q) v(xarr.xr4.xc15.qb) v(xarr.xr4.xc14.q) v(xarr.xr4.xc14.qb) v(xarr.xr4.xc13.q) v(xarr.xr4.xc13.qb) v(xarr.xr4.xc12.q) v(xarr.xr4.xc12.qb) v(xarr.xr4.xc11.q) v(xarr.xr4.xc11.qb) v(xarr.xr4.xc10.q) v(xarr.xr4.xc10.qb) v(xarr.xr4.xc9.q) v(xarr.xr4.xc9.qb) v(xarr.xr4.xc8.q) v(xarr.xr4.xc8.qb) v(xarr.xr4.xc7.q) v(xarr.xr4.xc7.qb) v(xarr.xr4.xc6.q) v(xarr.xr4.xc6.qb) v(xarr.xr4.xc5.q) v(xarr.xr4.xc5.qb) v(xarr.xr4.xc4.q) v(xarr.xr4.xc4.qb) v(xarr.xr4.xc3.q) v(xarr.xr4.xc3.qb) v(xarr.xr4.xc2.q) v(xarr.xr4.xc2.qb) v(xarr.xr4.xc1.q) v(xarr.xr4.xc1.qb) v(xarr.xr4.xc0.q) v(xarr.xr4.xc0.qb)
.save v(xarr.xr5.xc15.q) v(xarr.xr5.xc15.qb) v(xarr.xr5.xc14.q) v(xarr.xr5.xc14.qb) v(xarr.xr5.xc13.q) v(xarr.xr5.xc13.qb) v(xarr.xr5.xc12.q) v(xarr.xr5.xc12.qb) v(xarr.xr5.xc11.q) v(xarr.xr5.xc11.qb) v(xarr.xr5.xc10.q) v(xarr.xr5.xc10.qb) v(xarr.xr5.xc9.q) v(xarr.xr5.xc9.qb) v(xarr.xr5.xc8.q) v(xarr.xr5.xc8.qb) v(xarr.xr5.xc7.q) v(xarr.xr5.xc7.qb) v(xarr.xr5.xc6.q) v(xarr.xr5.xc6.qb) v(xarr.xr5.xc5.q) v(xarr.xr5.xc5.qb) v(xarr.xr5.xc4.q) v(xarr.xr5.xc4.qb) v(xarr.xr5.xc3.q) v(xarr.xr5.xc3.qb) v(xarr.xr5.xc2.q) v(xarr.xr5.xc2.qb) v(xarr.xr5.xc1.q) v(xarr.xr5.xc1.qb) v(xarr.xr5.xc0.q) v(xarr.xr5.xc0.qb)
.save v(xarr.xr6.xc15.q) v(xarr.xr6.xc15.qb) v(xarr.xr6.xc14.q) v(xarr.xr6.xc14.qb) v(xarr.xr6.xc13.q) v(xarr.xr6.xc13.qb) v(xarr.xr6.xc12.q) v(xarr.xr6.xc12.qb) v(xarr.xr6.xc11.q) v(xarr.xr6.xc11.qb) v(xarr.xr6.xc10.q) v(xarr.xr6.xc10.qb) v(xarr.xr6.xc9.q) v(xarr.xr6.xc9.qb) v(xarr.xr6.xc8.q) v(xarr.xr6.xc8.qb) v(xarr.xr6.xc7.q) v(xarr.xr6.xc7.qb) v(xarr.xr6.xc6.q) v(xarr.xr6.xc6.qb) v(xarr.xr6.xc5.q) v(xarr.xr6.xc5.qb) v(xarr.xr6.xc4.q) v(xarr.xr6.xc4.qb) v(xarr.xr6.xc3.q) v(xarr.xr6.xc3.qb) v(xarr.xr6.xc2.q) v(xarr.xr6.xc2.qb) v(xarr.xr6.xc1.q) v(xarr.xr6.xc1.qb) v(xarr.xr6.xc0.q) v(xarr.xr6.xc0.qb)
.save v(xarr.xr7.xc15.q) v(xarr.xr7.xc15.qb) v(xarr.xr7.xc14.q) v(xarr.xr7.xc14.qb) v(xarr.xr7.xc13.q) v(xarr.xr7.xc13.qb) v(xarr.xr7.xc12.q) v(xarr.xr7.xc12.qb) v(xarr.xr7.xc11.q) v(xarr.xr7.xc11.qb) v(xarr.xr7.xc10.q) v(xarr.xr7.xc10.qb) v(xarr.xr7.xc9.q) v(xarr.xr7.xc9.qb) v(xarr.xr7.xc8.q) v(xarr.xr7.xc8.qb) v(xarr.xr7.xc7.q) v(xarr.xr7.xc7.qb) v(xarr.xr7.xc6.q) v(xarr.xr7.xc6.qb) v(xarr.xr7.xc5.q) v(xarr.xr7.xc5.qb) v(xarr.xr7.xc4.q) v(xarr.xr7.xc4.qb) v(xarr.xr7.xc3.q) v(xarr.xr7.xc3.qb) v(xarr.xr7.xc2.q) v(xarr.xr7.xc2.qb) v(xarr.xr7.xc1.q) v(xarr.xr7.xc1.qb) v(xarr.xr7.xc0.q) v(xarr.xr7.xc0.qb)
.save v(xarr.xr8.xc15.q) v(xarr.xr8.xc15.qb) v(xarr.xr8.xc14.q) v(xarr.xr8.xc14.qb) v(xarr.xr8.xc13.q) v(xarr.xr8.xc13.qb) v(xarr.xr8.xc12.q) v(xarr.xr8.xc12.qb) v(xarr.xr8.xc11.q) v(xarr.xr8.xc11.qb) v(xarr.xr8.xc10.q) v(xarr.xr8.xc10.qb) v(xarr.xr8.xc9.q) v(xarr.xr8.xc9.qb) v(xarr.xr8.xc8.q) v(xarr.xr8.xc8.qb) v(xarr.xr8.xc7.q) v(xarr.xr8.xc7.qb) v(xarr.xr8.xc6.q) v(xarr.xr8.xc6.qb) v(xarr.xr8.xc5.q) v(xarr.xr8.xc5.qb) v(xarr.xr8.xc4.q) v(xarr.xr8.xc4.qb) v(xarr.xr8.xc3.q) v(xarr.xr8.xc3.qb) v(xarr.xr8.xc2.q) v(xarr.xr8.xc2.qb) v(xarr.xr8.xc1.q) v(xarr.xr8.xc1.qb) v(xarr.xr8.xc0.q) v(xarr.xr8.xc0.qb)
.save v(xarr.xr9.xc15.q) v(xarr.xr9.xc15.qb) v(xarr.xr9.xc14.q) v(xarr.xr9.xc14.qb) v(xarr.xr9.xc13.q) v(xarr.xr9.xc13.qb) v(xarr.xr9.xc12.q) v(xarr.xr9.xc12.qb) v(xarr.xr9.xc11.q) v(xarr.xr9.xc11.qb) v(xarr.xr9.xc10.q) v(xarr.xr9.xc10.qb) v(xarr.xr9.xc9.q) v(xarr.xr9.xc9.qb) v(xarr.xr9.xc8.q) v(xarr.xr9.xc8.qb) v(xarr.xr9.xc7.q) v(xarr.xr9.xc7.qb) v(xarr.xr9.xc6.q) v(xarr.xr9.xc6.qb) v(xarr.xr9.xc5.q) v(xarr.xr9.xc5.qb) v(xarr.xr9.xc4.q) v(xarr.xr9.xc4.qb) v(xarr.xr9.xc3.q) v(xarr.xr9.xc3.qb) v(xarr.xr9.xc2.q) v(xarr.xr9.xc2.qb) v(xarr.xr9.xc1.q) v(xarr.xr9.xc1.qb) v(xarr.xr9.xc0.q) v(xarr.xr9.xc0.qb)
.save v(xarr.xr10.xc15.q) v(xarr.xr10.xc15.qb) v(xarr.xr10.xc14.q) v(xarr.xr10.xc14.qb) v(xarr.xr10.xc13.q) v(xarr.xr10.xc13.qb) v(xarr.xr10.xc12.q) v(xarr.xr10.xc12.qb) v(xarr.xr10.xc11.q) v(xarr.xr10.xc11.qb) v(xarr.xr10.xc10.q) v(xarr.xr10.xc10.qb) v(xarr.xr10.xc9.q) v(xarr.xr10.xc9.qb) v(xarr.xr10.xc8.q) v(xarr.xr10.xc8.qb) v(xarr.xr10.xc7.q) v(xarr.xr10.xc7.qb) v(xarr.xr10.xc6.q) v(xarr.xr10.xc6.qb) v(xarr.xr10.xc5.q) v(xarr.xr10.xc5.qb) v(xarr.xr10.xc4.q) v(xarr.xr10.xc4.qb) v(xarr.xr10.xc3.q) v(xarr.xr10.xc3.qb) v(xarr.xr10.xc2.q) v(xarr.xr10.xc2.qb) v(xarr.xr10.xc1.q) v(xarr.xr10.xc1.qb) v(xarr.xr10.xc0.q) v(xarr.xr10.xc0.qb)
.save v(xarr.xr11.xc15.q) v(xarr.xr11.xc15.qb) v(xarr.xr11.xc14.q) v(xarr.xr11.xc14.qb) v(xarr.xr11.xc13.q) v(xarr.xr11.xc13.qb) v(xarr.xr11.xc12.q) v(xarr.xr11.xc12.qb) v(xarr.xr11.xc11.q) v(xarr.xr11.xc11.qb) v(xarr.xr11.xc10.q) v(xarr.xr11.xc10.qb) v(xarr.xr11.xc9.q) v(xarr.xr11.xc9.qb) v(xarr.xr11.xc8.q) v(xarr.xr11.xc8.qb) v(xarr.xr11.xc7.q) v(xarr.xr11.xc7.qb) v(xarr.xr11.xc6.q) v(xarr.xr11.xc6.qb) v(xarr.xr11.xc5.q) v(xarr.xr11.xc5.qb) v(xarr.xr11.xc4.q) v(xarr.xr11.xc4.qb) v(xarr.xr11.xc3.q) v(xarr.xr11.xc3.qb) v(xarr.xr11.xc2.q) v(xarr.xr11.xc2.qb) v(xarr.xr11.xc1.q) v(xarr.xr11.xc1.qb) v(xarr.xr11.xc0.q) v(xarr.xr11.xc0.qb)
.save v(xarr.xr12.xc15.q) v(xarr.xr12.xc15.qb) v(xarr.xr12.xc14.q) v(xarr.xr12.xc14.qb) v(xarr.xr12.xc13.q) v(xarr.xr12.xc13.qb) v(xarr.xr12.xc12.q) v(xarr.xr12.xc12.qb) v(xarr.xr12.xc11.q) v(xarr.xr12.xc11.qb) v(xarr.xr12.xc10.q) v(xarr.xr12.xc10.qb) v(xarr.xr12.xc9.q) v(xarr.xr12.xc9.qb) v(xarr.xr12.xc8.q) v(xarr.xr12.xc8.qb) v(xarr.xr12.xc7.q) v(xarr.xr12.xc7.qb) v(xarr.xr12.xc6.q) v(xarr.xr12.xc6.qb) v(xarr.xr12.xc5.q) v(xarr.xr12.xc5.qb) v(xarr.xr12.xc4.q) v(xarr.xr12.xc4.qb) v(xarr.xr12.xc3.q) v(xarr.xr12.xc3.qb) v(xarr.xr12.xc2.q) v(xarr.xr12.xc2.qb) v(xarr.xr12.xc1.q) v(xarr.xr12.xc1.qb) v(xarr.xr12.xc0.q) v(xarr.xr12.xc0.qb)
.save v(xarr.xr13.xc15.q) v(xarr.xr13.xc15.qb) v(xarr.xr13.xc14.q) v(xarr.xr13.xc14.qb) v(xarr.xr13.xc13.q) v(xarr.xr13.xc13.qb) v(xarr.xr13.xc12.q) v(xarr.xr13.xc12.qb) v(xarr.xr13.xc11.q) v(xarr.xr13.xc11.qb) v(xarr.xr13.xc10.q) v(xarr.xr13.xc10.qb) v(xarr.xr13.xc9.q) v(xarr.xr13.xc9.qb) v(xarr.xr13.xc8.q) v(xarr.xr13.xc8.qb) v(xarr.xr13.xc7.q) v(xarr.xr13.xc7.qb) v(xarr.xr13.xc6.q) v(xarr.xr13.xc6.qb) v(xarr.xr13.xc5.q) v(xarr.xr13.xc5.qb) v(xarr.xr13.xc4.q) v(xarr.xr13.xc4.qb) v(xarr.xr13.xc3.q) v(xarr.xr13.xc3.qb) v(xarr.xr13.xc2.q) v(xarr.xr13.xc2.qb) v(xarr.xr13.xc1.q) v(xarr.xr13.xc1.qb) v(xarr.xr13.xc0.q) v(xarr.xr13.xc0.qb)
.save v(xarr.xr14.xc15.q) v(xarr.xr14.xc15.qb) v(xarr.xr14.xc14.q) v(xarr.xr14.xc14.qb) v(xarr.xr14.xc13.q) v(xarr.xr14.xc13.qb) v(xarr.xr14.xc12.q) v(xarr.xr14.xc12.qb) v(xarr.xr14.xc11.q) v(xarr.xr14.xc11.qb) v(xarr.xr14.xc10.q) v(xarr.xr14.xc10.qb) v(xarr.xr14.xc9.q) v(xarr.xr14.xc9.qb) v(xarr.xr14.xc8.q) v(xarr.xr14.xc8.qb) v(xarr.xr14.xc7.q) v(xarr.xr14.xc7.qb) v(xarr.xr14.xc6.q) v(xarr.xr14.xc6.qb) v(xarr.xr14.xc5.q) v(xarr.xr14.xc5.qb) v(xarr.xr14.xc4.q) v(xarr.xr14.xc4.qb) v(xarr.xr14.xc3.q) v(xarr.xr14.xc3.qb) v(xarr.xr14.xc2.q) v(xarr.xr14.xc2.qb) v(xarr.xr14.xc1.q) v(xarr.xr14.xc1.qb) v(xarr.xr14.xc0.q) v(xarr.xr14.xc0.qb)
.save v(xarr.xr15.xc15.q) v(xarr.xr15.xc15.qb) v(xarr.xr15.xc14.q) v(xarr.xr15.xc14.qb) v(xarr.xr15.xc13.q) v(xarr.xr15.xc13.qb) v(xarr.xr15.xc12.q) v(xarr.xr15.xc12.qb) v(xarr.xr15.xc11.q) v(xarr.xr15.xc11.qb) v(xarr.xr15.xc10.q) v(xarr.xr15.xc10.qb) v(xarr.xr15.xc9.q) v(xarr.xr15.xc9.qb) v(xarr.xr15.xc8.q) v(xarr.xr15.xc8.qb) v(xarr.xr15.xc7.q) v(xarr.xr15.xc7.qb) v(xarr.xr15.xc6.q) v(xarr.xr15.xc6.qb) v(xarr.xr15.xc5.q) v(xarr.xr15.xc5.qb) v(xarr.xr15.xc4.q) v(xarr.xr15.xc4.qb) v(xarr.xr15.xc3.q) v(xarr.xr15.xc3.qb) v(xarr.xr15.xc2.q) v(xarr.xr15.xc2.qb) v(xarr.xr15.xc1.q) v(xarr.xr15.xc1.qb) v(xarr.xr15.xc0.q) v(xarr.xr15.xc0.qb)
.save v(xarr.xr16.xc15.q) v(xarr.xr16.xc15.qb) v(xarr.xr16.xc14.q) v(xarr.xr16.xc14.qb) v(xarr.xr16.xc13.q) v(xarr.xr16.xc13.qb) v(xarr.xr16.xc12.q) v(xarr.xr16.xc12.qb) v(xarr.xr16.xc11.q) v(xarr.xr16.xc11.qb) v(xarr.xr16.xc10.q) v(xarr.xr16.xc10.qb) v(xarr.xr16.xc9.q) v(xarr.xr16.xc9.qb) v(xarr.xr16.xc8.q) v(xarr.xr16.xc8.qb) v(xarr.xr16.xc7.q) v(xarr.xr16.xc7.qb) v(xarr.xr16.xc6.q) v(xarr.xr16.xc6.qb) v(xarr.xr16.xc5.q) v(xarr.xr16.xc5.qb) v(xarr.xr16.xc4.q) v(xarr.xr16.xc4.qb) v(xarr.xr16.xc3.q) v(xarr.xr16.xc3.qb) v(xarr.xr16.xc2.q) v(xarr.xr16.xc2.qb) v(xarr.xr16.xc1.q) v(xarr.xr16.xc1.qb) v(xarr.xr16.xc0.q) v(xarr.xr16.xc0.qb)

.control
* Scalars pass from one analysis to the next as shell variables (set), since a vector made
* by let lives only in the plot of its analysis.

* START-UP RUN
tran 20n 40u
meas tran vr1 avg v(vrail) from=29u to=34u
meas tran vr2 avg v(vrail) from=34u to=39u
meas tran idd avg i(vdd) from=34u to=39u
meas tran iam avg i(vam) from=34u to=39u
meas tran idb avg i(vdb) from=34u to=39u
meas tran ido avg i(vdo) from=34u to=39u
meas tran vce avg v(ceil) from=34u to=39u
meas tran imc avg i(vm15c) from=34u to=39u
meas tran ibc avg i(vb15c) from=34u to=39u
meas tran imf avg i(vm15f) from=34u to=39u
meas tran ibf avg i(vb15f) from=34u to=39u
meas tran im0 avg i(vm0c) from=34u to=39u
meas tran ib0 avg i(vb0c) from=34u to=39u
meas tran ibl7 avg i(vbl7) from=34u to=39u
meas tran ibl2 avg i(vbl2) from=34u to=39u
meas tran ist avg i(vst) from=34u to=39u
meas tran ifl avg i(vfl) from=34u to=39u
let drift_mv = abs(vr2 - vr1)*1000
print drift_mv
if drift_mv < 0.5
  let iq_na = (-idd - iam)*1e9
  let iarray_na = iam*1e9
  print iq_na iarray_na
end
let rail_err_mv = (vr2 - 0.70)*1000
let itail_na = -ido*1e9
let ibias_na = -idb*1e9
let ibleed_na = -ibl7*1e9
let ibleed0_na = -ibl2*1e9
let istring_na = -ist*1e9
let ifloor_na = -ifl*1e9
let vceil_mv = vce*1000
let imain_ceiling_na = imc*1e9
let iboth_ceiling_na = ibc*1e9
let imain_floor_na = imf*1e9
let iboth_floor_na = ibf*1e9
let imain0_ceiling_na = im0*1e9
let iboth0_ceiling_na = ib0*1e9
print rail_err_mv itail_na ibias_na ibleed_na ibleed0_na istring_na ifloor_na vceil_mv
print imain_ceiling_na iboth_ceiling_na imain_floor_na iboth_floor_na imain0_ceiling_na iboth0_ceiling_na

* bias core and OTA as settled, for the state runs
let last = length(time) - 1
let x = v(xreg.xbias.nb)[last]
alterparam pnb = $&x
let x = v(xreg.xbias.rt)[last]
alterparam prt = $&x
let x = v(xreg.ibp)[last]
alterparam pibp = $&x
let x = v(xreg.ibn)[last]
alterparam pibn = $&x
let x = v(xreg.g)[last]
alterparam pg = $&x
let x = v(xreg.xota.tail)[last]
alterparam ptail = $&x
let x = v(xreg.xota.d1)[last]
alterparam pd1 = $&x
let x = v(lkb_reg)[last]
alterparam plkb = $&x
let x = v(vdd)[last]
set vddv = "$&x"
alterparam kcopy = 0
alterparam penable = $vddv
destroy all

* STATE RUNS
* Two runs at each code: ret for 8 us and then cal0 (BLEED_EN raised at 8 us) to 16 us;
* cal1 for 8 us, the canaries holding 1 by .ic.
alterparam tbleed = 8u
foreach code 15 7 0
  let b3 = floor($code/8)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b0 = $code - 2*floor($code/2)
  let vn = 0.25 + 0.03*$code
  set vnv = "$&vn"
  alterparam pcode3 = $&b3
  alterparam pcode2 = $&b2
  alterparam pcode1 = $&b1
  alterparam pcode0 = $&b0
  alterparam prail = $vnv
  set ok0 = 0
  foreach run 0 1
    if $run = 0
      alterparam pbleed = 0
      alterparam pcq = 0
      set tstop = 16u
    else
      alterparam pbleed = 1
      alterparam pcq = $vnv
      set tstop = 8u
    end
    reset
    tran 10n $tstop 0 200n
    foreach state 0 1 2
      let use = ($state lt 2)*($run eq 0) + ($state eq 2)*($run eq 1)
      if use > 0
        if $state = 0
          set tag = ret_c$code
          set t1 = 7u
          set t2 = 8u
        end
        if $state = 1
          set tag = cal0_c$code
          set t1 = 15u
          set t2 = 16u
        end
        if $state = 2
          set tag = cal1_c$code
          set t1 = 7u
          set t2 = 8u
        end
        meas tran vrail_$tag avg v(vrail) from=$t1 to=$t2
        meas tran vtop_$tag max v(vrail) from=$t1 to=$t2
        meas tran vbot_$tag min v(vrail) from=$t1 to=$t2
        meas tran iarr_$tag avg i(vam) from=$t1 to=$t2
        let drift_{$tag}_mv = (vtop_$tag - vbot_$tag)*1000
        print drift_{$tag}_mv

        * each cell's stored difference at t2, as a share of the rail
        let kt = time lt $t2
        let k = mean(kt)*length(kt)
        let kmax = length(kt) - 1
        let k = (k + kmax - abs(k - kmax))/2
        let vend = v(vrail)[k]
        compose q values v(xarr.xr0.xc0.q)[k] v(xarr.xr0.xc1.q)[k] v(xarr.xr0.xc2.q)[k] v(xarr.xr0.xc3.q)[k] v(xarr.xr0.xc4.q)[k] v(xarr.xr0.xc5.q)[k] v(xarr.xr0.xc6.q)[k] v(xarr.xr0.xc7.q)[k] v(xarr.xr0.xc8.q)[k] v(xarr.xr0.xc9.q)[k] v(xarr.xr0.xc10.q)[k] v(xarr.xr0.xc11.q)[k] v(xarr.xr0.xc12.q)[k] v(xarr.xr0.xc13.q)[k] v(xarr.xr0.xc14.q)[k] v(xarr.xr0.xc15.q)[k] v(xarr.xr1.xc0.q)[k] v(xarr.xr1.xc1.q)[k] v(xarr.xr1.xc2.q)[k] v(xarr.xr1.xc3.q)[k] v(xarr.xr1.xc4.q)[k] v(xarr.xr1.xc5.q)[k] v(xarr.xr1.xc6.q)[k] v(xarr.xr1.xc7.q)[k] v(xarr.xr1.xc8.q)[k] v(xarr.xr1.xc9.q)[k] v(xarr.xr1.xc10.q)[k] v(xarr.xr1.xc11.q)[k] v(xarr.xr1.xc12.q)[k] v(xarr.xr1.xc13.q)[k] v(xarr.xr1.xc14.q)[k] v(xarr.xr1.xc15.q)[k] v(xarr.xr2.xc0.q)[k] v(xarr.xr2.xc1.q)[k] v(xarr.xr2.xc2.q)[k] v(xarr.xr2.xc3.q)[k] v(xarr.xr2.xc4.q)[k] v(xarr.xr2.xc5.q)[k] v(xarr.xr2.xc6.q)[k] v(xarr.xr2.xc7.q)[k] v(xarr.xr2.xc8.q)[k] v(xarr.xr2.xc9.q)[k] v(xarr.xr2.xc10.q)[k] v(xarr.xr2.xc11.q)[k] v(xarr.xr2.xc12.q)[k] v(xarr.xr2.xc13.q)[k] v(xarr.xr2.xc14.q)[k] v(xarr.xr2.xc15.q)[k] v(xarr.xr3.xc0.q)[k] v(xarr.xr3.xc1.q)[k] v(xarr.xr3.xc2.q)[k] v(xarr.xr3.xc3.q)[k] v(xarr.xr3.xc4.q)[k] v(xarr.xr3.xc5.q)[k] v(xarr.xr3.xc6.q)[k] v(xarr.xr3.xc7.q)[k] v(xarr.xr3.xc8.q)[k] v(xarr.xr3.xc9.q)[k] v(xarr.xr3.xc10.q)[k] v(xarr.xr3.xc11.q)[k] v(xarr.xr3.xc12.q)[k] v(xarr.xr3.xc13.q)[k] v(xarr.xr3.xc14.q)[k] v(xarr.xr3.xc15.q)[k] v(xarr.xr4.xc0.q)[k] v(xarr.xr4.xc1.q)[k] v(xarr.xr4.xc2.q)[k] v(xarr.xr4.xc3.q)[k] v(xarr.xr4.xc4.q)[k] v(xarr.xr4.xc5.q)[k] v(xarr.xr4.xc6.q)[k] v(xarr.xr4.xc7.q)[k] v(xarr.xr4.xc8.q)[k] v(xarr.xr4.xc9.q)[k] v(xarr.xr4.xc10.q)[k] v(xarr.xr4.xc11.q)[k] v(xarr.xr4.xc12.q)[k] v(xarr.xr4.xc13.q)[k] v(xarr.xr4.xc14.q)[k] v(xarr.xr4.xc15.q)[k] v(xarr.xr5.xc0.q)[k] v(xarr.xr5.xc1.q)[k] v(xarr.xr5.xc2.q)[k] v(xarr.xr5.xc3.q)[k] v(xarr.xr5.xc4.q)[k] v(xarr.xr5.xc5.q)[k] v(xarr.xr5.xc6.q)[k] v(xarr.xr5.xc7.q)[k] v(xarr.xr5.xc8.q)[k] v(xarr.xr5.xc9.q)[k] v(xarr.xr5.xc10.q)[k] v(xarr.xr5.xc11.q)[k] v(xarr.xr5.xc12.q)[k] v(xarr.xr5.xc13.q)[k] v(xarr.xr5.xc14.q)[k] v(xarr.xr5.xc15.q)[k] v(xarr.xr6.xc0.q)[k] v(xarr.xr6.xc1.q)[k] v(xarr.xr6.xc2.q)[k] v(xarr.xr6.xc3.q)[k] v(xarr.xr6.xc4.q)[k] v(xarr.xr6.xc5.q)[k] v(xarr.xr6.xc6.q)[k] v(xarr.xr6.xc7.q)[k] v(xarr.xr6.xc8.q)[k] v(xarr.xr6.xc9.q)[k] v(xarr.xr6.xc10.q)[k] v(xarr.xr6.xc11.q)[k] v(xarr.xr6.xc12.q)[k] v(xarr.xr6.xc13.q)[k] v(xarr.xr6.xc14.q)[k] v(xarr.xr6.xc15.q)[k] v(xarr.xr7.xc0.q)[k] v(xarr.xr7.xc1.q)[k] v(xarr.xr7.xc2.q)[k] v(xarr.xr7.xc3.q)[k] v(xarr.xr7.xc4.q)[k] v(xarr.xr7.xc5.q)[k] v(xarr.xr7.xc6.q)[k] v(xarr.xr7.xc7.q)[k] v(xarr.xr7.xc8.q)[k] v(xarr.xr7.xc9.q)[k] v(xarr.xr7.xc10.q)[k] v(xarr.xr7.xc11.q)[k] v(xarr.xr7.xc12.q)[k] v(xarr.xr7.xc13.q)[k] v(xarr.xr7.xc14.q)[k] v(xarr.xr7.xc15.q)[k] v(xarr.xr8.xc0.q)[k] v(xarr.xr8.xc1.q)[k] v(xarr.xr8.xc2.q)[k] v(xarr.xr8.xc3.q)[k] v(xarr.xr8.xc4.q)[k] v(xarr.xr8.xc5.q)[k] v(xarr.xr8.xc6.q)[k] v(xarr.xr8.xc7.q)[k] v(xarr.xr8.xc8.q)[k] v(xarr.xr8.xc9.q)[k] v(xarr.xr8.xc10.q)[k] v(xarr.xr8.xc11.q)[k] v(xarr.xr8.xc12.q)[k] v(xarr.xr8.xc13.q)[k] v(xarr.xr8.xc14.q)[k] v(xarr.xr8.xc15.q)[k] v(xarr.xr9.xc0.q)[k] v(xarr.xr9.xc1.q)[k] v(xarr.xr9.xc2.q)[k] v(xarr.xr9.xc3.q)[k] v(xarr.xr9.xc4.q)[k] v(xarr.xr9.xc5.q)[k] v(xarr.xr9.xc6.q)[k] v(xarr.xr9.xc7.q)[k] v(xarr.xr9.xc8.q)[k] v(xarr.xr9.xc9.q)[k] v(xarr.xr9.xc10.q)[k] v(xarr.xr9.xc11.q)[k] v(xarr.xr9.xc12.q)[k] v(xarr.xr9.xc13.q)[k] v(xarr.xr9.xc14.q)[k] v(xarr.xr9.xc15.q)[k] v(xarr.xr10.xc0.q)[k] v(xarr.xr10.xc1.q)[k] v(xarr.xr10.xc2.q)[k] v(xarr.xr10.xc3.q)[k] v(xarr.xr10.xc4.q)[k] v(xarr.xr10.xc5.q)[k] v(xarr.xr10.xc6.q)[k] v(xarr.xr10.xc7.q)[k] v(xarr.xr10.xc8.q)[k] v(xarr.xr10.xc9.q)[k] v(xarr.xr10.xc10.q)[k] v(xarr.xr10.xc11.q)[k] v(xarr.xr10.xc12.q)[k] v(xarr.xr10.xc13.q)[k] v(xarr.xr10.xc14.q)[k] v(xarr.xr10.xc15.q)[k] v(xarr.xr11.xc0.q)[k] v(xarr.xr11.xc1.q)[k] v(xarr.xr11.xc2.q)[k] v(xarr.xr11.xc3.q)[k] v(xarr.xr11.xc4.q)[k] v(xarr.xr11.xc5.q)[k] v(xarr.xr11.xc6.q)[k] v(xarr.xr11.xc7.q)[k] v(xarr.xr11.xc8.q)[k] v(xarr.xr11.xc9.q)[k] v(xarr.xr11.xc10.q)[k] v(xarr.xr11.xc11.q)[k] v(xarr.xr11.xc12.q)[k] v(xarr.xr11.xc13.q)[k] v(xarr.xr11.xc14.q)[k] v(xarr.xr11.xc15.q)[k] v(xarr.xr12.xc0.q)[k] v(xarr.xr12.xc1.q)[k] v(xarr.xr12.xc2.q)[k] v(xarr.xr12.xc3.q)[k] v(xarr.xr12.xc4.q)[k] v(xarr.xr12.xc5.q)[k] v(xarr.xr12.xc6.q)[k] v(xarr.xr12.xc7.q)[k] v(xarr.xr12.xc8.q)[k] v(xarr.xr12.xc9.q)[k] v(xarr.xr12.xc10.q)[k] v(xarr.xr12.xc11.q)[k] v(xarr.xr12.xc12.q)[k] v(xarr.xr12.xc13.q)[k] v(xarr.xr12.xc14.q)[k] v(xarr.xr12.xc15.q)[k] v(xarr.xr13.xc0.q)[k] v(xarr.xr13.xc1.q)[k] v(xarr.xr13.xc2.q)[k] v(xarr.xr13.xc3.q)[k] v(xarr.xr13.xc4.q)[k] v(xarr.xr13.xc5.q)[k] v(xarr.xr13.xc6.q)[k] v(xarr.xr13.xc7.q)[k] v(xarr.xr13.xc8.q)[k] v(xarr.xr13.xc9.q)[k] v(xarr.xr13.xc10.q)[k] v(xarr.xr13.xc11.q)[k] v(xarr.xr13.xc12.q)[k] v(xarr.xr13.xc13.q)[k] v(xarr.xr13.xc14.q)[k] v(xarr.xr13.xc15.q)[k] v(xarr.xr14.xc0.q)[k] v(xarr.xr14.xc1.q)[k] v(xarr.xr14.xc2.q)[k] v(xarr.xr14.xc3.q)[k] v(xarr.xr14.xc4.q)[k] v(xarr.xr14.xc5.q)[k] v(xarr.xr14.xc6.q)[k] v(xarr.xr14.xc7.q)[k] v(xarr.xr14.xc8.q)[k] v(xarr.xr14.xc9.q)[k] v(xarr.xr14.xc10.q)[k] v(xarr.xr14.xc11.q)[k] v(xarr.xr14.xc12.q)[k] v(xarr.xr14.xc13.q)[k] v(xarr.xr14.xc14.q)[k] v(xarr.xr14.xc15.q)[k] v(xarr.xr15.xc0.q)[k] v(xarr.xr15.xc1.q)[k] v(xarr.xr15.xc2.q)[k] v(xarr.xr15.xc3.q)[k] v(xarr.xr15.xc4.q)[k] v(xarr.xr15.xc5.q)[k] v(xarr.xr15.xc6.q)[k] v(xarr.xr15.xc7.q)[k] v(xarr.xr15.xc8.q)[k] v(xarr.xr15.xc9.q)[k] v(xarr.xr15.xc10.q)[k] v(xarr.xr15.xc11.q)[k] v(xarr.xr15.xc12.q)[k] v(xarr.xr15.xc13.q)[k] v(xarr.xr15.xc14.q)[k] v(xarr.xr15.xc15.q)[k]
        compose qb values v(xarr.xr0.xc0.qb)[k] v(xarr.xr0.xc1.qb)[k] v(xarr.xr0.xc2.qb)[k] v(xarr.xr0.xc3.qb)[k] v(xarr.xr0.xc4.qb)[k] v(xarr.xr0.xc5.qb)[k] v(xarr.xr0.xc6.qb)[k] v(xarr.xr0.xc7.qb)[k] v(xarr.xr0.xc8.qb)[k] v(xarr.xr0.xc9.qb)[k] v(xarr.xr0.xc10.qb)[k] v(xarr.xr0.xc11.qb)[k] v(xarr.xr0.xc12.qb)[k] v(xarr.xr0.xc13.qb)[k] v(xarr.xr0.xc14.qb)[k] v(xarr.xr0.xc15.qb)[k] v(xarr.xr1.xc0.qb)[k] v(xarr.xr1.xc1.qb)[k] v(xarr.xr1.xc2.qb)[k] v(xarr.xr1.xc3.qb)[k] v(xarr.xr1.xc4.qb)[k] v(xarr.xr1.xc5.qb)[k] v(xarr.xr1.xc6.qb)[k] v(xarr.xr1.xc7.qb)[k] v(xarr.xr1.xc8.qb)[k] v(xarr.xr1.xc9.qb)[k] v(xarr.xr1.xc10.qb)[k] v(xarr.xr1.xc11.qb)[k] v(xarr.xr1.xc12.qb)[k] v(xarr.xr1.xc13.qb)[k] v(xarr.xr1.xc14.qb)[k] v(xarr.xr1.xc15.qb)[k] v(xarr.xr2.xc0.qb)[k] v(xarr.xr2.xc1.qb)[k] v(xarr.xr2.xc2.qb)[k] v(xarr.xr2.xc3.qb)[k] v(xarr.xr2.xc4.qb)[k] v(xarr.xr2.xc5.qb)[k] v(xarr.xr2.xc6.qb)[k] v(xarr.xr2.xc7.qb)[k] v(xarr.xr2.xc8.qb)[k] v(xarr.xr2.xc9.qb)[k] v(xarr.xr2.xc10.qb)[k] v(xarr.xr2.xc11.qb)[k] v(xarr.xr2.xc12.qb)[k] v(xarr.xr2.xc13.qb)[k] v(xarr.xr2.xc14.qb)[k] v(xarr.xr2.xc15.qb)[k] v(xarr.xr3.xc0.qb)[k] v(xarr.xr3.xc1.qb)[k] v(xarr.xr3.xc2.qb)[k] v(xarr.xr3.xc3.qb)[k] v(xarr.xr3.xc4.qb)[k] v(xarr.xr3.xc5.qb)[k] v(xarr.xr3.xc6.qb)[k] v(xarr.xr3.xc7.qb)[k] v(xarr.xr3.xc8.qb)[k] v(xarr.xr3.xc9.qb)[k] v(xarr.xr3.xc10.qb)[k] v(xarr.xr3.xc11.qb)[k] v(xarr.xr3.xc12.qb)[k] v(xarr.xr3.xc13.qb)[k] v(xarr.xr3.xc14.qb)[k] v(xarr.xr3.xc15.qb)[k] v(xarr.xr4.xc0.qb)[k] v(xarr.xr4.xc1.qb)[k] v(xarr.xr4.xc2.qb)[k] v(xarr.xr4.xc3.qb)[k] v(xarr.xr4.xc4.qb)[k] v(xarr.xr4.xc5.qb)[k] v(xarr.xr4.xc6.qb)[k] v(xarr.xr4.xc7.qb)[k] v(xarr.xr4.xc8.qb)[k] v(xarr.xr4.xc9.qb)[k] v(xarr.xr4.xc10.qb)[k] v(xarr.xr4.xc11.qb)[k] v(xarr.xr4.xc12.qb)[k] v(xarr.xr4.xc13.qb)[k] v(xarr.xr4.xc14.qb)[k] v(xarr.xr4.xc15.qb)[k] v(xarr.xr5.xc0.qb)[k] v(xarr.xr5.xc1.qb)[k] v(xarr.xr5.xc2.qb)[k] v(xarr.xr5.xc3.qb)[k] v(xarr.xr5.xc4.qb)[k] v(xarr.xr5.xc5.qb)[k] v(xarr.xr5.xc6.qb)[k] v(xarr.xr5.xc7.qb)[k] v(xarr.xr5.xc8.qb)[k] v(xarr.xr5.xc9.qb)[k] v(xarr.xr5.xc10.qb)[k] v(xarr.xr5.xc11.qb)[k] v(xarr.xr5.xc12.qb)[k] v(xarr.xr5.xc13.qb)[k] v(xarr.xr5.xc14.qb)[k] v(xarr.xr5.xc15.qb)[k] v(xarr.xr6.xc0.qb)[k] v(xarr.xr6.xc1.qb)[k] v(xarr.xr6.xc2.qb)[k] v(xarr.xr6.xc3.qb)[k] v(xarr.xr6.xc4.qb)[k] v(xarr.xr6.xc5.qb)[k] v(xarr.xr6.xc6.qb)[k] v(xarr.xr6.xc7.qb)[k] v(xarr.xr6.xc8.qb)[k] v(xarr.xr6.xc9.qb)[k] v(xarr.xr6.xc10.qb)[k] v(xarr.xr6.xc11.qb)[k] v(xarr.xr6.xc12.qb)[k] v(xarr.xr6.xc13.qb)[k] v(xarr.xr6.xc14.qb)[k] v(xarr.xr6.xc15.qb)[k] v(xarr.xr7.xc0.qb)[k] v(xarr.xr7.xc1.qb)[k] v(xarr.xr7.xc2.qb)[k] v(xarr.xr7.xc3.qb)[k] v(xarr.xr7.xc4.qb)[k] v(xarr.xr7.xc5.qb)[k] v(xarr.xr7.xc6.qb)[k] v(xarr.xr7.xc7.qb)[k] v(xarr.xr7.xc8.qb)[k] v(xarr.xr7.xc9.qb)[k] v(xarr.xr7.xc10.qb)[k] v(xarr.xr7.xc11.qb)[k] v(xarr.xr7.xc12.qb)[k] v(xarr.xr7.xc13.qb)[k] v(xarr.xr7.xc14.qb)[k] v(xarr.xr7.xc15.qb)[k] v(xarr.xr8.xc0.qb)[k] v(xarr.xr8.xc1.qb)[k] v(xarr.xr8.xc2.qb)[k] v(xarr.xr8.xc3.qb)[k] v(xarr.xr8.xc4.qb)[k] v(xarr.xr8.xc5.qb)[k] v(xarr.xr8.xc6.qb)[k] v(xarr.xr8.xc7.qb)[k] v(xarr.xr8.xc8.qb)[k] v(xarr.xr8.xc9.qb)[k] v(xarr.xr8.xc10.qb)[k] v(xarr.xr8.xc11.qb)[k] v(xarr.xr8.xc12.qb)[k] v(xarr.xr8.xc13.qb)[k] v(xarr.xr8.xc14.qb)[k] v(xarr.xr8.xc15.qb)[k] v(xarr.xr9.xc0.qb)[k] v(xarr.xr9.xc1.qb)[k] v(xarr.xr9.xc2.qb)[k] v(xarr.xr9.xc3.qb)[k] v(xarr.xr9.xc4.qb)[k] v(xarr.xr9.xc5.qb)[k] v(xarr.xr9.xc6.qb)[k] v(xarr.xr9.xc7.qb)[k] v(xarr.xr9.xc8.qb)[k] v(xarr.xr9.xc9.qb)[k] v(xarr.xr9.xc10.qb)[k] v(xarr.xr9.xc11.qb)[k] v(xarr.xr9.xc12.qb)[k] v(xarr.xr9.xc13.qb)[k] v(xarr.xr9.xc14.qb)[k] v(xarr.xr9.xc15.qb)[k] v(xarr.xr10.xc0.qb)[k] v(xarr.xr10.xc1.qb)[k] v(xarr.xr10.xc2.qb)[k] v(xarr.xr10.xc3.qb)[k] v(xarr.xr10.xc4.qb)[k] v(xarr.xr10.xc5.qb)[k] v(xarr.xr10.xc6.qb)[k] v(xarr.xr10.xc7.qb)[k] v(xarr.xr10.xc8.qb)[k] v(xarr.xr10.xc9.qb)[k] v(xarr.xr10.xc10.qb)[k] v(xarr.xr10.xc11.qb)[k] v(xarr.xr10.xc12.qb)[k] v(xarr.xr10.xc13.qb)[k] v(xarr.xr10.xc14.qb)[k] v(xarr.xr10.xc15.qb)[k] v(xarr.xr11.xc0.qb)[k] v(xarr.xr11.xc1.qb)[k] v(xarr.xr11.xc2.qb)[k] v(xarr.xr11.xc3.qb)[k] v(xarr.xr11.xc4.qb)[k] v(xarr.xr11.xc5.qb)[k] v(xarr.xr11.xc6.qb)[k] v(xarr.xr11.xc7.qb)[k] v(xarr.xr11.xc8.qb)[k] v(xarr.xr11.xc9.qb)[k] v(xarr.xr11.xc10.qb)[k] v(xarr.xr11.xc11.qb)[k] v(xarr.xr11.xc12.qb)[k] v(xarr.xr11.xc13.qb)[k] v(xarr.xr11.xc14.qb)[k] v(xarr.xr11.xc15.qb)[k] v(xarr.xr12.xc0.qb)[k] v(xarr.xr12.xc1.qb)[k] v(xarr.xr12.xc2.qb)[k] v(xarr.xr12.xc3.qb)[k] v(xarr.xr12.xc4.qb)[k] v(xarr.xr12.xc5.qb)[k] v(xarr.xr12.xc6.qb)[k] v(xarr.xr12.xc7.qb)[k] v(xarr.xr12.xc8.qb)[k] v(xarr.xr12.xc9.qb)[k] v(xarr.xr12.xc10.qb)[k] v(xarr.xr12.xc11.qb)[k] v(xarr.xr12.xc12.qb)[k] v(xarr.xr12.xc13.qb)[k] v(xarr.xr12.xc14.qb)[k] v(xarr.xr12.xc15.qb)[k] v(xarr.xr13.xc0.qb)[k] v(xarr.xr13.xc1.qb)[k] v(xarr.xr13.xc2.qb)[k] v(xarr.xr13.xc3.qb)[k] v(xarr.xr13.xc4.qb)[k] v(xarr.xr13.xc5.qb)[k] v(xarr.xr13.xc6.qb)[k] v(xarr.xr13.xc7.qb)[k] v(xarr.xr13.xc8.qb)[k] v(xarr.xr13.xc9.qb)[k] v(xarr.xr13.xc10.qb)[k] v(xarr.xr13.xc11.qb)[k] v(xarr.xr13.xc12.qb)[k] v(xarr.xr13.xc13.qb)[k] v(xarr.xr13.xc14.qb)[k] v(xarr.xr13.xc15.qb)[k] v(xarr.xr14.xc0.qb)[k] v(xarr.xr14.xc1.qb)[k] v(xarr.xr14.xc2.qb)[k] v(xarr.xr14.xc3.qb)[k] v(xarr.xr14.xc4.qb)[k] v(xarr.xr14.xc5.qb)[k] v(xarr.xr14.xc6.qb)[k] v(xarr.xr14.xc7.qb)[k] v(xarr.xr14.xc8.qb)[k] v(xarr.xr14.xc9.qb)[k] v(xarr.xr14.xc10.qb)[k] v(xarr.xr14.xc11.qb)[k] v(xarr.xr14.xc12.qb)[k] v(xarr.xr14.xc13.qb)[k] v(xarr.xr14.xc14.qb)[k] v(xarr.xr14.xc15.qb)[k] v(xarr.xr15.xc0.qb)[k] v(xarr.xr15.xc1.qb)[k] v(xarr.xr15.xc2.qb)[k] v(xarr.xr15.xc3.qb)[k] v(xarr.xr15.xc4.qb)[k] v(xarr.xr15.xc5.qb)[k] v(xarr.xr15.xc6.qb)[k] v(xarr.xr15.xc7.qb)[k] v(xarr.xr15.xc8.qb)[k] v(xarr.xr15.xc9.qb)[k] v(xarr.xr15.xc10.qb)[k] v(xarr.xr15.xc11.qb)[k] v(xarr.xr15.xc12.qb)[k] v(xarr.xr15.xc13.qb)[k] v(xarr.xr15.xc14.qb)[k] v(xarr.xr15.xc15.qb)[k]
        compose cq values v(xarr.xr16.xc0.q)[k] v(xarr.xr16.xc1.q)[k] v(xarr.xr16.xc2.q)[k] v(xarr.xr16.xc3.q)[k] v(xarr.xr16.xc4.q)[k] v(xarr.xr16.xc5.q)[k] v(xarr.xr16.xc6.q)[k] v(xarr.xr16.xc7.q)[k] v(xarr.xr16.xc8.q)[k] v(xarr.xr16.xc9.q)[k] v(xarr.xr16.xc10.q)[k] v(xarr.xr16.xc11.q)[k] v(xarr.xr16.xc12.q)[k] v(xarr.xr16.xc13.q)[k] v(xarr.xr16.xc14.q)[k] v(xarr.xr16.xc15.q)[k]
        compose cqb values v(xarr.xr16.xc0.qb)[k] v(xarr.xr16.xc1.qb)[k] v(xarr.xr16.xc2.qb)[k] v(xarr.xr16.xc3.qb)[k] v(xarr.xr16.xc4.qb)[k] v(xarr.xr16.xc5.qb)[k] v(xarr.xr16.xc6.qb)[k] v(xarr.xr16.xc7.qb)[k] v(xarr.xr16.xc8.qb)[k] v(xarr.xr16.xc9.qb)[k] v(xarr.xr16.xc10.qb)[k] v(xarr.xr16.xc11.qb)[k] v(xarr.xr16.xc12.qb)[k] v(xarr.xr16.xc13.qb)[k] v(xarr.xr16.xc14.qb)[k] v(xarr.xr16.xc15.qb)[k]
        let dmin = vecmin((qb - q)/vend)
        let sc = (cq - cqb)/vend
        let at1 = mean(sc ge 0.5)*16
        let at0 = mean(sc le -0.5)*16
        let qmin = vecmin(cq)
        let ok = (dmin ge 0.5)*(drift_{$tag}_mv lt 0.5)
        if $state = 2
          let canary_q_{$tag}_mv = qmin*1000
          let canaries_at1_{$tag} = at1
          print canary_q_{$tag}_mv canaries_at1_{$tag}
        else
          let ok = ok*(at0 eq 16)
        end
        if ok > 0
          let rail_err_{$tag}_mv = (vrail_$tag - $vnv)*1000
          print rail_err_{$tag}_mv
          if $state = 1
            let x = iarr_$tag
            set iarr0 = "$&x"
            set ok0 = 1
          end
          if $state = 2
            if $ok0 > 0
              let icanary_{$tag}_na = (iarr_$tag - $iarr0)*1e9
              print icanary_{$tag}_na
            end
          end
        else
          let m = dmin*100
          let d = drift_{$tag}_mv
          echo "reg: $tag gives no figure: the rail moved $&d mV in its last us, the lowest data-cell difference is $&m % of the rail, $&at0 canaries hold 0"
        end
      end
    end
    destroy all
  end
end
.endc
.end
