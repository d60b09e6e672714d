# drv bench: retention margin on the extracted core, for every mismatch draw

Block: sk_array with its canary row; bench tb/drv.sp.

## The bench
The bench holds sk_array alone as under RET: every word line low, WBL, WBLB and RBL
parked at 0 V through 2 kohm, the rail driven by a source. The canaries' sinks are
biased from copies of the regulator's sk_bias and sk_lkbias. It prints:

| figure | what it is |
|---|---|
| array_drv_mv | highest rail at which any of the 256 array cells has lost its state, static downward sweep, all 1 and all 0 |
| array_drv_at_floor | 1 where every cell holds down to the sweep's floor (0.2025 V), which then stands for array_drv_mv |
| canary_trip_mv | highest 5 mV step at which any of the 16 canaries lost its 1 by the calibration's step, dwell and restore |
| margin_mv | canary_trip_mv - array_drv_mv (row canary_margin, at least 40 mV) |
| canary_flip_ns | one code (30 mV) below the trip, time from the rail's arrival to the first crossing of Q and QB |
| lkbias_na | supply current of the sk_lkbias copy |
| cell_leak_na | rail current at array_drv + 150 mV, all 0, over 272 cells |

A cell has lost its state where its stored difference (Q - QB for a 1) is below 20 %
of the rail. A figure whose sweep or transient failed or stopped is not printed, and a
run that cannot make margin_mv prints none of the figures.

## Normal operation
1. An operating point of the bias copies. Its node voltages become the .nodeset of
   every later analysis.
2. The array, once all 1 and once all 0, each from the written state (.nodeset on Q
   and QB of every cell): a DC sweep from 0.5025 V to the floor in 50 mV steps. Below
   the last point held, 2.5 mV steps in segments of 25 mV find the first loss.
3. cell_leak_na. Where both patterns hold to the floor, it is the all-0 sweep's own
   point at 0.3525 V. Otherwise a short DC sweep to array_drv + 150 mV gives it.
4. The canary trip. Each step starts with every row written to 1 at VDD, descends in
   100 ns, dwells 2 us, restores in 300 ns and reads the canaries 170 ns later, with
   gear and a 20 ns step limit. The first step is the trip expected from the bias,
   53 + 929 V_SG(IBP) - 85 V(LKB) in mV, a fit to the mean trips of the extracted runs
   at the five corners. It lies within 5 mV of each corner's mean, while the samples of
   one corner spread over 25-40 mV. Moves of 10, 10, 10, 20 and 40 mV follow until one
   step holds and a lower one flips, and that bracket is then halved down to 5 mV. A
   run ends early once a canary's QB has passed 60 % of the step, since that canary is
   flipping.
5. The flip time, one code below the trip, with a 20 ns step limit. The run ends once a
   QB has passed 80 % of the step, which comes after the crossing.

## Failures met, cause and fix

### Names built in the control script miss the extracted core
With the drawn core extracted, signoff maps a net such as `xa.xr16.xc3.q` onto the flat
name `xa.xr16_xc3_q`, but only where the deck writes it out. The earlier control
script built the names from loop variables (`xa.xr{$r}.xc{$c}.q`), which reach no node
of the flat netlist. Fix: the 256 Q, 256 QB and 32 canary nets are written out once in
four list variables (`set aq = ( ... )`), and the loops walk those lists. The same deck
runs on the schematic (`--schematic`).

### A step transient that stopped was read (design review, R20)
At ff_hot, with a draw other than the row's, one step's transient stopped with "Timestep
too small" 0.41 us into the descent while three canaries were flipping, and the deck
read that partial run. An earlier cut of this deck stopped the same way at fs_hot,
sample 1, 350 mV, with the word lines on 1 kohm ("trouble with node wwl16"), and then
printed "no canary trip". The PSP model is compiled Verilog-A, so after one failed
Newton iteration leaves NaN in the solution every shorter retry fails too. Which step
history meets it is chaotic.
Fix: the word lines sit on the 0 V source itself and the rail is driven directly. Each
step compares its last time point with the stop time. A run that ended early with no
QB past 60 % of the step stopped on its own, is never read, and is run again with
another step history. Those are the step limits 17, 11, 20 (trap), 13 and 7 ns, with
the pulse shifted by 2, 5, 1, 3 and 4 ns. The flip-time run is checked and retried in
the same way.

