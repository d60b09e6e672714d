deadrail: sk_regulator's start-up from a dead rail, with the real array as load

.include $ROOT/spice/sk_regulator.spice
.options klu

.param code=15
.param pc3={floor(code/8)} pc2={floor(code/4)-2*floor(code/8)}
.param pc1={floor(code/2)-2*floor(code/4)} pc0={code-2*floor(code/2)}
.param vcode={0.25+0.03*code}

* SUPPLIES AND CONTROLS
* VDD up from the start, REG_EN rising at 2 us with a 150 ps edge through 1 kohm
Vdd vdd 0 {vdd}
Vref vrefs 0 0.25
Rref vrefs vref 10k
Vc3 c3s 0 {vdd*pc3}
Vc2 c2s 0 {vdd*pc2}
Vc1 c1s 0 {vdd*pc1}
Vc0 c0s 0 {vdd*pc0}
Ven ens 0 pwl(0 0 2u 0 2.00015u {vdd})
Vbl bls 0 0
Vcap caps 0 {vdd}
Vhdr hdrs 0 0
Rc3 c3s c3 1k
Rc2 c2s c2 1k
Rc1 c1s c1 1k
Rc0 c0s c0 1k
Ren ens en 1k
Rbl bls bl 1k
Rcap caps cap 1k
Rhdr hdrs hdr 1k
Vtarget target 0 {vcode}

* REGULATOR AND LOAD
* word lines and bitlines at 0 V through 100 ohm as under RET, header off
Xreg vref c3 c2 c1 c0 en bl cap vrail lkb vdd 0 sk_regulator
Xhdr hdr vrail vdd 0 sk_header
Vam vrail varr 0
Vz zs 0 0
Rz zs z 100
Xarr z z z z z z z z z z z z z z z z z z z z z z z z z z z z z z z z z z
+ z z z z z z z z z z z z z z z z z z z z z z z z z z z z z z z z z z
+ z z z z z z z z z z z z z z varr 0 lkb sk_array

