# sk_regulator with the real array: the canary row draws microamps (open)

**Seen.** The reg bench (real sk_array from build/netlist, data cells holding 0, canary row
holding 1 by .ic, word lines and bitlines at 0 V) at tt: the rail settles at 0.412 V, not
0.70 V (rail_err_mv = -288), with 708 nA flowing into the array. A private run of the array
alone on a 0.70 V source, 2 us transient: 13.2 uA at tt, 9.2 uA at ss_cold, 18.6 uA at
ff_hot with the canaries holding 1 (canary Q at 0.50, 0.54, 0.45 V); with the canaries
holding 0 the array takes 6.5 nA (tt), 5.8 nA (ss_cold), 92 nA (ff_hot).

**Cause.** The canary's leaker (XMLK, PMOS 0.6/0.5 um from Q to VSS, gate at VSS) is on with
V_SG = V(Q) and fights the cell's pull-up: about 0.8 uA per canary at 0.70 V. That is far
outside the regulator's window (its main segments pass 0.47-0.9 uA at most) and outside
the array's own retention budget (150 nA at ff_hot, canaries included).

**Status.** The regulator is sized for an array taking at most about 150 nA at 0.70 V
(ff_hot); every regulator figure in the notes uses that estimate. The reg bench runs with
the real array as required and will show the real rail error once the canary draws nA.
