reg: sk_regulator with the real array as load, retention at code 15, bleed off, CAP_EN on
* Retention state: header absent, word lines and bitlines of sk_array at 0 V (as under RET),
* data cells holding 0, canary row holding 0 (the logic parks it so after the search), the
* canaries' sinks biased by the regulator's own LKB, rail and cap starting at V(15).
* The regulator is enabled at 0.5 us (the bias starts by itself) and the deck runs 40 us;
* every figure is an average over 34-39 us, and the run voids the currents if the rail still
* moves by more than 0.5 mV between 29-34 us and 34-39 us.
*
* Figures (nA, mV):
*   iq_na        regulator current less what it delivers to the array:
*                I(VDD into sk_regulator) - I(VRAIL into sk_array), i.e. OTA + bias + string
*                + floor load + logic (the cap current is zero once settled).
*   rail_err_mv  V(VRAIL) - V(15) = V(VRAIL) - 0.70 V.
*   iarray_na    the array's own current from the rail (information).
*   Copies at the same corner, each on its own supply or ammeter (they are the same leaves
*   and the same sk_regpass/sk_regfloor blocks as in sk_regulator):
*   itail_na     supply current of an sk_ota5t copy with both inputs at 0.25 V: its tail.
*   ibias_na     supply current of an sk_bias copy.
*   ibleed_na    sk_bleed copy, BLEED_EN high, its VRAIL pin at 0.70 V (ibleed0_na: 0.25 V).
*   istring_na   sk_rstring copy at code 15, its VRAIL pin at 0.70 V.
*   ifloor_na    sk_regfloor copy at 0.70 V.
*   vceil_mv     the OTA ceiling: output of an sk_ota5t copy with INP 5 mV above INN = 0.25 V.
*   Pass window (R10), from sk_regpass copies with their drains at 0.70 V (code 15, main1 on):
*   imain_ceiling_na  main segments, gate at the OTA ceiling (the copy's output drives it);
*   iboth_ceiling_na  main and big segments, gate at the ceiling;
*   imain_floor_na    main segments, gate at 0.1 V;
*   iboth_floor_na    main and big segments, gate at 0.1 V.
*   imain0_ceiling_na, iboth0_ceiling_na: the same at code 0 (main1 off, drain at 0.25 V).
*   Window: at ff_hot, main_ceiling < string + floor + array, both_ceiling < that + bleed;
*   at ss_cold, main_floor > string + floor + array, both_floor > that + bleed.
.include $ROOT/spice/sk_regulator.spice
.options klu

* --- supplies and sources ----------------------------------------------------------------
Vdd vdd 0 {vdd}
Vref vrefs 0 0.25
Rref vrefs vref 10k
* controls: CODE = 15, CAP_EN high, BLEED_EN low; REG_EN rises at 0.5 us (150 ps edge)
Vhi his 0 {vdd}
Vlo los 0 0
Ven ens 0 pwl(0 0 0.5u 0 0.50015u {vdd})
Rc3 his c3 1k
Rc2 his c2 1k
Rc1 his c1 1k
Rc0 his c0 1k
Rcap his cap 1k
Rbl los bl 1k
Ren ens en 1k

* --- the regulator and its load -----------------------------------------------------------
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

* --- copies for the tail, bias, bleed, string, floor and the pass window --------------------
Vdb vdb 0 {vdd}
Xb2 vdb ibp2 ibn2 vdb 0 sk_bias
Vr2 r2 0 0.25
Vdo vdo 0 {vdd}
Xo2 r2 r2 o2 ibp2 vdo 0 sk_ota5t
Vp3s p3s 0 0.255
Rp3 p3s p3 1k
Vdo3 vdo3 0 {vdd}
Xo3 p3 r2 ceil ibp2 vdo3 0 sk_ota5t
Vdp vdp 0 {vdd}
Vflo flos 0 0.1
Rflo flos flo 1k
Vm15c m15c 0 0.7
Vb15c b15c 0 0.7
Vm15f m15f 0 0.7
Vb15f b15f 0 0.7
Vm0c m0c 0 0.25
Vb0c b0c 0 0.25
Xpmc m15c ceil vdp 0 vdp sk_regpass
Xpbc b15c ceil ceil 0 vdp sk_regpass
Xpmf m15f flo vdp 0 vdp sk_regpass
Xpbf b15f flo flo 0 vdp sk_regpass
Xpm0 m0c ceil vdp vdp vdp sk_regpass
Xpb0 b0c ceil ceil vdp vdp sk_regpass
Vbl7 bl7 0 0.7
Vbl2 bl2 0 0.25
Xbl7 bl7 vdb ibn2 0 sk_bleed
Xbl2 bl2 vdb ibn2 0 sk_bleed
Vst st 0 0.7
Vdst vdst 0 {vdd}
Xst st vdst vdst vdst vdst tapc vdst 0 sk_rstring
Vfl fl 0 0.7
Xfl fl ibn2 0 sk_regfloor

* --- initial state: rail and cap at V(15), cells as written ---------------------------------
.ic v(vrail)=0.7 v(xreg.cz)=0.7 v(xreg.ct)=0.7 v(xreg.xc.1)=0.7
.ic v(xarr.xr0.xc15.q)=0 v(xarr.xr0.xc15.qb)=0.7 v(xarr.xr0.xc14.q)=0 v(xarr.xr0.xc14.qb)=0.7 v(xarr.xr0.xc13.q)=0 v(xarr.xr0.xc13.qb)=0.7 v(xarr.xr0.xc12.q)=0 v(xarr.xr0.xc12.qb)=0.7 v(xarr.xr0.xc11.q)=0 v(xarr.xr0.xc11.qb)=0.7 v(xarr.xr0.xc10.q)=0 v(xarr.xr0.xc10.qb)=0.7 v(xarr.xr0.xc9.q)=0 v(xarr.xr0.xc9.qb)=0.7 v(xarr.xr0.xc8.q)=0 v(xarr.xr0.xc8.qb)=0.7 v(xarr.xr0.xc7.q)=0 v(xarr.xr0.xc7.qb)=0.7 v(xarr.xr0.xc6.q)=0 v(xarr.xr0.xc6.qb)=0.7 v(xarr.xr0.xc5.q)=0 v(xarr.xr0.xc5.qb)=0.7 v(xarr.xr0.xc4.q)=0 v(xarr.xr0.xc4.qb)=0.7 v(xarr.xr0.xc3.q)=0 v(xarr.xr0.xc3.qb)=0.7 v(xarr.xr0.xc2.q)=0 v(xarr.xr0.xc2.qb)=0.7 v(xarr.xr0.xc1.q)=0 v(xarr.xr0.xc1.qb)=0.7 v(xarr.xr0.xc0.q)=0 v(xarr.xr0.xc0.qb)=0.7
.ic v(xarr.xr1.xc15.q)=0 v(xarr.xr1.xc15.qb)=0.7 v(xarr.xr1.xc14.q)=0 v(xarr.xr1.xc14.qb)=0.7 v(xarr.xr1.xc13.q)=0 v(xarr.xr1.xc13.qb)=0.7 v(xarr.xr1.xc12.q)=0 v(xarr.xr1.xc12.qb)=0.7 v(xarr.xr1.xc11.q)=0 v(xarr.xr1.xc11.qb)=0.7 v(xarr.xr1.xc10.q)=0 v(xarr.xr1.xc10.qb)=0.7 v(xarr.xr1.xc9.q)=0 v(xarr.xr1.xc9.qb)=0.7 v(xarr.xr1.xc8.q)=0 v(xarr.xr1.xc8.qb)=0.7 v(xarr.xr1.xc7.q)=0 v(xarr.xr1.xc7.qb)=0.7 v(xarr.xr1.xc6.q)=0 v(xarr.xr1.xc6.qb)=0.7 v(xarr.xr1.xc5.q)=0 v(xarr.xr1.xc5.qb)=0.7 v(xarr.xr1.xc4.q)=0 v(xarr.xr1.xc4.qb)=0.7 v(xarr.xr1.xc3.q)=0 v(xarr.xr1.xc3.qb)=0.7 v(xarr.xr1.xc2.q)=0 v(xarr.xr1.xc2.qb)=0.7 v(xarr.xr1.xc1.q)=0 v(xarr.xr1.xc1.qb)=0.7 v(xarr.xr1.xc0.q)=0 v(xarr.xr1.xc0.qb)=0.7
.ic v(xarr.xr2.xc15.q)=0 v(xarr.xr2.xc15.qb)=0.7 v(xarr.xr2.xc14.q)=0 v(xarr.xr2.xc14.qb)=0.7 v(xarr.xr2.xc13.q)=0 v(xarr.xr2.xc13.qb)=0.7 v(xarr.xr2.xc12.q)=0 v(xarr.xr2.xc12.qb)=0.7 v(xarr.xr2.xc11.q)=0 v(xarr.xr2.xc11.qb)=0.7 v(xarr.xr2.xc10.q)=0 v(xarr.xr2.xc10.qb)=0.7 v(xarr.xr2.xc9.q)=0 v(xarr.xr2.xc9.qb)=0.7 v(xarr.xr2.xc8.q)=0 v(xarr.xr2.xc8.qb)=0.7 v(xarr.xr2.xc7.q)=0 v(xarr.xr2.xc7.qb)=0.7 v(xarr.xr2.xc6.q)=0 v(xarr.xr2.xc6.qb)=0.7 v(xarr.xr2.xc5.q)=0 v(xarr.xr2.xc5.qb)=0.7 v(xarr.xr2.xc4.q)=0 v(xarr.xr2.xc4.qb)=0.7 v(xarr.xr2.xc3.q)=0 v(xarr.xr2.xc3.qb)=0.7 v(xarr.xr2.xc2.q)=0 v(xarr.xr2.xc2.qb)=0.7 v(xarr.xr2.xc1.q)=0 v(xarr.xr2.xc1.qb)=0.7 v(xarr.xr2.xc0.q)=0 v(xarr.xr2.xc0.qb)=0.7
.ic v(xarr.xr3.xc15.q)=0 v(xarr.xr3.xc15.qb)=0.7 v(xarr.xr3.xc14.q)=0 v(xarr.xr3.xc14.qb)=0.7 v(xarr.xr3.xc13.q)=0 v(xarr.xr3.xc13.qb)=0.7 v(xarr.xr3.xc12.q)=0 v(xarr.xr3.xc12.qb)=0.7 v(xarr.xr3.xc11.q)=0 v(xarr.xr3.xc11.qb)=0.7 v(xarr.xr3.xc10.q)=0 v(xarr.xr3.xc10.qb)=0.7 v(xarr.xr3.xc9.q)=0 v(xarr.xr3.xc9.qb)=0.7 v(xarr.xr3.xc8.q)=0 v(xarr.xr3.xc8.qb)=0.7 v(xarr.xr3.xc7.q)=0 v(xarr.xr3.xc7.qb)=0.7 v(xarr.xr3.xc6.q)=0 v(xarr.xr3.xc6.qb)=0.7 v(xarr.xr3.xc5.q)=0 v(xarr.xr3.xc5.qb)=0.7 v(xarr.xr3.xc4.q)=0 v(xarr.xr3.xc4.qb)=0.7 v(xarr.xr3.xc3.q)=0 v(xarr.xr3.xc3.qb)=0.7 v(xarr.xr3.xc2.q)=0 v(xarr.xr3.xc2.qb)=0.7 v(xarr.xr3.xc1.q)=0 v(xarr.xr3.xc1.qb)=0.7 v(xarr.xr3.xc0.q)=0 v(xarr.xr3.xc0.qb)=0.7
.ic v(xarr.xr4.xc15.q)=0 v(xarr.xr4.xc15.qb)=0.7 v(xarr.xr4.xc14.q)=0 v(xarr.xr4.xc14.qb)=0.7 v(xarr.xr4.xc13.q)=0 v(xarr.xr4.xc13.qb)=0.7 v(xarr.xr4.xc12.q)=0 v(xarr.xr4.xc12.qb)=0.7 v(xarr.xr4.xc11.q)=0 v(xarr.xr4.xc11.qb)=0.7 v(xarr.xr4.xc10.q)=0 v(xarr.xr4.xc10.qb)=0.7 v(xarr.xr4.xc9.q)=0 v(xarr.xr4.xc9.qb)=0.7 v(xarr.xr4.xc8.q)=0 v(xarr.xr4.xc8.qb)=0.7 v(xarr.xr4.xc7.q)=0 v(xarr.xr4.xc7.qb)=0.7 v(xarr.xr4.xc6.q)=0 v(xarr.xr4.xc6.qb)=0.7 v(xarr.xr4.xc5.q)=0 v(xarr.xr4.xc5.qb)=0.7 v(xarr.xr4.xc4.q)=0 v(xarr.xr4.xc4.qb)=0.7 v(xarr.xr4.xc3.q)=0 v(xarr.xr4.xc3.qb)=0.7 v(xarr.xr4.xc2.q)=0 v(xarr.xr4.xc2.qb)=0.7 v(xarr.xr4.xc1.q)=0 v(xarr.xr4.xc1.qb)=0.7 v(xarr.xr4.xc0.q)=0 v(xarr.xr4.xc0.qb)=0.7
.ic v(xarr.xr5.xc15.q)=0 v(xarr.xr5.xc15.qb)=0.7 v(xarr.xr5.xc14.q)=0 v(xarr.xr5.xc14.qb)=0.7 v(xarr.xr5.xc13.q)=0 v(xarr.xr5.xc13.qb)=0.7 v(xarr.xr5.xc12.q)=0 v(xarr.xr5.xc12.qb)=0.7 v(xarr.xr5.xc11.q)=0 v(xarr.xr5.xc11.qb)=0.7 v(xarr.xr5.xc10.q)=0 v(xarr.xr5.xc10.qb)=0.7 v(xarr.xr5.xc9.q)=0 v(xarr.xr5.xc9.qb)=0.7 v(xarr.xr5.xc8.q)=0 v(xarr.xr5.xc8.qb)=0.7 v(xarr.xr5.xc7.q)=0 v(xarr.xr5.xc7.qb)=0.7 v(xarr.xr5.xc6.q)=0 v(xarr.xr5.xc6.qb)=0.7 v(xarr.xr5.xc5.q)=0 v(xarr.xr5.xc5.qb)=0.7 v(xarr.xr5.xc4.q)=0 v(xarr.xr5.xc4.qb)=0.7 v(xarr.xr5.xc3.q)=0 v(xarr.xr5.xc3.qb)=0.7 v(xarr.xr5.xc2.q)=0 v(xarr.xr5.xc2.qb)=0.7 v(xarr.xr5.xc1.q)=0 v(xarr.xr5.xc1.qb)=0.7 v(xarr.xr5.xc0.q)=0 v(xarr.xr5.xc0.qb)=0.7
.ic v(xarr.xr6.xc15.q)=0 v(xarr.xr6.xc15.qb)=0.7 v(xarr.xr6.xc14.q)=0 v(xarr.xr6.xc14.qb)=0.7 v(xarr.xr6.xc13.q)=0 v(xarr.xr6.xc13.qb)=0.7 v(xarr.xr6.xc12.q)=0 v(xarr.xr6.xc12.qb)=0.7 v(xarr.xr6.xc11.q)=0 v(xarr.xr6.xc11.qb)=0.7 v(xarr.xr6.xc10.q)=0 v(xarr.xr6.xc10.qb)=0.7 v(xarr.xr6.xc9.q)=0 v(xarr.xr6.xc9.qb)=0.7 v(xarr.xr6.xc8.q)=0 v(xarr.xr6.xc8.qb)=0.7 v(xarr.xr6.xc7.q)=0 v(xarr.xr6.xc7.qb)=0.7 v(xarr.xr6.xc6.q)=0 v(xarr.xr6.xc6.qb)=0.7 v(xarr.xr6.xc5.q)=0 v(xarr.xr6.xc5.qb)=0.7 v(xarr.xr6.xc4.q)=0 v(xarr.xr6.xc4.qb)=0.7 v(xarr.xr6.xc3.q)=0 v(xarr.xr6.xc3.qb)=0.7 v(xarr.xr6.xc2.q)=0 v(xarr.xr6.xc2.qb)=0.7 v(xarr.xr6.xc1.q)=0 v(xarr.xr6.xc1.qb)=0.7 v(xarr.xr6.xc0.q)=0 v(xarr.xr6.xc0.qb)=0.7
.ic v(xarr.xr7.xc15.q)=0 v(xarr.xr7.xc15.qb)=0.7 v(xarr.xr7.xc14.q)=0 v(xarr.xr7.xc14.qb)=0.7 v(xarr.xr7.xc13.q)=0 v(xarr.xr7.xc13.qb)=0.7 v(xarr.xr7.xc12.q)=0 v(xarr.xr7.xc12.qb)=0.7 v(xarr.xr7.xc11.q)=0 v(xarr.xr7.xc11.qb)=0.7 v(xarr.xr7.xc10.q)=0 v(xarr.xr7.xc10.qb)=0.7 v(xarr.xr7.xc9.q)=0 v(xarr.xr7.xc9.qb)=0.7 v(xarr.xr7.xc8.q)=0 v(xarr.xr7.xc8.qb)=0.7 v(xarr.xr7.xc7.q)=0 v(xarr.xr7.xc7.qb)=0.7 v(xarr.xr7.xc6.q)=0 v(xarr.xr7.xc6.qb)=0.7 v(xarr.xr7.xc5.q)=0 v(xarr.xr7.xc5.qb)=0.7 v(xarr.xr7.xc4.q)=0 v(xarr.xr7.xc4.qb)=0.7 v(xarr.xr7.xc3.q)=0 v(xarr.xr7.xc3.qb)=0.7 v(xarr.xr7.xc2.q)=0 v(xarr.xr7.xc2.qb)=0.7 v(xarr.xr7.xc1.q)=0 v(xarr.xr7.xc1.qb)=0.7 v(xarr.xr7.xc0.q)=0 v(xarr.xr7.xc0.qb)=0.7
.ic v(xarr.xr8.xc15.q)=0 v(xarr.xr8.xc15.qb)=0.7 v(xarr.xr8.xc14.q)=0 v(xarr.xr8.xc14.qb)=0.7 v(xarr.xr8.xc13.q)=0 v(xarr.xr8.xc13.qb)=0.7 v(xarr.xr8.xc12.q)=0 v(xarr.xr8.xc12.qb)=0.7 v(xarr.xr8.xc11.q)=0 v(xarr.xr8.xc11.qb)=0.7 v(xarr.xr8.xc10.q)=0 v(xarr.xr8.xc10.qb)=0.7 v(xarr.xr8.xc9.q)=0 v(xarr.xr8.xc9.qb)=0.7 v(xarr.xr8.xc8.q)=0 v(xarr.xr8.xc8.qb)=0.7 v(xarr.xr8.xc7.q)=0 v(xarr.xr8.xc7.qb)=0.7 v(xarr.xr8.xc6.q)=0 v(xarr.xr8.xc6.qb)=0.7 v(xarr.xr8.xc5.q)=0 v(xarr.xr8.xc5.qb)=0.7 v(xarr.xr8.xc4.q)=0 v(xarr.xr8.xc4.qb)=0.7 v(xarr.xr8.xc3.q)=0 v(xarr.xr8.xc3.qb)=0.7 v(xarr.xr8.xc2.q)=0 v(xarr.xr8.xc2.qb)=0.7 v(xarr.xr8.xc1.q)=0 v(xarr.xr8.xc1.qb)=0.7 v(xarr.xr8.xc0.q)=0 v(xarr.xr8.xc0.qb)=0.7
.ic v(xarr.xr9.xc15.q)=0 v(xarr.xr9.xc15.qb)=0.7 v(xarr.xr9.xc14.q)=0 v(xarr.xr9.xc14.qb)=0.7 v(xarr.xr9.xc13.q)=0 v(xarr.xr9.xc13.qb)=0.7 v(xarr.xr9.xc12.q)=0 v(xarr.xr9.xc12.qb)=0.7 v(xarr.xr9.xc11.q)=0 v(xarr.xr9.xc11.qb)=0.7 v(xarr.xr9.xc10.q)=0 v(xarr.xr9.xc10.qb)=0.7 v(xarr.xr9.xc9.q)=0 v(xarr.xr9.xc9.qb)=0.7 v(xarr.xr9.xc8.q)=0 v(xarr.xr9.xc8.qb)=0.7 v(xarr.xr9.xc7.q)=0 v(xarr.xr9.xc7.qb)=0.7 v(xarr.xr9.xc6.q)=0 v(xarr.xr9.xc6.qb)=0.7 v(xarr.xr9.xc5.q)=0 v(xarr.xr9.xc5.qb)=0.7 v(xarr.xr9.xc4.q)=0 v(xarr.xr9.xc4.qb)=0.7 v(xarr.xr9.xc3.q)=0 v(xarr.xr9.xc3.qb)=0.7 v(xarr.xr9.xc2.q)=0 v(xarr.xr9.xc2.qb)=0.7 v(xarr.xr9.xc1.q)=0 v(xarr.xr9.xc1.qb)=0.7 v(xarr.xr9.xc0.q)=0 v(xarr.xr9.xc0.qb)=0.7
.ic v(xarr.xr10.xc15.q)=0 v(xarr.xr10.xc15.qb)=0.7 v(xarr.xr10.xc14.q)=0 v(xarr.xr10.xc14.qb)=0.7 v(xarr.xr10.xc13.q)=0 v(xarr.xr10.xc13.qb)=0.7 v(xarr.xr10.xc12.q)=0 v(xarr.xr10.xc12.qb)=0.7 v(xarr.xr10.xc11.q)=0 v(xarr.xr10.xc11.qb)=0.7 v(xarr.xr10.xc10.q)=0 v(xarr.xr10.xc10.qb)=0.7 v(xarr.xr10.xc9.q)=0 v(xarr.xr10.xc9.qb)=0.7 v(xarr.xr10.xc8.q)=0 v(xarr.xr10.xc8.qb)=0.7 v(xarr.xr10.xc7.q)=0 v(xarr.xr10.xc7.qb)=0.7 v(xarr.xr10.xc6.q)=0 v(xarr.xr10.xc6.qb)=0.7 v(xarr.xr10.xc5.q)=0 v(xarr.xr10.xc5.qb)=0.7 v(xarr.xr10.xc4.q)=0 v(xarr.xr10.xc4.qb)=0.7 v(xarr.xr10.xc3.q)=0 v(xarr.xr10.xc3.qb)=0.7 v(xarr.xr10.xc2.q)=0 v(xarr.xr10.xc2.qb)=0.7 v(xarr.xr10.xc1.q)=0 v(xarr.xr10.xc1.qb)=0.7 v(xarr.xr10.xc0.q)=0 v(xarr.xr10.xc0.qb)=0.7
.ic v(xarr.xr11.xc15.q)=0 v(xarr.xr11.xc15.qb)=0.7 v(xarr.xr11.xc14.q)=0 v(xarr.xr11.xc14.qb)=0.7 v(xarr.xr11.xc13.q)=0 v(xarr.xr11.xc13.qb)=0.7 v(xarr.xr11.xc12.q)=0 v(xarr.xr11.xc12.qb)=0.7 v(xarr.xr11.xc11.q)=0 v(xarr.xr11.xc11.qb)=0.7 v(xarr.xr11.xc10.q)=0 v(xarr.xr11.xc10.qb)=0.7 v(xarr.xr11.xc9.q)=0 v(xarr.xr11.xc9.qb)=0.7 v(xarr.xr11.xc8.q)=0 v(xarr.xr11.xc8.qb)=0.7 v(xarr.xr11.xc7.q)=0 v(xarr.xr11.xc7.qb)=0.7 v(xarr.xr11.xc6.q)=0 v(xarr.xr11.xc6.qb)=0.7 v(xarr.xr11.xc5.q)=0 v(xarr.xr11.xc5.qb)=0.7 v(xarr.xr11.xc4.q)=0 v(xarr.xr11.xc4.qb)=0.7 v(xarr.xr11.xc3.q)=0 v(xarr.xr11.xc3.qb)=0.7 v(xarr.xr11.xc2.q)=0 v(xarr.xr11.xc2.qb)=0.7 v(xarr.xr11.xc1.q)=0 v(xarr.xr11.xc1.qb)=0.7 v(xarr.xr11.xc0.q)=0 v(xarr.xr11.xc0.qb)=0.7
.ic v(xarr.xr12.xc15.q)=0 v(xarr.xr12.xc15.qb)=0.7 v(xarr.xr12.xc14.q)=0 v(xarr.xr12.xc14.qb)=0.7 v(xarr.xr12.xc13.q)=0 v(xarr.xr12.xc13.qb)=0.7 v(xarr.xr12.xc12.q)=0 v(xarr.xr12.xc12.qb)=0.7 v(xarr.xr12.xc11.q)=0 v(xarr.xr12.xc11.qb)=0.7 v(xarr.xr12.xc10.q)=0 v(xarr.xr12.xc10.qb)=0.7 v(xarr.xr12.xc9.q)=0 v(xarr.xr12.xc9.qb)=0.7 v(xarr.xr12.xc8.q)=0 v(xarr.xr12.xc8.qb)=0.7 v(xarr.xr12.xc7.q)=0 v(xarr.xr12.xc7.qb)=0.7 v(xarr.xr12.xc6.q)=0 v(xarr.xr12.xc6.qb)=0.7 v(xarr.xr12.xc5.q)=0 v(xarr.xr12.xc5.qb)=0.7 v(xarr.xr12.xc4.q)=0 v(xarr.xr12.xc4.qb)=0.7 v(xarr.xr12.xc3.q)=0 v(xarr.xr12.xc3.qb)=0.7 v(xarr.xr12.xc2.q)=0 v(xarr.xr12.xc2.qb)=0.7 v(xarr.xr12.xc1.q)=0 v(xarr.xr12.xc1.qb)=0.7 v(xarr.xr12.xc0.q)=0 v(xarr.xr12.xc0.qb)=0.7
.ic v(xarr.xr13.xc15.q)=0 v(xarr.xr13.xc15.qb)=0.7 v(xarr.xr13.xc14.q)=0 v(xarr.xr13.xc14.qb)=0.7 v(xarr.xr13.xc13.q)=0 v(xarr.xr13.xc13.qb)=0.7 v(xarr.xr13.xc12.q)=0 v(xarr.xr13.xc12.qb)=0.7 v(xarr.xr13.xc11.q)=0 v(xarr.xr13.xc11.qb)=0.7 v(xarr.xr13.xc10.q)=0 v(xarr.xr13.xc10.qb)=0.7 v(xarr.xr13.xc9.q)=0 v(xarr.xr13.xc9.qb)=0.7 v(xarr.xr13.xc8.q)=0 v(xarr.xr13.xc8.qb)=0.7 v(xarr.xr13.xc7.q)=0 v(xarr.xr13.xc7.qb)=0.7 v(xarr.xr13.xc6.q)=0 v(xarr.xr13.xc6.qb)=0.7 v(xarr.xr13.xc5.q)=0 v(xarr.xr13.xc5.qb)=0.7 v(xarr.xr13.xc4.q)=0 v(xarr.xr13.xc4.qb)=0.7 v(xarr.xr13.xc3.q)=0 v(xarr.xr13.xc3.qb)=0.7 v(xarr.xr13.xc2.q)=0 v(xarr.xr13.xc2.qb)=0.7 v(xarr.xr13.xc1.q)=0 v(xarr.xr13.xc1.qb)=0.7 v(xarr.xr13.xc0.q)=0 v(xarr.xr13.xc0.qb)=0.7
.ic v(xarr.xr14.xc15.q)=0 v(xarr.xr14.xc15.qb)=0.7 v(xarr.xr14.xc14.q)=0 v(xarr.xr14.xc14.qb)=0.7 v(xarr.xr14.xc13.q)=0 v(xarr.xr14.xc13.qb)=0.7 v(xarr.xr14.xc12.q)=0 v(xarr.xr14.xc12.qb)=0.7 v(xarr.xr14.xc11.q)=0 v(xarr.xr14.xc11.qb)=0.7 v(xarr.xr14.xc10.q)=0 v(xarr.xr14.xc10.qb)=0.7 v(xarr.xr14.xc9.q)=0 v(xarr.xr14.xc9.qb)=0.7 v(xarr.xr14.xc8.q)=0 v(xarr.xr14.xc8.qb)=0.7 v(xarr.xr14.xc7.q)=0 v(xarr.xr14.xc7.qb)=0.7 v(xarr.xr14.xc6.q)=0 v(xarr.xr14.xc6.qb)=0.7 v(xarr.xr14.xc5.q)=0 v(xarr.xr14.xc5.qb)=0.7 v(xarr.xr14.xc4.q)=0 v(xarr.xr14.xc4.qb)=0.7 v(xarr.xr14.xc3.q)=0 v(xarr.xr14.xc3.qb)=0.7 v(xarr.xr14.xc2.q)=0 v(xarr.xr14.xc2.qb)=0.7 v(xarr.xr14.xc1.q)=0 v(xarr.xr14.xc1.qb)=0.7 v(xarr.xr14.xc0.q)=0 v(xarr.xr14.xc0.qb)=0.7
.ic v(xarr.xr15.xc15.q)=0 v(xarr.xr15.xc15.qb)=0.7 v(xarr.xr15.xc14.q)=0 v(xarr.xr15.xc14.qb)=0.7 v(xarr.xr15.xc13.q)=0 v(xarr.xr15.xc13.qb)=0.7 v(xarr.xr15.xc12.q)=0 v(xarr.xr15.xc12.qb)=0.7 v(xarr.xr15.xc11.q)=0 v(xarr.xr15.xc11.qb)=0.7 v(xarr.xr15.xc10.q)=0 v(xarr.xr15.xc10.qb)=0.7 v(xarr.xr15.xc9.q)=0 v(xarr.xr15.xc9.qb)=0.7 v(xarr.xr15.xc8.q)=0 v(xarr.xr15.xc8.qb)=0.7 v(xarr.xr15.xc7.q)=0 v(xarr.xr15.xc7.qb)=0.7 v(xarr.xr15.xc6.q)=0 v(xarr.xr15.xc6.qb)=0.7 v(xarr.xr15.xc5.q)=0 v(xarr.xr15.xc5.qb)=0.7 v(xarr.xr15.xc4.q)=0 v(xarr.xr15.xc4.qb)=0.7 v(xarr.xr15.xc3.q)=0 v(xarr.xr15.xc3.qb)=0.7 v(xarr.xr15.xc2.q)=0 v(xarr.xr15.xc2.qb)=0.7 v(xarr.xr15.xc1.q)=0 v(xarr.xr15.xc1.qb)=0.7 v(xarr.xr15.xc0.q)=0 v(xarr.xr15.xc0.qb)=0.7
.ic v(xarr.xr16.xc15.q)=0 v(xarr.xr16.xc15.qb)=0.7 v(xarr.xr16.xc14.q)=0 v(xarr.xr16.xc14.qb)=0.7 v(xarr.xr16.xc13.q)=0 v(xarr.xr16.xc13.qb)=0.7 v(xarr.xr16.xc12.q)=0 v(xarr.xr16.xc12.qb)=0.7 v(xarr.xr16.xc11.q)=0 v(xarr.xr16.xc11.qb)=0.7 v(xarr.xr16.xc10.q)=0 v(xarr.xr16.xc10.qb)=0.7 v(xarr.xr16.xc9.q)=0 v(xarr.xr16.xc9.qb)=0.7 v(xarr.xr16.xc8.q)=0 v(xarr.xr16.xc8.qb)=0.7 v(xarr.xr16.xc7.q)=0 v(xarr.xr16.xc7.qb)=0.7 v(xarr.xr16.xc6.q)=0 v(xarr.xr16.xc6.qb)=0.7 v(xarr.xr16.xc5.q)=0 v(xarr.xr16.xc5.qb)=0.7 v(xarr.xr16.xc4.q)=0 v(xarr.xr16.xc4.qb)=0.7 v(xarr.xr16.xc3.q)=0 v(xarr.xr16.xc3.qb)=0.7 v(xarr.xr16.xc2.q)=0 v(xarr.xr16.xc2.qb)=0.7 v(xarr.xr16.xc1.q)=0 v(xarr.xr16.xc1.qb)=0.7 v(xarr.xr16.xc0.q)=0 v(xarr.xr16.xc0.qb)=0.7

.control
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
.endc
.end