* DEAD START
* Rail, cap and the bias core held at no charge for the operating point and released at 0 s
* (IBP, a PMOS gate, carries no current at VDD).
.ic v(vrail)=0 v(xreg.cz)=0 v(xreg.ct)=0 v(xreg.xc.1)=0 v(xreg.xbias.nb)=0
+ v(xreg.xbias.rt)=0 v(xreg.ibp)={vdd} v(xreg.ibn)=0 v(lkb)=0
* Q of every data cell at 0.2 V for the operating point, with the rail at 0 V: without it the
* 256 cells sit between their states until the rail nears 0.6 V and then resolve together,
* and at ss_cold the solver stops there (note "Deadrail bench: the regulator's start-up from a dead rail").
.ic v(xarr.xr0.xc0.q)=0.2 v(xarr.xr0.xc1.q)=0.2 v(xarr.xr0.xc2.q)=0.2 v(xarr.xr0.xc3.q)=0.2 v(xarr.xr0.xc4.q)=0.2 v(xarr.xr0.xc5.q)=0.2 v(xarr.xr0.xc6.q)=0.2 v(xarr.xr0.xc7.q)=0.2 v(xarr.xr0.xc8.q)=0.2 v(xarr.xr0.xc9.q)=0.2 v(xarr.xr0.xc10.q)=0.2 v(xarr.xr0.xc11.q)=0.2 v(xarr.xr0.xc12.q)=0.2 v(xarr.xr0.xc13.q)=0.2 v(xarr.xr0.xc14.q)=0.2 v(xarr.xr0.xc15.q)=0.2
.ic v(xarr.xr1.xc0.q)=0.2 v(xarr.xr1.xc1.q)=0.2 v(xarr.xr1.xc2.q)=0.2 v(xarr.xr1.xc3.q)=0.2 v(xarr.xr1.xc4.q)=0.2 v(xarr.xr1.xc5.q)=0.2 v(xarr.xr1.xc6.q)=0.2 v(xarr.xr1.xc7.q)=0.2 v(xarr.xr1.xc8.q)=0.2 v(xarr.xr1.xc9.q)=0.2 v(xarr.xr1.xc10.q)=0.2 v(xarr.xr1.xc11.q)=0.2 v(xarr.xr1.xc12.q)=0.2 v(xarr.xr1.xc13.q)=0.2 v(xarr.xr1.xc14.q)=0.2 v(xarr.xr1.xc15.q)=0.2
.ic v(xarr.xr2.xc0.q)=0.2 v(xarr.xr2.xc1.q)=0.2 v(xarr.xr2.xc2.q)=0.2 v(xarr.xr2.xc3.q)=0.2 v(xarr.xr2.xc4.q)=0.2 v(xarr.xr2.xc5.q)=0.2 v(xarr.xr2.xc6.q)=0.2 v(xarr.xr2.xc7.q)=0.2 v(xarr.xr2.xc8.q)=0.2 v(xarr.xr2.xc9.q)=0.2 v(xarr.xr2.xc10.q)=0.2 v(xarr.xr2.xc11.q)=0.2 v(xarr.xr2.xc12.q)=0.2 v(xarr.xr2.xc13.q)=0.2 v(xarr.xr2.xc14.q)=0.2 v(xarr.xr2.xc15.q)=0.2
.ic v(xarr.xr3.xc0.q)=0.2 v(xarr.xr3.xc1.q)=0.2 v(xarr.xr3.xc2.q)=0.2 v(xarr.xr3.xc3.q)=0.2 v(xarr.xr3.xc4.q)=0.2 v(xarr.xr3.xc5.q)=0.2 v(xarr.xr3.xc6.q)=0.2 v(xarr.xr3.xc7.q)=0.2 v(xarr.xr3.xc8.q)=0.2 v(xarr.xr3.xc9.q)=0.2 v(xarr.xr3.xc10.q)=0.2 v(xarr.xr3.xc11.q)=0.2 v(xarr.xr3.xc12.q)=0.2 v(xarr.xr3.xc13.q)=0.2 v(xarr.xr3.xc14.q)=0.2 v(xarr.xr3.xc15.q)=0.2
.ic v(xarr.xr4.xc0.q)=0.2 v(xarr.xr4.xc1.q)=0.2 v(xarr.xr4.xc2.q)=0.2 v(xarr.xr4.xc3.q)=0.2 v(xarr.xr4.xc4.q)=0.2 v(xarr.xr4.xc5.q)=0.2 v(xarr.xr4.xc6.q)=0.2 v(xarr.xr4.xc7.q)=0.2 v(xarr.xr4.xc8.q)=0.2 v(xarr.xr4.xc9.q)=0.2 v(xarr.xr4.xc10.q)=0.2 v(xarr.xr4.xc11.q)=0.2 v(xarr.xr4.xc12.q)=0.2 v(xarr.xr4.xc13.q)=0.2 v(xarr.xr4.xc14.q)=0.2 v(xarr.xr4.xc15.q)=0.2
.ic v(xarr.xr5.xc0.q)=0.2 v(xarr.xr5.xc1.q)=0.2 v(xarr.xr5.xc2.q)=0.2 v(xarr.xr5.xc3.q)=0.2 v(xarr.xr5.xc4.q)=0.2 v(xarr.xr5.xc5.q)=0.2 v(xarr.xr5.xc6.q)=0.2 v(xarr.xr5.xc7.q)=0.2 v(xarr.xr5.xc8.q)=0.2 v(xarr.xr5.xc9.q)=0.2 v(xarr.xr5.xc10.q)=0.2 v(xarr.xr5.xc11.q)=0.2 v(xarr.xr5.xc12.q)=0.2 v(xarr.xr5.xc13.q)=0.2 v(xarr.xr5.xc14.q)=0.2 v(xarr.xr5.xc15.q)=0.2
.ic v(xarr.xr6.xc0.q)=0.2 v(xarr.xr6.xc1.q)=0.2 v(xarr.xr6.xc2.q)=0.2 v(xarr.xr6.xc3.q)=0.2 v(xarr.xr6.xc4.q)=0.2 v(xarr.xr6.xc5.q)=0.2 v(xarr.xr6.xc6.q)=0.2 v(xarr.xr6.xc7.q)=0.2 v(xarr.xr6.xc8.q)=0.2 v(xarr.xr6.xc9.q)=0.2 v(xarr.xr6.xc10.q)=0.2 v(xarr.xr6.xc11.q)=0.2 v(xarr.xr6.xc12.q)=0.2 v(xarr.xr6.xc13.q)=0.2 v(xarr.xr6.xc14.q)=0.2 v(xarr.xr6.xc15.q)=0.2
.ic v(xarr.xr7.xc0.q)=0.2 v(xarr.xr7.xc1.q)=0.2 v(xarr.xr7.xc2.q)=0.2 v(xarr.xr7.xc3.q)=0.2 v(xarr.xr7.xc4.q)=0.2 v(xarr.xr7.xc5.q)=0.2 v(xarr.xr7.xc6.q)=0.2 v(xarr.xr7.xc7.q)=0.2 v(xarr.xr7.xc8.q)=0.2 v(xarr.xr7.xc9.q)=0.2 v(xarr.xr7.xc10.q)=0.2 v(xarr.xr7.xc11.q)=0.2 v(xarr.xr7.xc12.q)=0.2 v(xarr.xr7.xc13.q)=0.2 v(xarr.xr7.xc14.q)=0.2 v(xarr.xr7.xc15.q)=0.2
.ic v(xarr.xr8.xc0.q)=0.2 v(xarr.xr8.xc1.q)=0.2 v(xarr.xr8.xc2.q)=0.2 v(xarr.xr8.xc3.q)=0.2 v(xarr.xr8.xc4.q)=0.2 v(xarr.xr8.xc5.q)=0.2 v(xarr.xr8.xc6.q)=0.2 v(xarr.xr8.xc7.q)=0.2 v(xarr.xr8.xc8.q)=0.2 v(xarr.xr8.xc9.q)=0.2 v(xarr.xr8.xc10.q)=0.2 v(xarr.xr8.xc11.q)=0.2 v(xarr.xr8.xc12.q)=0.2 v(xarr.xr8.xc13.q)=0.2 v(xarr.xr8.xc14.q)=0.2 v(xarr.xr8.xc15.q)=0.2
.ic v(xarr.xr9.xc0.q)=0.2 v(xarr.xr9.xc1.q)=0.2 v(xarr.xr9.xc2.q)=0.2 v(xarr.xr9.xc3.q)=0.2 v(xarr.xr9.xc4.q)=0.2 v(xarr.xr9.xc5.q)=0.2 v(xarr.xr9.xc6.q)=0.2 v(xarr.xr9.xc7.q)=0.2 v(xarr.xr9.xc8.q)=0.2 v(xarr.xr9.xc9.q)=0.2 v(xarr.xr9.xc10.q)=0.2 v(xarr.xr9.xc11.q)=0.2 v(xarr.xr9.xc12.q)=0.2 v(xarr.xr9.xc13.q)=0.2 v(xarr.xr9.xc14.q)=0.2 v(xarr.xr9.xc15.q)=0.2
.ic v(xarr.xr10.xc0.q)=0.2 v(xarr.xr10.xc1.q)=0.2 v(xarr.xr10.xc2.q)=0.2 v(xarr.xr10.xc3.q)=0.2 v(xarr.xr10.xc4.q)=0.2 v(xarr.xr10.xc5.q)=0.2 v(xarr.xr10.xc6.q)=0.2 v(xarr.xr10.xc7.q)=0.2 v(xarr.xr10.xc8.q)=0.2 v(xarr.xr10.xc9.q)=0.2 v(xarr.xr10.xc10.q)=0.2 v(xarr.xr10.xc11.q)=0.2 v(xarr.xr10.xc12.q)=0.2 v(xarr.xr10.xc13.q)=0.2 v(xarr.xr10.xc14.q)=0.2 v(xarr.xr10.xc15.q)=0.2
.ic v(xarr.xr11.xc0.q)=0.2 v(xarr.xr11.xc1.q)=0.2 v(xarr.xr11.xc2.q)=0.2 v(xarr.xr11.xc3.q)=0.2 v(xarr.xr11.xc4.q)=0.2 v(xarr.xr11.xc5.q)=0.2 v(xarr.xr11.xc6.q)=0.2 v(xarr.xr11.xc7.q)=0.2 v(xarr.xr11.xc8.q)=0.2 v(xarr.xr11.xc9.q)=0.2 v(xarr.xr11.xc10.q)=0.2 v(xarr.xr11.xc11.q)=0.2 v(xarr.xr11.xc12.q)=0.2 v(xarr.xr11.xc13.q)=0.2 v(xarr.xr11.xc14.q)=0.2 v(xarr.xr11.xc15.q)=0.2
.ic v(xarr.xr12.xc0.q)=0.2 v(xarr.xr12.xc1.q)=0.2 v(xarr.xr12.xc2.q)=0.2 v(xarr.xr12.xc3.q)=0.2 v(xarr.xr12.xc4.q)=0.2 v(xarr.xr12.xc5.q)=0.2 v(xarr.xr12.xc6.q)=0.2 v(xarr.xr12.xc7.q)=0.2 v(xarr.xr12.xc8.q)=0.2 v(xarr.xr12.xc9.q)=0.2 v(xarr.xr12.xc10.q)=0.2 v(xarr.xr12.xc11.q)=0.2 v(xarr.xr12.xc12.q)=0.2 v(xarr.xr12.xc13.q)=0.2 v(xarr.xr12.xc14.q)=0.2 v(xarr.xr12.xc15.q)=0.2
.ic v(xarr.xr13.xc0.q)=0.2 v(xarr.xr13.xc1.q)=0.2 v(xarr.xr13.xc2.q)=0.2 v(xarr.xr13.xc3.q)=0.2 v(xarr.xr13.xc4.q)=0.2 v(xarr.xr13.xc5.q)=0.2 v(xarr.xr13.xc6.q)=0.2 v(xarr.xr13.xc7.q)=0.2 v(xarr.xr13.xc8.q)=0.2 v(xarr.xr13.xc9.q)=0.2 v(xarr.xr13.xc10.q)=0.2 v(xarr.xr13.xc11.q)=0.2 v(xarr.xr13.xc12.q)=0.2 v(xarr.xr13.xc13.q)=0.2 v(xarr.xr13.xc14.q)=0.2 v(xarr.xr13.xc15.q)=0.2
.ic v(xarr.xr14.xc0.q)=0.2 v(xarr.xr14.xc1.q)=0.2 v(xarr.xr14.xc2.q)=0.2 v(xarr.xr14.xc3.q)=0.2 v(xarr.xr14.xc4.q)=0.2 v(xarr.xr14.xc5.q)=0.2 v(xarr.xr14.xc6.q)=0.2 v(xarr.xr14.xc7.q)=0.2 v(xarr.xr14.xc8.q)=0.2 v(xarr.xr14.xc9.q)=0.2 v(xarr.xr14.xc10.q)=0.2 v(xarr.xr14.xc11.q)=0.2 v(xarr.xr14.xc12.q)=0.2 v(xarr.xr14.xc13.q)=0.2 v(xarr.xr14.xc14.q)=0.2 v(xarr.xr14.xc15.q)=0.2
.ic v(xarr.xr15.xc0.q)=0.2 v(xarr.xr15.xc1.q)=0.2 v(xarr.xr15.xc2.q)=0.2 v(xarr.xr15.xc3.q)=0.2 v(xarr.xr15.xc4.q)=0.2 v(xarr.xr15.xc5.q)=0.2 v(xarr.xr15.xc6.q)=0.2 v(xarr.xr15.xc7.q)=0.2 v(xarr.xr15.xc8.q)=0.2 v(xarr.xr15.xc9.q)=0.2 v(xarr.xr15.xc10.q)=0.2 v(xarr.xr15.xc11.q)=0.2 v(xarr.xr15.xc12.q)=0.2 v(xarr.xr15.xc13.q)=0.2 v(xarr.xr15.xc14.q)=0.2 v(xarr.xr15.xc15.q)=0.2

