# Loop bench: the regulator's phase margin with the real array

Bench: tb/loop.sp, figure loop.pm_deg, which the row loop_stability holds to at least 45 deg
at bleed 0 and 1 and codes 0 and 15, at every corner.

## The bench
We open sk_regulator's loop at the OTA output and take the loop gain with the real pass,
rail cap, string, array and canary row as its load. The regulator's leaves are those of
build/netlist, and the load is sk_array with its canary row, extracted from its layout as
the models configuration now simulates it, and the header leaf.

- VREF is 0.25 V through 10 kohm, and every control comes through 1 kohm. REG_EN and
  CAP_EN are high (the cap is in, as in the dwell and the sleep), the header is off and
  CODE is the row's code.
- The word lines and bitlines of sk_array sit at 0 V through 100 ohm, as under RET. The
  canaries' sinks are biased by the regulator's own LKB, as in sk_macro.
- bleed = 0 is the retention load. BLEED_EN is low, so the bleed and the big pass segment
  are off, the data cells hold 0 and the canaries are parked at 0, where their sinks carry
  no current.
- bleed = 1 is the calibration load of the descent and the dwell. BLEED_EN is high, which
  switches in the bleed and the big pass segment, and the canaries hold 1, so that their
  sinks load the rail.

## The break
The loop is opened between the OTA's output and G, the net of the pass gates, MCX, the
transmission gate to the big segment and MPGU. All of G's load stays on the pass side of
the break. We use Middlebrook's double injection, which leaves the DC point untouched. A
0 V source in series at the break (AC 1 in a first AC run) gives
Tv = -V(OTA side)/V(G), and a current source into the OTA side (AC 1 in a second run) gives
Ti = (1 - I)/I, where I is the current through the series source into G. The loop gain is

T = (Tv Ti - 1)/(Tv + Ti + 2),

which holds for a single loop whatever loads either side of the break. Neither source
carries DC, so both AC runs are taken about the closed loop's own operating point. The
formula and the margin search were first run on a linear test loop (a transconductor
with RC loads on both sides of the break and two poles in the return path). T agreed with
the loop's analytic gain to 1e-8, and the margin with a fine analytic sweep to 0.1 deg.

The sweep runs from 10 Hz to 100 MHz at 40 points a decade. pm_deg is 180 deg plus the
phase of T, unwrapped from 10 Hz and interpolated in log frequency, at each crossing of
abs(T) = 1, and the lowest of them is printed. ugf_khz is the first crossing. No pm_deg is
printed where abs(T) never crosses 1, or where T at 10 Hz is not within 30 deg of a
positive real number (the loop would not be negative feedback there). The 281 points of
both runs cost about 2 s together, so the density stays.

## The copy of sk_regulator
sk_regulator has no element between the OTA output and G, and a deck cannot insert one
into a subcircuit. The bench therefore holds sk_regloop, a copy of sk_regulator's own
level with the OTA output on a port of its own. It uses the same leaves and the same
sk_regpass and sk_regfloor. The copy is checked against the real sk_regulator in every
run. Both sit on the same lumped load (20 Mohm and 1.5 pF) at the run's code and bleed,
beside the loop and in the same analyses, with an AC current of 1 A into each rail. No
pm_deg is printed where their rails and pass gates differ by more than 100 uV at the
operating point, or where their responses to that current differ anywhere in the sweep by
more than 1 % of the largest. Identical netlists differ by under 1e-6 there. A private
run with R_z 11 % shorter in the copy (tt, bleed 0, code 15) gave 0.18 and no figure.

A 0 V source between XOTA's output and G in sk_regulator itself would let the bench set
its AC value on the real netlist and drop the copy.

## The operating point
Each AC run finds its own operating point, and that point is what the checks read
(`.options keepopinfo` keeps it as a plot). No transient precedes the AC runs unless
Newton fails.

- The regulator's inner nodes are hinted by .nodeset at their values at tt, and every node
  of the string and its switches at the value that the code and the rail give it. Q of
  every cell is hinted at its state.
- A clamp on each of the 272 cells keeps Newton, and ngspice's gmin and source stepping
  after it, away from the cell's metastable point and its other state. It is a current
  from Q to QB that flows only where QB - Q (Q - QB for a canary at 1) is less than half
  the rail, and grows with the square of the shortfall. Where every cell is as set it
  carries no current and has no small-signal conductance, so the operating point and the
  loop gain are those of the array alone. Without the clamps, the gmin stepping that the
  cold corners need left every data cell at its metastable point.
- At bleed = 1 the canary row is clamped at 1 first. Where the row cannot hold 1 (code 0 at
  every corner) the point found has clamped canaries and fails the checks, and the run is
  taken again with the row clamped at 0, the flipped row that it falls to. The margin at
  bleed = 1, code 0 is therefore taken with the flipped row, as before.
- Where the hints lead nowhere (Newton, gmin stepping, source stepping and ngspice's
  transient fallback fail, or the point found fails the checks), the regulator is settled
  by a transient of 8 us, as long as a dwell, with rail and cap held for its operating
  point. Its last values become the hints, and the AC run is taken again. Only sf_cold,
  bleed = 1, code 15 takes this path, where the rail sits 7.7 mV under V(15) with the OTA
  near its floor.

A hint is expensive in ngspice. Until Newton lets the hints go, each of its steps scans
every matrix column once for each hinted node (ZeroNoncurRow). With Q and QB of all cells
hinted that was about 0.14 s a step, against 0.015 s for a step without hints, and 190
steps an operating point at tt.