### A trip taken from a sweep point that did not converge (design review, R20)
The deck before this change placed its steps from a static DC sweep of the canaries. At
sf_cold, for one draw that sweep returned the supply (1.080 V) as the trip, the steps
above it flipped nothing, and no figure came out. Fix: there is no static canary sweep
any more, and the transient search brackets the trip itself, widening its moves up to
0.7 V and down to 0.2 V.

In the array's sweep a point off the swept rail (the transient fallback leaves the rail
at VDD) is never a loss. That point is solved again alone from the written
state. A loss there counts only if that solution converged, and no figure is printed
if it fails twice.

### A canary caught at the end of the dwell
A canary whose QB passes 60 % of the step just before or during the restore could be
pulled back by it. In 24 runs at sf_cold (design runs, 20 and 40 ns limits) a canary
passed 60 % between 1.70 and 2.13 us. The run was then carried on to the read
(`resume`), and every one of those canaries had flipped at the read. Fix: a canary
caught before the last 100 ns of the dwell counts as flipped. One caught later makes
the run go on to the read, where it is judged like any other. The decision is close at
the trip itself. sf_cold sample 1 flipped at 370 mV with a 20 ns limit but not with a
40 ns one (trip 365 mV).

### A point solved alone is a scalar
The array sweep solves a point that did not converge in the sweep again on its own. That
one-point sweep gives a scalar, and the check of the point's rail indexed it
(`off[kf]`): "Error: indexing a scalar", which voids the run. The path was first met by
`make drvsweep` at ss_cold, where the sweep goes below 0.2 V. Fix: a one-point sweep is
read without an index. ss_cold, draws 1 and 2, then gave 127.5 and 132.5 mV (design run,
extracted core, `--at drv_floor=0.0025`).

### The floor as a parameter
The sweep's floor is the parameter drv_floor (0.2025 V). `make drvsweep` runs the bench
with `--at drv_floor=0.0025` at the five corners, outside CI, and tabulates the array's
own retention voltage (scripts/drvsweep.tcl).

### Cost (design review, R15)
The deck before this change took 3-7.5 min a sample (schematic, CI). A profile of one
ss_cold sample on the extracted core (ss_cold sample 1, private run of the signoff deck)
gave these costs: about 80 ms a transient time point, 140 ms a Newton iteration in DC,
1.7 s for one pass over the 256 cells' names, and about 2 s for each transient's own
operating point. Fixes:
- The search starts at the expected trip and halves its bracket. It needs 3-5 steps,
  where the deck before this change ran up to 11. A step that flips ends at the flip.
- cell_leak_na comes from the all-0 sweep where the floor is reached.
- A flip caught before the dwell's last 100 ns ends its run there instead of being
  carried on to the read.
- A 40 ns step limit halved the points of a step (85 in place of 145) with the same
  trips at tt and ss_cold. However 2 of 15 sf_cold samples then stopped on "Timestep
  too small" in a step and needed a retry. The first try keeps 20 ns.

### signoff voids a run that retried (open)
signoff treats any "Timestep too small" line in a log as an error that voids the run,
even where the deck never read that run and retried it. With the 40 ns limit this voided
sf_cold samples 12 and 15 of a design run, both of which had printed every figure from
their retries. The deck prints ngspice's own messages and does not hide them, so such
a sample fails in signoff. Whether a retried stop may stand is for signoff's owner to
decide.

## Recorded runs
All runs below are design runs on the extracted sk_array (Magic, capacitance only),
with the schematics of sk_bias and sk_lkbias, run as
`signoff sim signoff/sweepkeep.toml drv --corner C --samples N -j 2`. Samples 1-N are
signoff's fixed seeds 1-N, so samples 1-10 are the canary_margin row's own draw and
samples 11-15 at ff_hot and sf_cold lie beyond it. Every sample of these runs printed
every figure. No transient stopped, so no retry was needed, and signoff voided none of
them.

