* sk_regulator: retention regulator of sweep-keep (hand-written level above the leaves
* sk_bias, sk_ota5t, sk_rstring and sk_bleed, which signoff supplies by name).
* Ports (docs/interfaces.md): VREF CODE3 CODE2 CODE1 CODE0 REG_EN BLEED_EN CAP_EN VRAIL LKB VDD VSS.
* LKB: gate bias of the canaries' current sinks, made by sk_lkbias from the bias PMOS unit
* (IBP), held at VSS while REG_EN is low.
*
* Loop: the 5T OTA compares the string tap with VREF (0.25 V) and drives the gate G of a
* PMOS pass from VDD to VRAIL, so VRAIL = 0.25 V + 30 mV x CODE. The pass has three parts:
*   main0      always on;
*   main1      on for codes 8-15 (CODE3 high): the string draws V(c)/R, so the light load
*              at code 15 is 1.6 times that at code 7, and one fixed device cannot both
*              release the rail at code 0 and carry code 15 at ff_hot (see the note
*              docs/notes/reg-pass-window.md);
*   big        switched in with BLEED_EN by its gate (transmission gate to G, pull-up to
*              VDD when off), so that its gate capacitance joins G only while it conducts:
*              the OTA's unity-gain frequency falls as the pass gm rises.
* Compensation: the rail cap (4 x 57 um square cap_cmim, 19.5 pF) in series with R_z (rppd,
* 46 kohm, plus the CAP_EN switch) behind the CAP_EN transmission gate: the zero
* (about 0.18 MHz) sits below the 0.17-0.7 MHz crossover, the R_z-array pole (about
* 2 MHz) above it; phase margin 48.9-74 deg estimated at codes 0 and 15, bleed on and
* off, five corners, with an estimated array load (docs/notes/reg-loop.md).
* rppd, not rhigh, for R_z: rhigh's -2300 ppm/K and its corner spread move R_z by 2.1x from
* ss_cold to ff_hot, and the zero and the crossover with it (both scale with R_z); rppd
* moves by 1.2x. A 74 fF feed-forward cap from VRAIL to TAP makes
* the tap follow the rail above the string's own RC (about 1.2 MHz at code 15).
* The switched MOS cap MCX adds gate capacitance at codes 0-7, where the feedback factor is
* 0.54-1 against 0.36-0.51 at codes 8-15, to keep the crossover about the same.
* A floor load (3 bias units, 120 nA) keeps the lightest load (code 0: the string
* draws only 62 nA) within what main0 can still release at the OTA ceiling at ff_hot.
* REG_EN low: the bias stops (IBP high, IBN low), so the OTA, the bleed and the floor load
* are off, and MPGU pulls G to VDD: the pass is fully off.
* The string stays on the rail whatever REG_EN is (4.1 Mohm: 0.3 uA with the header on).

.subckt sk_regulator VREF CODE3 CODE2 CODE1 CODE0 REG_EN BLEED_EN CAP_EN VRAIL LKB VDD VSS
XBIAS REG_EN IBP IBN VDD VSS sk_bias
XLKB REG_EN IBP LKB VDD VSS sk_lkbias
XOTA TAP VREF G IBP VDD VSS sk_ota5t
XSTR VRAIL CODE3 CODE2 CODE1 CODE0 TAP VDD VSS sk_rstring
XBLD VRAIL BLEED_EN IBN VSS sk_bleed
XPASS VRAIL G GB C3B VDD sk_regpass
XFLR VRAIL IBN VSS sk_regfloor
* local inverters (minimum size): C3B = not CODE3, BLB = not BLEED_EN, CPB = not CAP_EN
XMC3P C3B CODE3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; inverter, minimum size
XMC3N C3B CODE3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; inverter, minimum size
XMBLP BLB BLEED_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; inverter, minimum size
XMBLN BLB BLEED_EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; inverter, minimum size
XMCPP CPB CAP_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; inverter, minimum size
XMCPN CPB CAP_EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; inverter, minimum size
* REG_EN low: G to VDD, the pass fully off
XMPGU G REG_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; pull-up, a few fF on G; off (V_SG=0) when enabled
* big segment gate: G through a transmission gate while BLEED_EN, else VDD
XMTGN GB BLEED_EN G VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; passes G below 0.5 V (ss floor)
XMTGP GB BLB G VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; passes G near the ceiling (0.55-0.8 V)
XMGBU GB BLEED_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; holds the big segment off in retention
* codes 0-7: gate cap on G (PMOS, channel inverted when C3B = VDD, depleted when C3B = 0)
XMCX C3B G C3B VDD sg13_lv_pmos w=1.6u l=1.6u ng=1 m=1 ; 2.6 um2, about 20 fF at codes 0-7: crossover at code 0 near that of code 15
* rail cap, R_z and the CAP_EN switch
XMCN CZ CAP_EN VRAIL VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; TG, NMOS passes 0.25-0.5 V; on-R a few kohm, part of R_z
XMCP CZ CPB VRAIL VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; TG, PMOS passes 0.5-0.7 V (NMOS fails there at ss_cold)
XRZ CZ CT VSS rppd w=0.5e-6 l=90e-6 m=1 b=0 ; R_z 46 kohm (rppd 260 ohm/sq, +170 ppm/K): zero 0.18 MHz; R_z x I_bleed = 33 mV, below the 45-75 mV charge-share lift
XC CT VSS cap_cmim w=57e-6 l=57e-6 m=4 ; 4 x 4.9 pF = 19.5 pF: zero below crossover, and 13x the 1.5 pF array for the pole above it
XCFF VRAIL TAP cap_cmim w=7e-6 l=7e-6 m=1 ; 74 fF feed-forward, about 0.55 x the tap's own capacitance (beta at code 15)
.ends

* The pass devices, a block of their own so that the reg bench can take the pass window from
* a copy at the same corner.
.subckt sk_regpass VRAIL G GB C3B VDD
XMP0 VRAIL G VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1 ; main0, W/L 0.015: 0.47 uA at ss_cold with G at 0.1 V, 0.2 uA at ff_hot with G at the ceiling and a 0.25 V rail
XMS1 S1 C3B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; source switch of main1, on for codes 8-15, 1 kohm
XMP1 VRAIL G S1 VDD sg13_lv_pmos w=0.15u l=15u ng=1 m=1 ; main1, W/L 0.01: with main0, 0.33 uA at the ff_hot ceiling, under string + floor + leakage
XMPB VRAIL GB VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1 m=1 ; big, W/L 0.03: with the mains about 1 uA at ss_cold (G 0.1 V) and 0.7 uA at the ff_hot ceiling, against string + floor + bleed 0.87 / 1.1 uA; 3 um2 of gate keeps the bleed-on crossover near the bleed-off one
.ends

* The floor load: three NMOS units of the bias (40 nA each) from the rail, always on with REG_EN.
.subckt sk_regfloor VRAIL IBN VSS
XMF VRAIL IBN VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1 m=3 ; 3 x 40 nA: the code-0 load rises from 62 nA to 180 nA, so main0 can both hold code 7 and release code 0
.ends
