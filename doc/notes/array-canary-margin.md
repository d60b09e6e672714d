# Array and canary: retention margin and canary speed

Block: sk_cell8t, sk_canary8t, sk_array; bench tb/drv.sp.

## What the bench measures
- array_drv_mv: static DC sweep of the rail from 0.5 V down in 2.5 mV steps, all word
  lines low, WBL, WBLB and RBL parked at 0 V through 1-2 kohm, from the written state
  (.nodeset on Q and QB of every cell), once all 0 and once all 1; the canaries hold 0.
  A cell has lost its state where (Q-QB)/VRAIL, signed by the written value, is below 0.2.
- canary_trip_mv: all rows written to 1 at VDD, then per step: rail ramp VDD -> step
  voltage in 100 ns through 100 ohm, 2.0 us at the step voltage, restore in 30 ns, read the
  canaries' state 150 ns later. 5 mV steps from two steps above the canaries' static trip
  down to 30 mV below it.

## Failures met while building the bench (cause, fix)
1. All 16 canaries and many array cells "flipped" at the same rail in the first DC sweep
   (ss_cold, single-cell study): when one cell folds, Newton failed and ngspice restarted
   the operating point from scratch, scrambling every other cell. Fix: itl2=500, so that
   Newton follows the fold; the first lost state is the figure, later ones are not used.
2. With mismatch the first operating point took 559 iterations (dynamic and true gmin
   stepping, 66 s) against 12 without mismatch. Cause: .nodeset on Q alone. Fix: .nodeset
   on both Q and QB: 12 iterations, 3 s.
3. At ss_cold the first fold (0.13 V, seed 1) does not converge even with itl2=500, and the
   fallback transient operating point ran for more than 10 minutes. Fix: optran 1 1 1 10n
   100n 0 keeps the fallback short; a sweep that stops early is taken as a loss at the
   point where it stopped (conservative: it can only raise array_drv).
4. With mismatch, every fold after the first costs gmin stepping: the sweep below the first
   loss (0.1 to 0.02 V at tt, seed 1) took 390 s against 5 s for 0.5 to 0.2 V. Fix: 2.5 mV
   steps from 0.5 to 0.2 V, then 50 mV segments, stopping after the first segment with a
   lost state (each segment starts again from the .nodeset state).
5. The transient's operating point at VDD left cells at their metastable point (Q and QB at
   0.53 V, 0.37 mA from the rail) when the .nodeset values were those of the DC sweep
   (0.6 V): their fall at 1.67 ns stopped the run ('timestep too small'). Fix: the .nodeset
   values follow a parameter set to VDD for the transient.
6. With mismatch, a restore ramp of 2, 30 or 100 ns stops on 'timestep too small' at about
   0.4 V on the rising rail (trap, gear, maxord 1, reltol 1e-3, no abstol: all the same);
   300 ns runs through. The bench restores in 300 ns (the header does it in about 30 ns).
   Nominal runs with a 30 ns restore gave canary trips of 145 mV at tt and 170 mV at
   ff_hot (single-canary study: 155 and 170 mV).
7. The first cut of the canary had a PMOS leaker (0.6/0.5, source Q, gate VSS): at 1.2 V
   it held Q at 0.73 V, a fight of several uA per canary at VDD and of P1's on-current at
   every retention rail. Replaced (below).

## Why the canary cannot flip within the dwell at the cold corners
Measured (single canary, tb-like step, dwell and restore; and the mismatched array):
- Array cells: the highest retention voltage at tt is about 105 mV (seed 1, 256 cells,
  both patterns), 60 mV without mismatch. The long-L, stacked cell retains far below the
  code range (0.25-0.70 V).
- At ss_cold a sg13_lv PMOS 0.15/0.3 conducts 3.9 pA at |VGS| = 0.2 V and 21 pA at
  0.25 V; an off NMOS 0.15/0.13 leaks 1.4 fA. A canary node of about 3 fF that must move
  0.1 V in 0.7 us needs about 0.4 nA: the P-side regeneration needs a rail of about 0.3 V
  or more at ss_cold, and an off leaker cannot supply the current at any width.
- A leaker that is on (PMOS source Q gate VSS, or NMOS gate VRAIL) gives the current at
  cold, but holding 1 it then draws on-current: at ff_hot and code 15 (0.7 V) 0.2-2 uA a
  canary, 3-40 uA for the row, against a regulator sized for about 1 uA and a retention
  limit of 150 nA. And its trip is a ratio of two on devices, which in subthreshold does
  not depend on the rail: near its trip it is not decisive either (NMOS-gate-rail leaker
  0.15/20u: static trip 0.44 V at ss_cold, still no flip in 2 us 40 mV below it; Q fell
  from 0.35 to 0.26 V in the dwell).
