# Chip bench: NaN at a logic edge stops the run ("Timestep too small"; open)

Block: the chip bench (tb/chip.sp, tb/sk_chip_host.sv) and sk_ctrl's pump.

## What failed
The chip bench (schematic, through `signoff sim`) stopped with "Timestep too small;
... timestep = 2.5e-20: cause unrecorded" at one edge of the logic's outputs or
another, at every corner: tt and ff_hot at the first user write after the
calibration (76.66 us), ss_cold at 1.92 us (the 8th pump pulse), sf_cold and fs_hot
at 0.24 us (the pump's first cycle). Every stop lies exactly at an output edge (the
clock edge plus the co-simulation's 19.9 ns output delay), and the last accepted
point is that edge itself.

## What was found
- With `set ngdebug` every retry of the step after the edge reports "non-convergence,
  node vref is nan". One failed Newton iteration leaves NaN in the solution; the
  retries start from it again until the step is 1/8 of the minimum step (2.5e-20 s at
  a 20 ns step limit: the printed step is always 1.25e-12 of the limit). vref is only
  the first node that ngspice checks.
- Decks run to 0.3-2 us, one change each, with the edge where each stopped (private
  runs at tt, sf_cold and ss_cold; short calibration counts at tt to reach more edges):
  - no effect (the same stop, or a stop at another edge): a 1 pF cap on VREF, or VREF
    straight from its source; plain resistors in place of rhigh and rppd; a pull-down
    on the bleed's source node; induced gate noise off in a private copy of the PSP
    model cards; itl4 = 100; rshunt = 1e12 and 1e15; Sparse in place of KLU;
    method = trap; maxord = 1; reltol = 1e-3; a 19, 15, 10 or 5 ns step limit; 1 ns
    bridge edges in place of 200 ps; a 15.3 or 25 ns output delay; 0.1-0.5 fF on the
    cells' stack nodes; the logic's pump with one switch per cycle (below).
  - no stop in the run: the array replaced by 1.5 pF; the header switch removed; the
    macro removed. So the stop needs the array and the rail's switches.
  - the stop moved past the edge: an analog breakpoint (a bench PWL corner) 0.1 ns
    after or 0.5 ns before the failing edge: that edge passed, the next edge stopped.
    A bench pulse with corners every 50 ns passed 1.5-2 us in two decks and then
    stopped at 9.68 us in the full tt run. A bench-driven analog clock (an analog
    pulse through an adc bridge into the logic) passed 1.5-2 us, at 2.5 times the
    timepoints.
- The outcome hangs on the step history before the edge: a deck that passes one edge
  proves little.
- Cause, as far as traced: a Newton failure at the first step after an input edge of
  the macro, after the solver has come to the edge in long steps, which leaves NaN in
  the solution from which no shorter retry recovers. Which device's evaluation gives
  the first NaN is not found (that needs the solution of the failing iteration, from a
  debug build of ngspice).

## Fix
The bench makes the solver come to every input edge of the macro in short steps: each
output change of the logic reaches a guard bridge (a dac bridge loaded by 1 Mohm only)
at once, and the macro's own bridge 0.5 ns later through a digital buffer. The guard
bridge's breakpoints (at the change and 200 ps after it) come 0.5 and 0.3 ns before
the macro's edge. The macro's inputs then move 20.4 ns after the clock edge, still
within the cycle in which the logic reads them (Q is sampled 10 ns after the macro's
clock rises, now 9.6 ns). Cost: two breakpoints an output change, in the early decks
1,737 timepoints for 2 us against 2,015 with the 50 ns pulse.

The logic's pump also switches one thing a cycle (kept as a design rule, not as the
fix): REG_EN a cycle before the first header pulse, the header open a cycle before
the cap switch closes, and the cap switch open a cycle before the header closes, as
at each step's end and at wake. Each pulse takes two cycles more (0.56 us for 14
pulses); the cap is out in both added cycles, so the charge per pulse is unchanged.
Alone it moved the stops later (ss_cold 1.92 -> 3.60 us, sf_cold 0.24 -> 10.26 us,
fs_hot past 18.44 us), not away.

## Runs with the fix
Design runs of the whole bench (schematic, `signoff sim signoff/sweepkeep.toml chip
--corner C`, with the biased-sink canary and the canary park): no stop at any logic
edge any more at any of the five corners: every corner passed the pump, the canary
write and the steps from code 15 down to code 8 or 7 (canary word ffff at each). Then
tt stopped at 48.59 us, ff_hot at 51.39 us and sf_cold at 46.44 us, each in a descent
with the bleed on and no logic edge near; ss_cold tripped at code 7 (cal_code 9) and
went on. The CI run (clean clone, `bash .ci/run`) gave the same stops at the same times
(the runs are deterministic), and ss_cold and fs_hot ran to the end of the 100 us with
all 16 words read back right after the hold. At the tt stop the rail was at 0.387 V, 43 mV under V(6), with 0.38 uA into
the array: the canaries' sinks were on and the canaries were near their trip (about
0.40 V at tt). The new stop is not traced yet; its first suspects are the canaries'
regeneration under the descent and the descent's undershoot with the sinks' load.
