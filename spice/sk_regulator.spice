.subckt sk_regulator VREF CODE3 CODE2 CODE1 CODE0 REG_EN BLEED_EN CAP_EN VRAIL LKB VDD VSS
XBIAS REG_EN IBP IBN VDD VSS sk_bias
XLKB REG_EN IBP LKB VDD VSS sk_lkbias
XOTA TAP VREF G IBP VDD VSS sk_ota5t
XSTR VRAIL CODE3 CODE2 CODE1 CODE0 TAP VDD VSS sk_rstring
XBLD VRAIL BLEED_EN IBN IBP VREF VDD VSS sk_bleed
XPASS VRAIL G GB C3B VDD sk_regpass
XFLR VRAIL IBN VSS sk_regfloor

* LOCAL INVERTERS
XMC3P C3B CODE3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; C3B = !CODE3
XMC3N C3B CODE3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMBLP BLB BLEED_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; BLB = !BLEED_EN
XMBLN BLB BLEED_EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMCPP CPB CAP_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; CPB = !CAP_EN
XMCPN CPB CAP_EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* PASS GATES
XMPGU G REG_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; pass off while REG_EN is low
XMTGN GB BLEED_EN G VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; passes G below 0.5 V (ss_cold)
XMTGP GB BLB G VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; passes G near the ceiling
XMGBU GB BLEED_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; big segment off without BLEED_EN
XMCX C3B G C3B VDD sg13_lv_pmos w=1.6u l=1.6u ng=1 m=1 ; about 20 fF on G at codes 0-7 only

* RAIL CAP AND R_Z
* R_z is rppd, not rhigh, whose tempco and corner spread would move the zero 2.1x over the corners.
XMCN CZ CAP_EN VRAIL VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; passes 0.25-0.5 V
XMCP CZ CPB VRAIL VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; passes 0.5-0.7 V
XRZ CZ CT VSS rppd w=0.5e-6 l=90e-6 m=1 b=0 ; R_z 46 kohm, zero at 0.18 MHz
XC CT VSS cap_cmim w=57e-6 l=57e-6 m=4 ; 19.5 pF, 13x the array
XCFF VRAIL TAP cap_cmim w=7e-6 l=7e-6 m=1 ; 74 fF feed-forward, tap pole above crossover
.ends

* PASS SEGMENTS
* A block of its own, so that the reg bench can take the pass window from a copy.
.subckt sk_regpass VRAIL G GB C3B VDD
XMP0 VRAIL G VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1 ; main0, W/L 0.015: releases code 0 at the ff_hot ceiling
XMS1 S1 C3B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; main1 on for codes 8-15
XMP1 VRAIL G S1 VDD sg13_lv_pmos w=0.15u l=15u ng=1 m=1 ; main1, W/L 0.01: with main0, under the code-15 load at the ff_hot ceiling
XMPB VRAIL GB VDD VDD sg13_lv_pmos w=0.48u l=10u ng=1 m=1 ; big, W/L 0.048: carries the canary sinks at ss_cold
.ends

* FLOOR LOAD
.subckt sk_regfloor VRAIL IBN VSS
XMF VRAIL IBN VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1 m=3 ; 3 x 40 nA lifts the code-0 load for main0
.ends