So, with a 2 us dwell, no passive leaker gives a canary that both draws leakage-level
current when it holds 1 and flips at ss_cold (or sf_cold) near the array's retention
voltage. The canary keeps the off-NMOS leaker, which tracks the array's own failure
mechanism (off current pulling down the 1 node) and works at tt and the hot corners; at the
cold corners it stays frozen in its written 1 through the dwell, drv prints no canary trip
and the margin row fails there. In the product the calibration then reaches code 0 with no
flip (cal_under) and sleeps at 0.25-0.28 V, 120 mV or more above the array's retention
voltage at those corners.

## Attempts on the canary (single canary, static trip / step-dwell-restore trip, V)
| attempt | leaker | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| 1 | PMOS 0.3/1 (source Q, gate VSS) | 0.10 / - | 0.15 / none | 0.11 / - | - | - |
| 2 | NMOS 0.15/20u, gate VRAIL, canary P1 0.3/0.5 | 0.355 / 0.35 | 0.44 / none | 0.23 / 0.23 | 0.32 / none | 0.35 / 0.345 |
| 3 | skewed core (P2 1/0.3, N1 1/0.13, P1 0.15/2) | 0.15 / 0.16 | 0.16 / none | 0.15 / 0.14 | - | - |
| 4 (kept) | NMOS 4/0.13, gate VSS (off) | 0.165 / 0.155 | 0.135 / none | 0.17 / 0.17 | 0.115 / none | 0.25 / 0.245 |
"none": no flip in 2 us down to 30 mV (or more) below the static trip. "-": not run.
Attempt 2 also draws about 0.15-0.25 uA a canary at 0.7 V, ff_hot.

## The sweep's floor (CI time)
The first CI run of drv spent over 14 minutes a sample in gmin stepping below 0.2 V
(tt, sample 5, still running when stopped), which for 10 samples at five corners is
beyond CI's time. The DC sweeps now stop at 0.2 V, below the code range
(0.25-0.70 V). Since the array cells (about 105 mV at tt) and the canaries (0.115-0.25
V static, by corner) hold their state below that, drv prints no array_drv_mv and the
canary_margin row stands unmet, in signoff/pending: the cells retain too well for the
code range, and the canary must trip inside it. That is the next design change.

## The restore decides the canary at tt (measured after the floor was set)
- Mismatch, tt, seed 1, 300 ns restore: canary static trip 172.5 mV, and no canary flipped
  in 2 us at any step from 185 down to 145 mV. The 4 um leaker pulls Q only partly down in
  the dwell; a slow restore brings it back to 1.
- With a fast restore (a 1 ns source step through 3 kohm into the rail, a few ns on the
  rail, as the header) the restore itself flips a canary whose 1 is degraded but static:
  single canary, tt: 175 mV against a static trip of 165 mV; ff_hot 180 against 170; in
  the array at tt, seed 2, all 16 flipped at the first step (185 mV, static 175 mV). Cause:
  the leaker's 4 um drain junction loads Q, so on a fast rising rail QB rises first. This
  RC restore also runs through with mismatch, where ramps of 2-100 ns do not.
- A narrow, long leaker of the same leakage (0.3/1: the reverse short-channel effect gives
  about 20 times the off current per width of L=0.13) has a twentieth of the junction: it
  does not flip at the restore (ff_hot 175 mV = static), but at tt it does not flip within
  2 us either.
So at tt too the canary's flip in the dwell is too slow near 0.15-0.17 V; what the bench
reads depends on the restore edge. The canary has to trip higher, inside the code range,
where its currents are larger (see the floor above).

## Cost of the sweep below 0.2 V
tt, seed 5: the DC sweep below 0.2 V ran for more than 12 minutes even in 20 mV segments,
and again for 10 minutes with gmin stepping, source stepping and the transient operating
point switched off (optran 1 0 0): Newton itself, at itl2=500, on a hard fold. The floor
at 0.2 V stands for CI. Not tried: a low itl2 with stepping off, taking a point that does
not converge as the loss.

## Bit cell checks (private single-cell deck, one sk_cell8t and one sk_canary8t)
Write 0, 1, 0 at 1.08 V: sf_cold and ss_cold both cells written (Q 0.1 mV / 1.078 V),
WWL 50 % to Q 50 %: 0.28-0.32 ns for a 1, 0.11 ns for a 0. Read at ss_cold: a 22 fF RBL
precharged to 1.08 V falls 300 mV 0.28 ns after RWL's 50 % point (tt 0.16 ns).
Cell leakage at ff_hot, nominal, at array_drv + 150 mV = 0.22 V, canaries holding 0:
0.30 nA a cell (82 nA for 272). A canary holding 1 adds its leaker, about 3 nA at
ff_hot (estimated from the device, not simulated in the array).

## Superseded
The off leaker above was replaced by a biased current sink with a replica bias; see the
note "Canary: a biased current sink in place of the off leaker".
