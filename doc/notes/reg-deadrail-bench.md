# Deadrail bench: the regulator's start-up from a dead rail

Bench: tb/deadrail.sp, figure deadrail.error_mv, which the row dead_rail_startup holds to
at most 15 mV at codes 0 and 15 at every corner.

## The bench
We start sk_regulator from a dead rail into the load that it regulates in retention. The
regulator is the real one (spice/sk_regulator.spice with the leaf netlists of
build/netlist), and the load is sk_array with its canary row, extracted from its layout as
the models configuration now simulates it, and the header leaf.

- VDD is up from the start. VREF is 0.25 V through 10 kohm, and every control comes through
  1 kohm.
- The macro is in retention. The word lines and bitlines of sk_array sit at 0 V through
  100 ohm, as sk_rowdec, sk_wdrv and sk_colrd hold them under RET. The header is off
  (HDR_EN low), CAP_EN is high, BLEED_EN is low and CODE is the row's code.
- The canaries' sinks are biased by the regulator's own LKB, as in sk_macro.
- REG_EN rises at 2 us with a 150 ps edge through 1 kohm. The run lasts 150 us.

## The dead start
The operating point of the transient is taken with REG_EN low and with the rail, the rail
cap (both ends of R_z and the inner node of the cap_cmim) and the bias core held by .ic.
NB, RT, IBN and LKB are held at 0 V. IBP is held at VDD, because it is the gate of the
PMOS mirrors and carries no current there. All of them are released at 0 s. Nothing else is
set, so the cells start at 0 V with the rail and come up in whatever state the rising
rail gives them.

We do not use uic. With uic every node without an .ic would also start at 0 V, VDD's
loads included, which is a supply ramp and not the case of the row. With REG_EN low the
operating point is already the off state (bias stopped, pass gate at VDD, string
discharging the rail), so the hold only makes the zero charge explicit.

## Figures
| figure | what |
|---|---|
| error_mv | abs(V(VRAIL) - V(c)) averaged over 148-150 us, with V(c) = 0.25 V + 30 mV x c |
| bias_start_us | from the REG_EN edge (0.5 V crossing) to the last time that V(RT) is more than 10 % from its value at 148-150 us. V(RT) over R_B is the bias branch current |
| rail_start_us | from the REG_EN edge to the last time that the rail is more than 5 mV from its end value |
| drift_mv | the rail at 148-150 us against 138-140 us |
| tap_err_mv | TAP - VREF at the end, the loop's own error without the string's |
| iarray_na | current into sk_array at the end |
| canaries_at1 | canaries holding 1 at the end |

V(c) is the string's design target. Its resistor lengths put code 15 at 0.6992 V, so the
string alone accounts for up to 0.8 mV of error_mv at code 15. No error_mv is printed
where the transient ends before 149.9 us, and signoff voids a run whose measure fails.

The canaries are counted from their Q and QB named literally, once each, in one `compose`
line each. signoff maps such names onto the flat extracted netlist of sk_array, but not
names that a control loop builds from variables.