* SAVED VECTORS
.save v(vrail) v(target) v(en) v(xreg.xbias.rt) v(xreg.tap) v(vref) i(vam) v(xreg.g)
.save v(xarr.xr16.xc15.q) v(xarr.xr16.xc15.qb) v(xarr.xr16.xc14.q) v(xarr.xr16.xc14.qb) v(xarr.xr16.xc13.q) v(xarr.xr16.xc13.qb) v(xarr.xr16.xc12.q) v(xarr.xr16.xc12.qb) v(xarr.xr16.xc11.q) v(xarr.xr16.xc11.qb) v(xarr.xr16.xc10.q) v(xarr.xr16.xc10.qb) v(xarr.xr16.xc9.q) v(xarr.xr16.xc9.qb) v(xarr.xr16.xc8.q) v(xarr.xr16.xc8.qb) v(xarr.xr16.xc7.q) v(xarr.xr16.xc7.qb) v(xarr.xr16.xc6.q) v(xarr.xr16.xc6.qb) v(xarr.xr16.xc5.q) v(xarr.xr16.xc5.qb) v(xarr.xr16.xc4.q) v(xarr.xr16.xc4.qb) v(xarr.xr16.xc3.q) v(xarr.xr16.xc3.qb) v(xarr.xr16.xc2.q) v(xarr.xr16.xc2.qb) v(xarr.xr16.xc1.q) v(xarr.xr16.xc1.qb) v(xarr.xr16.xc0.q) v(xarr.xr16.xc0.qb)

