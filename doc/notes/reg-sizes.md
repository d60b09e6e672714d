# sk_regulator: loop, pass and leaf sizes

## The loop
The 5T OTA (sk_ota5t) compares the string tap with VREF (0.25 V) and drives the gate G of
a PMOS pass from VDD to VRAIL. The string (sk_rstring) divides the rail so that the loop
holds VRAIL at V(c) = 0.25 V + 30 mV x c. The bias (sk_bias) feeds the OTA tail through
IBP, and the bleed and the floor load through IBN. sk_lkbias makes LKB, the gate bias of
the canaries' sinks, from IBP.

When REG_EN is low the bias stops, with IBP high and IBN low. The OTA, the bleed and the
floor load are then off, LKB is held at VSS, and MPGU pulls G to VDD, so the pass is fully
off. The string stays on the rail whatever REG_EN is. It is 4.1 Mohm, so it draws 0.3 uA
while the header is on.

## Pass segments
The pass has three segments. main0 is always on. main1 is on for codes 8-15 (CODE3 high)
through its source switch, because the string draws V(c)/R and its load at code 15 is 1.6
times that at code 7. One fixed device cannot both release the rail at code 0 and carry
code 15 at ff_hot, as the note "sk_regulator: one main pass segment could not serve code 0
and code 15 at ff_hot" explains. The big segment is switched in with BLEED_EN by its gate.
A transmission gate joins its gate GB to G while BLEED_EN is high, and a pull-up holds GB at
VDD otherwise. Its gate capacitance thus loads G only while it conducts, which matters
because the OTA's unity-gain frequency falls as the pass gm rises.

The segments are sized against the loads at the two ends of the OTA's range. At ss_cold
G can fall to about 0.1 V, and at ff_hot it rises no higher than the OTA ceiling.

| segment | W/L (um) | W/L | sized for |
|---|---|---|---|
| main0 | 0.15/10 | 0.015 | 0.47 uA at ss_cold with G at 0.1 V, 0.2 uA at the ff_hot ceiling into a 0.25 V rail |
| main1 | 0.15/15 | 0.01 | with main0, 0.33 uA at the ff_hot ceiling, under the string, floor and leakage |
| main1 source switch | 1/0.13 | | about 1 kohm, on for codes 8-15 |
| big | 0.48/10 | 0.048 | with the mains, 1.35 uA at ss_cold (G at 0.1 V), over the 1.13 uA of string, floor, bleed and 16 canary sinks; 0.93 uA at the ff_hot ceiling, under the 1.11 uA of string, floor and bleed |

The transmission gate to GB is a pair of 0.3/0.13 devices. The NMOS passes G below 0.5 V,
which is where G sits at ss_cold, and the PMOS passes G near the ceiling (0.55-0.8 V).

The floor load is three NMOS units of the bias (0.3/10, 40 nA each) from the rail, always
on with REG_EN. At code 0 the string draws only 62 nA, and the floor lifts that load to
180 nA. main0 can then both hold code 7 and still release code 0 at the OTA ceiling at
ff_hot.

## Compensation
The rail cap sits behind a CAP_EN transmission gate, in series with R_z.

| part | size | value and reason |
|---|---|---|
| rail cap | 4 x cap_cmim 57 x 57 um | 4 x 4.9 pF = 19.5 pF. With R_z it sets the zero, and at 13 times the 1.5 pF array estimate it puts the R_z-array pole (about 2 MHz) above the crossover |
| R_z | rppd 0.5 x 90 um | 46 kohm (260 ohm/sq, +170 ppm/K) plus a few kohm of the CAP_EN switch. The zero is at about 0.18 MHz, near the bottom of the 0.17-0.7 MHz crossover range |
| CAP_EN switch | NMOS and PMOS 2/0.13 | The NMOS passes 0.25-0.5 V and the PMOS 0.5-0.7 V, where the NMOS fails at ss_cold |
| feed-forward cap | cap_cmim 7 x 7 um | 74 fF from VRAIL to TAP, about 0.55 times the tap's own capacitance (the code-15 divider ratio). The tap then follows the rail above the string's own RC pole (about 1.2 MHz at code 15) |
| MCX | PMOS 1.6/1.6 | about 20 fF (2.6 um2) of gate on G at codes 0-7 |

R_z is rppd rather than rhigh because rhigh's -2300 ppm/K and its corner spread move R_z by
2.1 times from ss_cold to ff_hot, and the zero and the crossover move with it. rppd moves
by 1.2 times. R_z x I_bleed is 33 mV, below the 45-75 mV lift of the rail when the cap
shares its charge at each descent.

MCX is a PMOS whose channel is inverted while C3B is at VDD (codes 0-7) and depleted while
C3B is at 0. The feedback factor is 0.54-1 at codes 0-7 against 0.36-0.51 at codes 8-15,
and the extra gate capacitance keeps the crossover at code 0 near that of code 15.

