# sk_array: cells, canary bias and wire loads

## The array
sk_array is the drawn core of sweep-keep. It has 16 rows of sk_cell8t (rows 15..0) and the
canary row (row 16) of sk_canary8t on shared columns. Every cell is its own instance, so
each draws its own mismatch. LKB, the gate bias of the canaries' sinks from sk_lkbias,
reaches the canary row only.

In a write Q takes WBL's value (WWL high). The read stack (MR1 with gate QB, then MR2 with
gate RWL) pulls RBL low when Q = 0. In retention the word lines are low and WBL, WBLB and
RBL are parked at 0 V.

## Wire loads
Before the core was drawn, each row pitch (sk_rowwire) carried estimated wire loads for an
assumed cell of 3.6 um along the word lines and 2.4 um along the bitlines. They are gone:
the benches now simulate the extracted core, whose word lines carry about 30 fF (note
"Extracted core in the macro benches"). The gates and
junctions of the cells' own devices are in their models and are not counted here.

| net | load | estimate |
|---|---|---|
| WWL, RWL | 11.5 fF each | Metal2, 16 cells x 3.6 um = 57.6 um at 0.2 fF/um |
| WBL, WBLB, RBL | 0.48 fF a row, 8.2 fF over 17 rows | Metal3, 2.4 um a row at 0.2 fF/um |
| VRAIL | 30 fF a row, 0.5 pF over 17 rows | a Metal1 line of 57.6 um at 0.2 fF/um (11.5 fF), and the row's n-well to substrate, about 57.6 um x 1.2 um at 0.1 fF/um2 and 115 um of edge at 0.1 fF/um (18 fF) |
| LKB | 11.5 fF | Metal2 along the canary row, 57.6 um at 0.2 fF/um |

## sk_cell8t
The cell and its stacked NMOS are described in the note "Bit cell: stacked gates against a
true 8T". In retention its rail current is the off PMOS on the 0 node, the off pull-down
stack and the off access stack on the 1 node. The read stack sees 0 V on both ends.

| device | size | reason |
|---|---|---|
| MP1, MP2 | 0.15/1 | weak pull-ups, so a stacked access overpowers them at sf_cold. The long L gives the least PMOS leakage |
| MN1A/B, MN2A/B | 2 x 0.15/0.13 in series | pull-downs. L = 0.13 um leaks least on this kit (with halo implants a longer L leaks more), and the stack halves the off current of a single device at ff_hot |
| MA1A/B, MA2A/B | 2 x 0.15/0.13 in series | access devices. In retention the one facing a 0 V WBL leaks from the 1 node, and the stack halves it. It is still about 10 times MP1 at sf_cold, 1.08 V, so writes win |
| MR1 | 0.3/0.13 | read driver, gate QB. With MR2 it sinks about 40 uA at ss_cold, 1.08 V, and moves 22 fF by 0.3 V in about 0.2 ns |
| MR2 | 0.3/0.13 | read select, gate RWL. The minimum L is for speed, and since RBL is parked at 0 V in retention the read stack draws no rail current |

## sk_canary8t
The canary is the cell of sk_cell8t skewed to lose a 1 inside the code range. A biased
NMOS current sink MLK (gate LKB) pulls Q, written to 1, toward VSS against the weak pull-up
MP1 alone. The trip is the rail at which MP1's current at V_SG = VRAIL falls below the
sink's. MP1's current is exponential in the rail there, so the flip is decisive. Holding 1
the canary draws the sink current, which happens in the calibration only. Holding 0, as it
is written before every sleep, MLK has no drain-source voltage and the canary leaks as an
array cell. The note "Canary: a biased current sink in place of the off leaker" gives the
design and the failures on the way.

| device | size | reason |
|---|---|---|
| MP1 | 0.15/1.5 | the pull-up that holds the 1 against MLK. sk_lkbias's replica is this device, so the trip follows its process and temperature. L = 1.5 um rather than the array's 1 um cuts the sink current at a given trip (16 canaries at ff_hot) by 1.3 times and still flips within a third of the dwell one code below the trip at ss_cold. L = 2 um took 435 ns there |
| MP2 | 0.3/0.5 | 4 times the W/L of the array's pull-up, so that QB rises as soon as Q falls and the regeneration ends the flip. Its gate loads Q. 0.6/0.5 flipped 1.4 times slower at ss_cold and 0.15/0.5 1.1 times slower. It pulls up the 0 node only while the canary holds 1 |
| MN1A/B | 2 x 0.15/0.13 in series | as in the array cell |
| MN2A | 0.15/0.13, single | pull-down of QB, where the array cell stacks two. A falling Q on the rail's descent injects MN2's channel charge into QB, and one device injects half what a stack does. Its leakage counts only while the canary holds 1 |
| MA1A/B, MA2A/B, MR1, MR2 | | as in the array cell |
| MLK | 0.3/2 | the sink, an NMOS mirror of sk_lkbias's diode (the same 0.3/2 unit). Each canary sinks the replica current of MP1 at the V_SG of the bias PMOS unit (16-57 nA by corner with Q at 0.6 V when the mirror was two to one; half of that now). The long L gives small DIBL, so the sink hardly changes between the dwell rail and VDD, and 0.6 um2 of gate helps matching |
| MCQB | 1.5/1.5 | gate cap of about 6 fF on QB at 0 V, which holds QB at VSS on the descent. It is a MOS gate and not a MIM cap, whose series branch stopped the solver at the flip |

## sk_lkbias
sk_lkbias makes LKB. A replica of the canary pull-up MP1 (0.15/1.5) at the V_SG of the bias
PMOS unit (IBP, 0.27-0.43 V by corner) feeds an NMOS diode of the sink's unit (0.3/2), and
each canary's MLK mirrors it. The canary thus trips where MP1 at V_SG = VRAIL carries the
replica's current, a little above V_SG(IBP): one code lower than with the earlier two
replicas, whose trip lay at 0.32-0.46 V over the five corners. The trip stays inside the
code range and clear of the array's retention voltage. One replica halves the sinks' load
on the rail in the calibration (note "Calibration: the canary load carried through the
whole step"). While REG_EN is
low IBP is at VDD, so the replicas are off, and MNOFF holds LKB at VSS with the sinks off.

| device | size | reason |
|---|---|---|
| MRP | 0.15/1.5 | one replica of MP1 (same W, L and orientation) at the bias unit's V_SG; one against one diode sets each sink at the replica's current. It draws about 7-23 nA by corner, half of what the earlier pair drew (13-45 nA) |
| MND | 0.3/2 | the diode, the same unit as every canary's MLK, so the mirror ratio is 1 at equal drain voltage. The long L keeps DIBL small between the diode (V_DS 0.1-0.3 V) and a sink at 0.3-1.3 V |
| MNOFF | 0.15/0.13 | holds LKB at VSS while REG_EN is low. Minimum size, and L = 0.13 um gives the least off current beside the diode when enabled |
| MPI, MNI | minimum | inverter, ENB = !REG_EN |