## Results
Design runs on the extracted core (sk_array from build/layout/sk_array.gds, extracted by
signoff; the regulator's leaves from their schematics), no mismatch,
`signoff sim signoff/sweepkeep.toml deadrail --corner C -j 2 --out build/signoff/h3_deadrail_C`.
Each run simulates codes 0 and 15 side by side on two cores of a machine shared with other
simulations. Its wall time covers both.

| corner | error_mv, code 0 | error_mv, code 15 | bias_start_us | rail_start_us, code 0 / 15 | canaries at 1 | run | wall time |
|---|---|---|---|---|---|---|---|
| tt | 0.40 | 0.36 | 1.68 / 1.61 | 11.7 / 20.9 | 0 | h3_deadrail_tt | 67 s |
| ss_cold | 1.13 | no figure (stop at 24.7 us) | 0.88 / - | 18.4 / - | 0 | h3_deadrail_ss_cold | 55 s |
| ff_hot | 0.01 | 3.74 | 2.95 / 2.81 | 10.3 / 18.4 | 0 | h3_deadrail_ff_hot | 56 s |
| sf_cold | 0.44 | no figure (stop at 12.6 us) | 0.90 / - | 11.9 / - | 0 | h3_deadrail_sf_cold | 56 s |
| fs_hot | 1.20 | 0.23 | 3.35 / 3.33 | 12.8 / 22.1 | 0 | h3_deadrail_fs_hot | 54 s |

The row is met in the eight runs that give a figure, with 3.74 mV at ff_hot, code 15 as
the worst case. It is not measured at ss_cold and sf_cold, code 15, where the transient
stops (below). bias_start_us is given for code 0 and code 15. The rail was static over the
last 12 us of every run that reached its end (drift_mv = 0). Where both cores give a figure, the
extracted one lies within 0.01 mV of the schematic one of the earlier runs (h1_deadrail_C):
tt 0.40 / 0.36, ss_cold 1.13 / 3.33, ff_hot 0.01 / 3.74, sf_cold 0.44 / 1.37, fs_hot
1.20 / 0.23 mV at codes 0 / 15. The canary row came up holding 0 in every run that reached
its end, and the end errors agree within 0.01 mV with the retention errors of the loop
bench's operating points.

## The stops at ss_cold and sf_cold, code 15
On the extracted core the transient stops on 'Timestep too small' at ss_cold, code 15
(24.7 us) and at sf_cold, code 15 (12.6 us), so the row is not measured there. In both the
rail is rising through 0.57 V (ss_cold) and 0.43 V (sf_cold) with the pass gate at the
OTA's floor. The data cells, which come up from 0 V with the rail, still sit between their
states (Q 0.36 V and QB 0.25 V at ss_cold, 0.31 and 0.21 V at sf_cold) and start to resolve
together: the array current rises from 29 to 52 nA (ss_cold) and from 39 to 69 nA
(sf_cold) in the last microsecond. The solution then holds NaN, and every shorter step
starts from it again. ngspice reports the trouble at VREF, a gate node far from the
event, which `set ngdebug` shows as NaN. It looks like the mechanism of the note "Chip
bench: the NaN stops": cells that regenerate make a step's matrix nearly singular, the
compiled PSP and r3_cmc models have no voltage limiting, and one huge Newton iterate turns
into NaN.

The stop does not move with the step history. Each of these, tried on one or both
stopped runs, stopped within 0.5 us of the same point: a step limit of 100 ns, trap in
place of gear, reltol 1e-5, itl4 = 100, rshunt = 1e12, cshunt of 1e-18 and of 1e-16 F,
VREF straight from its source, and the Sparse solver in place of KLU. A 10 mV start
imbalance on every data cell (Q above QB, held for the operating point) let sf_cold run to
its end (1.37 mV) but not ss_cold, and was not kept. With a step limit of 1 us, tt,
code 15 stopped at 8.6 us as well, so the step limit of 200 ns stays. signoff voids a run
whose log holds 'Timestep too small', so a retry inside the deck could not give the row a
figure either. On the schematic core both cases ran to their end. Shorter step limits,
tried over the first 20 us (sf_cold) and 30 us (ss_cold) only, let sf_cold run past its
stop with 50 ns and with 20 ns, but ss_cold stopped at 25.3 us even with 20 ns. A limit
that short over the whole ramp would double to triple the bench's cost and leave ss_cold
open, so it was not kept.

## Fix: every data cell starts off its metastable point
The deck now holds Q of every data cell at 0.2 V for the operating point, with the rail
at 0 V, and releases it at 0 s. The cells then start on one side and do not resolve
together as the rail comes up. A 50 mV start still stopped at ss_cold, code 15 (23.1 us).
With 0.2 V every case ran to its end (extracted core, `signoff sim
signoff/sweepkeep.toml deadrail --corner C -j 2`):

| corner | error_mv, code 0 | error_mv, code 15 |
|---|---|---|
| tt | 0.40 | 0.36 |
| ss_cold | 1.13 | 3.33 |
| ff_hot | 0.01 | 3.74 |
| sf_cold | 0.44 | 1.37 |
| fs_hot | 1.20 | 0.23 |

The cells' power-up state is not what the bench measures: the array is only the
regulator's load here.

## Cost
A code takes 51-67 s of wall time on the extracted core, two codes side by side, with about
855 points, of which the 200 ns step limit alone sets 750. A longer step limit would cut
most of them, but on this core it stopped the tt run (above), so the cost stays as it was
on the schematic core (50-60 s a corner).

## Not covered
- Codes 1 to 14, mismatch, and a start with BLEED_EN high.
- A VDD ramp with the rail at 0 V. The row's case has VDD already up.
