# Bit cell: stacked gates against a true 8T

## The cell
The bit cell sk_cell8t keeps the 8T topology. A 6T core sits on VRAIL and a decoupled
two-transistor read port drives RBL. Each of the four NMOS of the core (the pull-downs
MN1 and MN2 and the write access devices MA1 and MA2) is drawn as two 0.15/0.13 gates in
series. The pull-ups (PMOS 0.15/1) and the read port (NMOS 0.3/0.13) are single devices,
so the cell has 12 transistors.

## Why the gates are stacked
In retention the word lines are low and WBL, WBLB and RBL are parked at 0 V. The rail
current of a cell is then the off pull-down under the 1 node, the off access device
between the 1 node and its bitline, and the off pull-up over the 0 node. The read port has
0 V on both ends and draws nothing from the rail. With single 0.15/0.13 NMOS the 272
cells draw 170-193 nA at ff_hot, which is over the 150 nA limit.

In a stacked pair the middle node rises a few tens of mV (28 mV at a 0.30 V rail). The
upper gate then sees a negative V_GS and a source above its body, and the lower device
sees only the middle node's voltage as V_DS. The pair passes about half the current of one
device, and the array comes to 84-88 nA.

A longer channel is not the way out on this kit. The sg13_lv NMOS leaks more as L grows,
because its threshold falls with length. A single 0.15 um NMOS off at 0.40 V passes
0.31 nA at L 0.13 um, 0.77 nA at 0.18 um and 1.76 nA at 0.25 um, and a true 8T with
0.25 um NMOS draws about 1 uA for the array.

## Results
Run: `make leak` (the cell_leak testbench), schematic, ff_hot (ff MOS, 1.32 V, 85 C, res
and cap bcs), nominal devices without mismatch. Each cell sits alone on its own rail
source with its word lines and bitlines at 0 V. One copy holds 1 and one holds 0, both set
by .ic and released into a 2 us transient. The currents are read at its end. They moved
by less than 1e-7 of their value from 1 us to 2 us, and the 1 and 0 currents agree within
0.04 %. The table gives their mean times 272. In the true 8T rows each series pair is one
device of the same width and the length given, and the pull-ups and read port are those
of sk_cell8t.

Array retention current in nA (272 cells):

| cell | 0.30 V | 0.36 V | 0.40 V | 0.45 V |
|---|---|---|---|---|
| sk_cell8t, stacked 0.15/0.13 pairs | 83.8 | 85.7 | 86.9 | 88.3 |
| true 8T, NMOS 0.15/0.13 | 170.3 | 179.5 | 185.6 | 193.1 |
| true 8T, NMOS 0.15/0.18 | 399.9 | 419.5 | 432.3 | 447.8 |
| true 8T, NMOS 0.15/0.25 | 909.4 | 948.1 | 972.9 | 1003.0 |

Off current of a single 0.15 um NMOS in nA (gate and source at 0 V, drain on the rail):

| L | 0.30 V | 0.36 V | 0.40 V | 0.45 V |
|---|---|---|---|---|
| 0.13 um | 0.286 | 0.303 | 0.314 | 0.327 |
| 0.18 um | 0.708 | 0.744 | 0.767 | 0.796 |
| 0.25 um | 1.646 | 1.716 | 1.762 | 1.816 |

Every cell held its state at every rail. The 1 node stayed within 0.3 mV of the rail in
sk_cell8t and within 3.4 mV in the true 8T with 0.25 um NMOS, and the 0 node stayed below
25 uV. The testbench fails the run where a state is lost, a transient stops early or a
current has not settled.

These figures are for one cell at one corner. The array's own figures at the other
corners and with mismatch come from the drv and chip testbenches and were not rerun here.

## The 80 nA stretch
The stacked cell meets the 150 nA limit with about 60 nA to spare. It misses the 80 nA
stretch by 6-8 nA from 0.36 V to 0.45 V, and by 4 nA even at 0.30 V. The current is
nearly flat in the rail. It rises by 5 % from 0.30 V to 0.45 V and by 3 % from 0.36 V to
0.45 V, because with V_DS at many thermal voltages the off current depends on the rail
only through drain-induced barrier lowering. A lower calibrated rail therefore buys
almost nothing, and the stretch needs a cell that leaks less. No such cell has been
simulated.
