# Chip bench: damped trapezoidal integration

## What failed
With gear integration the ss_cold chip run stopped with "Timestep too small; ... cause
unrecorded" at 41 ns, in the VDD ramp, before the logic left reset (note "Chip bench: the
ss_cold run stops in the power-up ramp"). The other four corners ran to their end.

## What was tried
Private copies of the run folders of the CI run of commit c75e174 (schematic), one change
each.

| change | corner | result |
|---|---|---|
| method = trap | ss_cold | passes the ramp, calibrates down to code 6, stops at 51.98 us; from 50 us the rail current and the bitlines alternate in sign from one timepoint to the next (trapezoidal ringing) and the step collapses |
| method = trap, xmu = 0.25 | ss_cold | stops at 41 ns, as gear does |
| method = trap, xmu = 0.4 | ss_cold | runs to the end (below) |
| operating point at full supply with the logic in reset, no uic | ss_cold | the operating point is sound (rail at 1.3 mV, every cell at 0 V), but the first 2 us did not finish in 40 minutes; not followed further |
| reltol = 1e-3 | read bench, tt | stops at 81.5 ns, at a write edge (also with trap, at 362 ns) |

The stops are of the kind described in note "Chip bench: NaN at a logic edge stops the run":
one Newton iteration leaves NaN in the solution and no shorter step recovers. In the read
bench at reltol = 1e-3, plain resistors in place of every rhigh and rppd stop at the same
81.5091 ns, and so do the kit's cap_cmim replaced by its own 55 mohm and an ideal capacitor
of the same value. The same capacitor 0.2 % smaller (no perimeter term) ran through. So
neither the kit's resistor model nor its MIM is the source: any change of the step history
moves the stop. The device whose evaluation gives the first NaN is still not found.

xmu sets how much of the backward-Euler term is mixed into the trapezoidal rule (0.5 is
plain trapezoidal). At 0.4 the ringing is damped while the rule stays second order.

## Trapezoidal against gear
Where both finish, plain trapezoidal integration gives the gear figures (schematic, the
same decks and draws):

| corner | method | trip, cal | rail_err_max_mv | hold_rail_err_mv | wake_ns | iret_na | timepoints | s |
|---|---|---|---|---|---|---|---|---|
| tt | gear | 4, 6 | 2.40 | 1.16 | 121.61 | 0.484 | 19,327 | 2,951 |
| tt | trap | 4, 6 | 2.39 | 1.15 | 121.61 | 0.487 | 15,424 | 2,353 |
| ff_hot | gear | 1, 3 | 5.46 | 4.56 | 121.38 | 87.476 | 20,862 | 3,079 |
| ff_hot | trap | 1, 3 | 5.46 | 4.56 | 121.38 | 87.477 | 16,857 | 2,568 |
| sf_cold | gear | 4, 6 | 7.84 | 2.08 | 121.78 | 0.135 | 19,142 | 2,901 |
| sf_cold | trap | 4, 6 | 7.85 | 2.08 | 121.78 | 0.135 | 15,262 | 2,328 |
| fs_hot | gear | 3, 5 | 4.07 | 2.17 | 121.53 | 26.534 | 19,951 | 2,996 |
| fs_hot | trap | 3, 5 | 4.06 | 2.17 | 121.53 | 26.535 | 15,950 | 2,446 |
| ss_cold | gear | stops at 41 ns | | | | | | |
| ss_cold | trap, xmu 0.4 | 6, 8 | 5.72 | 1.79 | 122.09 | 0.075 | 14,108 | 2,354 |

Wall times are with eight to ten runs sharing eight cores. Every run read all 256 bits back
right.

## Fix, and what is still open
The chip deck sets `method=trap xmu=0.4` for itself; the other benches keep gear. The
trapezoidal runs take about 20 % fewer timepoints than gear. With xmu = 0.4, tt, ff_hot
and fs_hot give the figures above again (within 0.03 mV and 0.01 %), but sf_cold now
stops at 60.2 us, in the user writes, after a calibration that matched gear's. After the
sleep-entry change of sk_ctrl (note "Sleep entry: the rail starts two codes low at
ss_cold") it stops at 65.3 us, again in the writes. So the function row stays open at
sf_cold until the NaN's source is found.

## Since then
On the extracted core the damped trapezoidal deck stops at sf_cold in the VDD ramp, and
with a corner every 5 ns in the ramp it stops at ss_cold at the first header pulse. The
deck now integrates with gear at xtrtol 14 and runs to its end at every corner (note
"Chip bench: the NaN stops").