No pm_deg is printed unless the operating point is the regulating one with the load
intended. The rail must be within 10 mV of V(c) = 0.25 V + 30 mV x c, the OTA's budget for
the systematic error. Every data cell must hold at least half the rail across its nodes,
and every canary must sit at 0 or 1 (all 16 at 0 in retention). The second AC run's
operating point must lie within 1 uV of the first's at the rail and at G.

Besides pm_deg and ugf_khz the bench prints rail_err_mv (V(VRAIL) - V(c) at the operating
point), tap_err_mv (TAP - VREF), iarray_na (current into sk_array), canaries_at1,
dc_gain_db (abs(T) at 10 Hz) and crossings.

The settling transient of the earlier bench (8 us from held cells before every operating
point) is gone from the normal path. It gave the same point. At tt, bleed = 1, code 15 on
the extracted core the earlier bench gave 52.669 deg and a rail error of -3.018 mV, this
one 52.669 deg and -3.002 mV. At tt, bleed = 1, code 0 on the schematic core, where this
bench takes its retry with the row clamped at 0, both gave 56.195 deg and -0.031 mV.

## Results
Design runs on the extracted core (sk_array from build/layout/sk_array.gds, extracted by
signoff; the regulator's leaves from their schematics), no mismatch,
`signoff sim signoff/sweepkeep.toml loop --corner C -j 2 --out build/signoff/h3_loop_C`.
Each run simulates the four cases two at a time on a machine shared with other
simulations, and its wall time covers all four.

pm_deg in degrees, with ugf_khz in brackets:

| corner | bleed 0, code 0 | bleed 0, code 15 | bleed 1, code 0 | bleed 1, code 15 | run | wall time |
|---|---|---|---|---|---|---|
| tt | 61.3 (286) | 61.3 (224) | 54.7 (555) | 52.7 (305) | h3_loop_tt | 48 s |
| ss_cold | 69.5 (338) | 67.7 (248) | 59.8 (711) | 61.0 (332) | h3_loop_ss_cold | 76 s |
| ff_hot | 55.7 (266) | 57.3 (200) | 50.9 (448) | 47.4 (254) | h3_loop_ff_hot | 45 s |
| sf_cold | 65.7 (369) | 63.0 (263) | 56.6 (739) | 75.9 (244) | h3_loop_sf_cold | 165 s |
| fs_hot | 55.4 (218) | 56.7 (174) | 50.9 (387) | 48.3 (232) | h3_loop_fs_hot | 50 s |

The row is met in all 20 cases. Each case has one crossing of unity gain. The lowest
margins are again those of the calibration load at code 15 at the fast corners, 47.4 deg
at ff_hot and 48.3 deg at fs_hot, 2.4 and 3.3 deg above the row. The earlier bench's
schematic figures (46.8 and 47.6 deg there) came from an earlier sk_array schematic, and
every margin here is 0.5 to 3.7 deg above them. On today's schematic both benches give
56.19 deg at tt, bleed 1, code 0 (this deck with `--schematic`, run h3_loop_sch_tt, and a
private run of the earlier deck), against 54.71 deg on the extracted core.

rail_err_mv at the operating point, in mV, and abs(T) at 10 Hz:

| corner | bleed 0, code 0 | bleed 0, code 15 | bleed 1, code 0 | bleed 1, code 15 |
|---|---|---|---|---|
| tt | +0.40, 49 dB | +0.36, 44 dB | -0.03, 57 dB | -3.00, 45 dB |
| ss_cold | -1.13, 52 dB | -3.33, 47 dB | -1.54, 58 dB | -6.02, 44 dB |
| ff_hot | +0.01, 43 dB | -3.74, 38 dB | +0.76, 48 dB | -7.09, 40 dB |
| sf_cold | -0.44, 51 dB | -1.37, 45 dB | -1.10, 58 dB | -7.67, 27 dB |
| fs_hot | +1.20, 47 dB | +0.23, 42 dB | +1.42, 55 dB | -0.98, 47 dB |

With the calibration load at code 15 all 16 canaries held 1 at every corner, and the
array drew 136 nA (ss_cold) to 602 nA (ff_hot). At sf_cold in that case the DC loop gain
is only 27 dB, the lowest of all cases, with the rail 7.7 mV under V(15). That case alone
needed the settling transient. The rail errors agree within 0.03 mV with those of the
earlier bench on the schematic core, and the retention ones with the deadrail bench's end
errors on the extracted core within 0.01 mV where that bench gives one.

## Cost
The earlier bench took 295-468 s a corner on the schematic core in the same way, 3-6 min a
case in CI. A private run of it on the extracted core (tt, bleed = 1, code 15, alone on one
core) took 90 s: 7 s to read the deck, 30 s of gmin stepping in the settling run's
operating point, 10 s of settling transient, 6 s to read the deck again, and 4-9 s for each
of its three later operating points (the checked one and one in each AC run). The AC
points themselves took about 1 s a run.

This bench takes 14-47 s a case on the extracted core, from the start of its ngspice run
to its last line, and 134 s for sf_cold, bleed = 1, code 15 with its settling transient.
The five corners took 384 s of wall time together, two cases at a time, against 1,772 s
for the earlier bench on the schematic core, and the 20 cases 613 s of run time, 31 s a
case. A case without a retry is one reading of the deck and two operating points with
their AC points, 15-23 s at tt. The retry at bleed = 1, code 0 adds a second reading and
the first point's gmin stepping.

## Not covered
- At code 0 the canaries cannot hold 1 at 0.25 V. The bleed = 1 margin at code 0 is
  therefore taken with the flipped row (bleed, big segment, string and floor). The sinks'
  current while the row flips is a transient load that an AC analysis cannot hold.
- Codes 1 to 14 (the main1 switch at codes 7 and 8 among them), mismatch, and a transient
  step response to cross-check the margins.