| corner | samples | margin_mv min | canary_trip_mv | array_drv_mv | canary_flip_ns max | wall time a sample |
|---|---|---|---|---|---|---|
| tt | 1-10 | 157.5 | 360-390 | 202.5 (floor) in all | 530.9 | 56-74 s, median 62 s |
| ss_cold | 1-10 | 207.5 | 410-435 | 202.5 (floor) in all | 848.0 | 66-84 s, median 73 s |
| ff_hot | 1-15 | 72.5 (sample 13); 77.5 in 1-10 | 275-315 | 202.5 (floor) in all | 244.7 | 46-71 s, median 57 s |
| sf_cold | 1-15 | 147.5 | 350-375 | 202.5 (floor) in all | 498.1 | 61-83 s, median 68 s |
| fs_hot | 1-10 | 137.5 | 340-370 | 202.5 (floor) in all | 673.9 | 55-72 s, median 59 s |

The tt, ss_cold, ff_hot and sf_cold runs began their search at the earlier fit,
65 + 942 V_SG(IBP) - 154 V(LKB). The fs_hot row is the run with the present fit. With
the earlier fit, fs_hot gave the same figures in 57-89 s (median 71 s), because its
first step lay about 17 mV above the corner's trips. The start changes which steps are
run, and in these runs it did not change a figure.

Wall time is from the deck's start to its log's end, with two drv samples at a time
on an 8-core machine that also ran five chip simulations and other benches (load
average 8-11). Two running samples had taken as much CPU time as wall time, so each
had a core of its own. The deck before this change took 3-7.5 min a sample (schematic,
CI).

- Canary speed. At ss_cold the flip one code below the trip takes 650-848 ns, which
  is more than a third of the chip's 2 us dwell (667 ns) in 9 of the 10 samples. At
  the other corners the worst is 674 ns (fs_hot sample 6), 531 ns (tt), 498 ns
  (sf_cold) and 245 ns (ff_hot).
- array_drv_mv. No array cell lost its state down to the floor in any sample, both
  patterns. margin_mv is therefore a lower bound everywhere. The 2.5 mV refinement and
  the re-solving of a point that did not converge were not exercised in these runs.
- cell_leak_na taken from the all-0 sweep agreed within 0.01 % with the separate DC
  sweep of an earlier run (sf_cold sample 1, 0.000193068 nA).
- Schematic core, tt, samples 1-2 (`--schematic`): canary_trip_mv 380 in both,
  margin_mv 177.5, canary_flip_ns 266-316.
- The 40 ns trial of the step limit (sf_cold samples 1-15, extracted) gave figures for
  all 15 samples. Samples 12 and 15 were retried after a stop at WBL15, and signoff
  voided both (above).

Another draw, outside the row's seeds, with the present fit (`--seed 1`, samples
10001-10015, seeds 10001-10015), extracted:

| corner | samples | margin_mv min | canary_trip_mv | array_drv_mv | canary_flip_ns max | wall time a sample |
|---|---|---|---|---|---|---|
| ff_hot | 10001-10015 | 77.5 (sample 10014) | 280-305 | 202.5 (floor) in all | 235.0 | 46-62 s, median 53 s |
| sf_cold | 10001-10015 | 147.5 (sample 10014) | 350-385 | 202.5 (floor) in all | 457.7 | 57-83 s, median 64 s |

All 30 samples printed every figure with no stopped transient. A last run of the deck as
it stands, tt samples 1-2, repeated the figures of the table above (trips 390 and
385 mV) in 62-67 s.

## Open
- signoff voids a sample whose log holds a retried stop (above).
- The array's own retention voltage lies below the sweep's floor, so margin_mv is a
  lower bound (pending row array_drv_sweep).
- At ss_cold the canaries flip later than a third of the dwell.
