regcal: sk_regulator through one calibration step, bleed on, with the real array as load

.include $ROOT/spice/sk_regulator.spice
.options klu

* The step's code, and canary 1 while the canaries hold their written 1 (every step above
* the trip) or 0 once they have flipped and their sinks idle (the lightest load)
.param code=15 canary=1
.param pc3={floor(code/8)} pc2={floor(code/4)-2*floor(code/8)}
.param pc1={floor(code/2)-2*floor(code/4)} pc0={code-2*floor(code/2)}
.param vcode={0.25+0.03*code} vstart={vcode+0.03}

* SUPPLIES AND CONTROLS
* regulator enabled at the step's code, BLEED_EN and CAP_EN high, as through a step's
* descent and dwell
Vdd vdd 0 {vdd}
Vref vrefs 0 0.25
Rref vrefs vref 10k
Vc3 c3s 0 {vdd*pc3}
Vc2 c2s 0 {vdd*pc2}
Vc1 c1s 0 {vdd*pc1}
Vc0 c0s 0 {vdd*pc0}
Ven ens 0 {vdd}
Vbl bls 0 {vdd}
Vcap caps 0 {vdd}
Rc3 c3s c3 1k
Rc2 c2s c2 1k
Rc1 c1s c1 1k
Rc0 c0s c0 1k
Ren ens en 1k
Rbl bls bl 1k
Rcap caps cap 1k
Vtarget target 0 {vcode}

* REGULATOR AND LOAD
* word lines and bitlines at 0 V through 100 ohm as under RET, header off (not placed)
Xreg vref c3 c2 c1 c0 en bl cap vrail lkb vdd 0 sk_regulator
Vam vrail varr 0
Vz zs 0 0
Rz zs z 100
Xarr z z z z z z z z z z z z z z z z z z z z z z z z z z z z z z z z z z
+ z z z z z z z z z z z z z z z z z z z z z z z z z z z z z z z z z z
+ z z z z z z z z z z z z z z varr 0 lkb sk_array

* START OF THE STEP
* Rail and cap start one code above the step's code, since the cap holds the last code's
* voltage. They are held for the operating point and released at 0 s. The data cells hold 0
* and the canaries their state.
.ic v(vrail)={vstart} v(xreg.cz)={vstart} v(xreg.ct)={vstart} v(xreg.xc.1)={vstart}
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
.ic v(xarr.xr16.xc15.q)={canary*vstart} v(xarr.xr16.xc14.q)={canary*vstart} v(xarr.xr16.xc13.q)={canary*vstart} v(xarr.xr16.xc12.q)={canary*vstart} v(xarr.xr16.xc11.q)={canary*vstart} v(xarr.xr16.xc10.q)={canary*vstart} v(xarr.xr16.xc9.q)={canary*vstart} v(xarr.xr16.xc8.q)={canary*vstart} v(xarr.xr16.xc7.q)={canary*vstart} v(xarr.xr16.xc6.q)={canary*vstart} v(xarr.xr16.xc5.q)={canary*vstart} v(xarr.xr16.xc4.q)={canary*vstart} v(xarr.xr16.xc3.q)={canary*vstart} v(xarr.xr16.xc2.q)={canary*vstart} v(xarr.xr16.xc1.q)={canary*vstart} v(xarr.xr16.xc0.q)={canary*vstart}

* SAVED VECTORS
.save v(vrail) v(target) v(xreg.g) i(vam)
.save v(xarr.xr16.xc15.q) v(xarr.xr16.xc15.qb) v(xarr.xr16.xc14.q) v(xarr.xr16.xc14.qb) v(xarr.xr16.xc13.q) v(xarr.xr16.xc13.qb) v(xarr.xr16.xc12.q) v(xarr.xr16.xc12.qb) v(xarr.xr16.xc11.q) v(xarr.xr16.xc11.qb) v(xarr.xr16.xc10.q) v(xarr.xr16.xc10.qb) v(xarr.xr16.xc9.q) v(xarr.xr16.xc9.qb) v(xarr.xr16.xc8.q) v(xarr.xr16.xc8.qb) v(xarr.xr16.xc7.q) v(xarr.xr16.xc7.qb) v(xarr.xr16.xc6.q) v(xarr.xr16.xc6.qb) v(xarr.xr16.xc5.q) v(xarr.xr16.xc5.qb) v(xarr.xr16.xc4.q) v(xarr.xr16.xc4.qb) v(xarr.xr16.xc3.q) v(xarr.xr16.xc3.qb) v(xarr.xr16.xc2.q) v(xarr.xr16.xc2.qb) v(xarr.xr16.xc1.q) v(xarr.xr16.xc1.qb) v(xarr.xr16.xc0.q) v(xarr.xr16.xc0.qb)

.control
* descent and dwell of one step: 100 and 100 cycles of the 50 MHz clock
tran 10n 4u 0 50n
let last = length(time) - 1
let tend = time[last]
meas tran rail_end find v(vrail) at=3.99u
meas tran rail_mid find v(vrail) at=3.5u
meas tran iarr_end find i(vam) at=3.99u
let drift_mv = (rail_end - rail_mid)*1000
let iarray_na = iarr_end*1e9
let g_end = v(xreg.g)[last]
compose cq values v(xarr.xr16.xc0.q)[last] v(xarr.xr16.xc1.q)[last] v(xarr.xr16.xc2.q)[last] v(xarr.xr16.xc3.q)[last] v(xarr.xr16.xc4.q)[last] v(xarr.xr16.xc5.q)[last] v(xarr.xr16.xc6.q)[last] v(xarr.xr16.xc7.q)[last] v(xarr.xr16.xc8.q)[last] v(xarr.xr16.xc9.q)[last] v(xarr.xr16.xc10.q)[last] v(xarr.xr16.xc11.q)[last] v(xarr.xr16.xc12.q)[last] v(xarr.xr16.xc13.q)[last] v(xarr.xr16.xc14.q)[last] v(xarr.xr16.xc15.q)[last]
compose cqb values v(xarr.xr16.xc0.qb)[last] v(xarr.xr16.xc1.qb)[last] v(xarr.xr16.xc2.qb)[last] v(xarr.xr16.xc3.qb)[last] v(xarr.xr16.xc4.qb)[last] v(xarr.xr16.xc5.qb)[last] v(xarr.xr16.xc6.qb)[last] v(xarr.xr16.xc7.qb)[last] v(xarr.xr16.xc8.qb)[last] v(xarr.xr16.xc9.qb)[last] v(xarr.xr16.xc10.qb)[last] v(xarr.xr16.xc11.qb)[last] v(xarr.xr16.xc12.qb)[last] v(xarr.xr16.xc13.qb)[last] v(xarr.xr16.xc14.qb)[last] v(xarr.xr16.xc15.qb)[last]
let canaries_at1 = mean((cq - cqb)/rail_end ge 0.5)*16
print drift_mv iarray_na g_end canaries_at1

* the rail at the end of the step against V(code); the run must have reached its end
if tend ge 3.99u
  let rail_err_mv = (rail_end - v(target)[last])*1000
  let error_mv = abs(rail_err_mv)
  print rail_err_mv error_mv
else
  echo "regcal: no figure: the transient stopped at $&tend s"
end
.endc
.end