.control
tran 10n 150u 0 200n
let last = length(time) - 1
let tend = time[last]
meas tran t_en when v(en)=0.5 rise=1
meas tran rail_end avg v(vrail) from=148u to=150u
meas tran rail_before avg v(vrail) from=138u to=140u
meas tran rt_end avg v(xreg.xbias.rt) from=148u to=150u
meas tran tap_end avg v(xreg.tap) from=148u to=150u
meas tran iarr_end avg i(vam) from=148u to=150u

* END STATE
let drift_mv = abs(rail_end - rail_before)*1000
let tap_err_mv = (tap_end - v(vref)[last])*1000
let iarray_na = iarr_end*1e9
compose cq values v(xarr.xr16.xc0.q)[last] v(xarr.xr16.xc1.q)[last] v(xarr.xr16.xc2.q)[last] v(xarr.xr16.xc3.q)[last] v(xarr.xr16.xc4.q)[last] v(xarr.xr16.xc5.q)[last] v(xarr.xr16.xc6.q)[last] v(xarr.xr16.xc7.q)[last] v(xarr.xr16.xc8.q)[last] v(xarr.xr16.xc9.q)[last] v(xarr.xr16.xc10.q)[last] v(xarr.xr16.xc11.q)[last] v(xarr.xr16.xc12.q)[last] v(xarr.xr16.xc13.q)[last] v(xarr.xr16.xc14.q)[last] v(xarr.xr16.xc15.q)[last]
compose cqb values v(xarr.xr16.xc0.qb)[last] v(xarr.xr16.xc1.qb)[last] v(xarr.xr16.xc2.qb)[last] v(xarr.xr16.xc3.qb)[last] v(xarr.xr16.xc4.qb)[last] v(xarr.xr16.xc5.qb)[last] v(xarr.xr16.xc6.qb)[last] v(xarr.xr16.xc7.qb)[last] v(xarr.xr16.xc8.qb)[last] v(xarr.xr16.xc9.qb)[last] v(xarr.xr16.xc10.qb)[last] v(xarr.xr16.xc11.qb)[last] v(xarr.xr16.xc12.qb)[last] v(xarr.xr16.xc13.qb)[last] v(xarr.xr16.xc14.qb)[last] v(xarr.xr16.xc15.qb)[last]
let canaries_at1 = mean((cq - cqb)/rail_end ge 0.5)*16
print drift_mv tap_err_mv iarray_na canaries_at1

* START-UP TIMES
* from the REG_EN edge to the last time that the bias current (V(RT) over R_B) is more than
* 10 % from its end value, and the rail more than 5 mV
let index = vector(length(time))
let outside = abs(v(xreg.xbias.rt)/rt_end - 1) gt 0.1
let k = vecmax(outside*index)
let bias_start_us = (time[k] - t_en)*1e6
let outside = abs(v(vrail) - rail_end) gt 5m
let k = vecmax(outside*index)
let rail_start_us = (time[k] - t_en)*1e6
print bias_start_us rail_start_us

* the run must have reached its end
if tend ge 149.9u
  let error_mv = abs(rail_end - v(target)[last])*1000
  print error_mv
else
  echo "deadrail: no figure: the transient stopped at $&tend s"
end
.endc
.end
