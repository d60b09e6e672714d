# Chip bench: the NaN stops

## What fails
Every chip run that stops ends the same way: "Timestep too small; ... timestep =
2.5e-20: cause unrecorded", after one Newton iteration left NaN in the solution (notes
"Chip bench: NaN at a logic edge stops the run" and "Chip bench: damped trapezoidal
integration"). On the extracted core the sf_cold run with damped trapezoidal steps
stopped at 32.8 ns, in the VDD ramp.

## What the stops have in common
A debug run of that sf_cold stop (all nodes saved, `set ngdebug`) shows the sequence.
The last accepted step was 3.8 ns long, in the ramp. In the next step the kit's rhigh
resistors (r3_cmc, compiled Verilog-A) warn that a terminal is more than their vmax of
9.9e9 V from their body node: one Newton iterate put the regulator's nodes at more than
1e10 V. The iterate after that is NaN. The PSP and r3_cmc models are compiled
Verilog-A (OSDI) and have no voltage limiting, so nothing stops such an iterate. The
OSDI devices are then evaluated at the last iterate again in every shorter retry of the
step, so once it is NaN no retry recovers.

The stops fall where latches or cells regenerate: in the VDD ramp (the periphery's
latches and every cell power up from 0 V), at the first header pulse (the array rail
goes from about 0.1 V to VDD in 3 ns and the 272 cells resolve), at the canaries' flip
in a descent, and in the user writes. A regenerating latch has a negative conductance;
with a step of about twice its regeneration time constant the step's matrix is nearly
singular, and the first iterate of that step can be huge. Which step lands there hangs
on the whole step history, which is why every small change of the deck moved the stops.

## Screens
Private copies of the chip deck on the extracted core, each run to 1 us at all five
corners (schematic leaves, extracted sk_array, the logic as before the park change):

| ramp | method | tolerance | tt | ss_cold | ff_hot | sf_cold | fs_hot | timepoints to 1 us (tt) |
|---|---|---|---|---|---|---|---|---|
| straight | trapezoidal, xmu 0.4 | xtrtol 7 | runs | | | stops 32.8 ns | | 501 |
| straight | trapezoidal, xmu 0.4 | reltol 1e-3 | stops 32.7 ns | | | | | |
| straight | trapezoidal, xmu 0.4 | xtrtol 20 | stops 29.4 ns | | | | | |
| straight | trapezoidal, xmu 0.4 | reltol 4e-4 | stops 42.6 ns | | | | | |
| corner every 5 ns | trapezoidal, xmu 0.4 | xtrtol 7 | | stops 267.1 ns | no stop in 120 s | no stop in 120 s | no stop in 120 s | |
| corner every 5 ns | trapezoidal, xmu 0.4 | xtrtol 14 | runs | stops 267.2 ns | runs | stops 42.5 ns | runs | 501 |
| corner every 5 ns | trapezoidal, xmu 0.4 | reltol 2e-4 | runs | stops 267.2 ns | runs | stops 42.5 ns | runs | 501 |
| corner every 5 ns | trapezoidal, xmu 0.4 | reltol 1e-3 | stops 263.4 ns | stops 265.4 ns | | stops 262.9 ns | | |
| corner every 2 ns | trapezoidal, xmu 0.4 | xtrtol 7 | runs | stops 267.1 ns | runs | runs | runs | 728 |
| corner every 5 ns | gear | xtrtol 7 | runs | runs | runs | runs | runs | 770 |
| corner every 5 ns | gear | xtrtol 14 | runs | runs | runs | runs | runs | 623 |
| corner every 5 ns | gear | reltol 2e-4 | runs | stops 267.5 ns | runs | runs | runs | 630 |
| corner every 5 ns | gear | xtrtol 20 | runs | stops 267.5 ns | runs | | | 572 |
| corner every 5 ns | gear | xtrtol 30 | runs | stops 266.4 ns | runs | | | 508 |

An empty cell was not run; "no stop in 120 s" is a run cut after 120 s of wall time, not at 1 us. The ss_cold stop at 263-267 ns is the first header pulse: it
also stops with every kit MIM replaced by an ideal capacitor of its value, so the MIM's
series branch is not the cause there. Only gear with the default or a doubled trtol ran
every corner through the first microsecond.

## Fix
The chip deck ramps VDD with a corner every 5 ns and integrates with gear at xtrtol 14.

## Runs with the fix
The whole chip bench at every corner on the extracted core (design runs, `signoff sim
signoff/sweepkeep.toml chip --corner C`, with about sixteen simulations sharing eight
cores):

| corner | trip, cal | readback_errors | rail_err_max_mv | hold_rail_err_mv | wake_ns | iret_na | simulated | timepoints | analysis time |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4, 6 | 0 | 2.41 | 1.10 | 121.61 | 0.694 | 90.7 us | 16,803 | 3,205 s |
| ss_cold | 5, 7 | 0 | 5.71 | 3.09 | 122.11 | 0.061 | 86.6 us | 16,093 | 3,112 s |
| ff_hot | 1, 3 | 0 | 5.47 | 5.05 | 121.38 | 87.59 | 103.1 us | 18,186 | 3,322 s |
| sf_cold | 3, 5 | 0 | 8.00 | 1.63 | 121.78 | 0.106 | 94.9 us | 17,002 | 3,183 s |
| fs_hot | 3, 5 | 0 | 2.86 | 4.24 | 121.53 | 26.80 | 94.9 us | 17,275 | 3,249 s |

Every corner ran to its end. The same tt deck with damped trapezoidal steps (the logic
before the park change) had taken 15,399 timepoints, so gear at xtrtol 14 costs about as
much as the trapezoidal deck did.

## Cost
The chip bench stays over its budget of 25 minutes a corner alone (R15). Measured on the
first 3 us at tt (private runs, `rusage all`), gear at xtrtol 14 takes 1,602 timepoints and
7,935 Newton iterations, 456 of 2,059 steps rejected; damped trapezoidal steps at xtrtol 7
take 1,484 and 7,452. Each iteration loads all 4,200 devices (about 23 ms), and most of the
run's time is model evaluation. The attempts to cut the timepoints were the tolerances in
the table above: every setting looser than gear at xtrtol 14 (reltol 2e-4, 4e-4 or 1e-3,
xtrtol 20 or 30) stopped at ss_cold at the first header pulse or in the ramp. vntol 1e-5
changes nothing (1,607 timepoints, 7,900 iterations). Setting every cell to a definite
state at t = 0 with `.ic` (Q at 0.2 V) let three settings pass the ss_cold header pulse
(gear at reltol 2e-4 and damped trapezoidal steps at xtrtol 7, both to 0.5 us; damped
trapezoidal steps at xtrtol 20, tt and ss_cold to 1 us, 469 and 447 timepoints), but not
reltol 1e-3 (stops at 263-265 ns at tt and ss_cold). Gear at xtrtol 30 with that `.ic`
ran through the first microsecond at ss_cold and sf_cold (493 and 499 timepoints), but
the whole run at the five corners had not reached the first canary read (13.3 us) after
15 minutes of CPU time each (the deck in use had passed 30 us after 20 minutes on a
fuller machine), and was stopped. So the `.ic` is not in the deck.