The phase margin estimated from these sizes is 48.9-74 deg at codes 0 and 15, bleed on
and off, at the five corners, with an estimated array load. The note "sk_regulator: loop
compensation, four failures on the way" gives the runs and the margins by corner.

## Local logic
Three minimum inverters (0.3/0.13 and 0.15/0.13) make C3B, BLB and CPB, the complements of
CODE3, BLEED_EN and CAP_EN. MPGU (0.3/0.13) adds only a few fF to G and is off (V_SG = 0)
while the regulator is enabled. MGBU (0.3/0.13) holds the big segment off in retention.

## sk_bias
sk_bias is a threshold-referenced current source. M1 (0.3/10, moderate inversion) sets a
reference voltage V_GS(M1) of 0.18-0.33 V over the corners, and the follower M2 (1/1)
drives R_B to it, so I = V_GS(M1)/R_B, about 40 nA a branch. V_GS tracks the rhigh spread,
so the branch current stays at 36-43 nA over the corners. IBP is the gate of the PMOS
units (VDD-referenced, for the OTA tail). IBN is the gate of the NMOS unit diode in its own
branch MP3-MN3 (VSS-referenced, for the bleed and the floor load).

| device | size | reason |
|---|---|---|
| MP1-MP3 | 1/4 | the PMOS unit, 40 nA at V_SG 0.36-0.43 V, the same as the OTA tail unit. MP1's diode sets IBP |
| R_B | rhigh 0.5 x 2100 um | 6.2 Mohm at tt, 0.26 V / 6.2 Mohm = 42 nA. Its -2300 ppm/K offsets the tempco of V_GS(M1) |
| CC | 0.6 pF | makes NB the dominant pole of the M1-M2 loop, which relaxation-oscillates without it |
| MN3 | 0.3/10 | the NMOS unit diode (40 nA) that the bleed and the floor load mirror |
| MS2 | 0.15/70 | weak start-up pull-up |

At start-up no current flows and RT is at VSS, so MS3 is off. The weak MS2, with its gate
on NB at VSS, lifts SU, and the follower MS1 pulls NB up, so M2 and MP1 conduct. Once the
reference runs, RT (0.18-0.33 V) makes MS3 sink far more than MS2 gives. SU then sits near
VSS and MS1 is off. MS2 draws about 5 nA at tt and up to 50 nA at ff_hot, where its V_SG
(VDD - NB) is largest. A longer MS2 starts the reference 4 us late at ff_hot. While REG_EN
is low, MSE opens the start-up branch and MSD holds SU low.

## sk_ota5t
| device | size | reason |
|---|---|---|
| MT | 6 x 1/4 | six copies of the bias unit, a 240 nA tail at tt. The long L keeps the tail stiff at 0.2 V of headroom (ss_cold) |
| M1, M2 | 4/4 | weak inversion at 120 nA, gm/Id near 25. The body at VDD raises abs(Vth) and so the output ceiling. 16 um2 keeps the tap pole above 1 MHz with the feed-forward cap |
| M3, M4 | 0.5/20 | the NMOS with the highest Early voltage (6-10 V) down to 0.3 V of drain, so the gain holds over the pass gate's 0.2-0.5 V range. The balanced output is 0.30-0.40 V |

INP, the tap, is the non-inverting input. A rising tap lifts OUT and closes the pass PMOS.

## sk_rstring
The string runs VRAIL, T1, ..., T15, VSS in rhigh, all 0.5 um wide. The resistance below
tap c is R_total x 0.25/(0.25 + 0.03 c), so TAP = VREF sets VRAIL = V(c). Tap 0 is VRAIL
itself. R_total is 4.1 Mohm at tt, which gives 172 nA at code 15 (229 nA at bcs, 27 C).
The segment lengths follow from R_seg = R_total x 0.25 x (1/V(c) - 1/V(c+1)). R0, from
tap 0 to tap 1, is 0.107 R_total, and RB below tap 15 is 0.357 R_total (0.25/0.70).

The tap is picked by a binary tree of NMOS switches (0.3/0.5), CODE0 within tap pairs and
CODE3 last. The taps sit at 0.25 V, so NMOS pass them at any corner, and the tree carries
no DC current, so its on-resistance costs nothing. L = 0.5 um keeps the leakage of the off
switches into the taps to a fraction of a mV at ff_hot.

## sk_bleed
The sink is 17 copies of the bias diode unit (0.3/10, 40 nA), 0.67-0.78 uA over the
corners at a 0.7 V rail. It uses the same unit as the reference, so the ratio holds. The
switch (1/0.5) is under 10 kohm with 1.08 V on its gate, so the sink keeps its current
down to a 0.25 V rail, and its L of 0.5 um keeps its off leakage to pA at ff_hot.
