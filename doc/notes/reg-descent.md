# sk_regulator: precharge and descent against the control timing (open)

Private transients with the header leaf (sk_header) and an estimated array load (1.5 pF;
leakage 10 nA tt, 3 nA ss_cold, 100 nA ff_hot), method=gear: enable at 1 us at code 15 with
BLEED_EN and CAP_EN on (precharge), header on 0.3 us (CAP_EN off, BLEED_EN off), then step
15 -> 14: header off, CAP_EN on, bleed on for 2 us, bleed off, then 7 us of hold.

| duty | tt | ss_cold | ff_hot | needed |
|---|---|---|---|---|
| (a) precharge 0 -> 0.695 V | 15.0 us | > 40 us (0.692 V at 40 us) | 9.7 us | 3 us |
| (b) descent 15 -> 14: rail at 0.675 V (last crossing) after header off | 0.35 us | 0.27 us | 1.44 us | 2 us |
| (b) lowest rail during the descent | 655.6 mV (14.4 below V(14)) | 646.4 mV (20.6 below) | 664.6 mV | no dip |
| (c) bleed off -> within 5 mV of final | 0.68 us | 0.74 us | 0.91 us | 1 us |
| (d) hold, 7 us after settle: spread | 0.5 mV | 0.5 mV | 1.2 mV | 15 mV |
| step 1 -> 0: rail at 0.255 V after header off | - | 1.28 us | not reached in 2 us (284.5 mV) | 2 us |
| step 1 -> 0: settle after bleed off | - | 1.18 us | 13 mV high 7 us later | 1 us |

**Precharge (a): not met, by design of the window.** With BLEED_EN on, the pass (both
segments, gate at its floor) gives 1.0 uA at ss_cold, the bleed and floor load take
0.75 uA of it, and 0.25-0.4 uA charges 21 pF by 0.7 V. The pass cannot be bigger: R10 needs
both segments at the ff_hot ceiling under string + bleed, and one device passes only 1.5x
more at ss_cold with its gate at 0.1 V than at the ff_hot ceiling. A 3 us precharge needs
about 5 uA at ss_cold. Options for sk_ctrl: precharge by charge sharing (header on with
CAP_EN off, then header off with CAP_EN on, about 12 times: the rail's 1.5 pF at VDD moves
the cap 7 % of the way to VDD each time, to 0.62-0.76 V over corners, then one descent),
or a precharge count of 2,500 cycles (50 us) sized at ss_cold.

**Descent dip (b).** When the bleed switches on the rail falls R_z x I_bleed (33 mV) below
the cap at once, and the OTA, sitting at its ceiling from the header phase (0.78-0.81 V),
takes about 1 us to bring the pass in. At tt and ss_cold the rail dips 14-21 mV below
V(14) for about 1 us before it settles; a canary near its trip is then judged about half a
code low (the trip reads high: safe, but it spends part of a guard code).

**ff_hot, low codes (b, c).** At the ff_hot ceiling both segments still pass 576 nA into a
0.25 V rail, against bleed + string + floor of 880 nA, and the step from code 1 also has to
remove the array's charge from full supply (1.5 pF x 1.04 V): about 7 us. The count at low
codes must be sized at ff_hot, or the bleed made larger at the cost of a larger big segment
(the ss_cold side of the window scales with it).
