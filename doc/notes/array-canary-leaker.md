# Canary: a biased current sink in place of the off leaker

Block: sk_canary8t, sk_lkbias (new), sk_array (port LKB); bench tb/drv.sp.

## What changed
- sk_canary8t: the off leaker (NMOS 4/0.13, gate VSS) is now a current sink MLK 0.3/2 with
  its gate on a new port LKB. The pull-up of the 1 node is MP1 0.15/1.5 (array: 0.15/1),
  the pull-up of the 0 node MP2 0.3/0.5 (array: 0.15/1), the pull-down of the 0 node a
  single 0.15/0.13 (array: a stack of two), and a 5 fF MIM cap (1.8 x 1.8 um) holds the 0
  node QB to VSS. Ports: WWL RWL WBL WBLB RBL VRAIL VSS LKB.
- sk_lkbias (REG_EN IBP LKB VDD VSS): two replicas of MP1 (0.15/1.5) with their gates on
  IBP, the gate of the bias PMOS unit (1/4 at 40 nA), drive one NMOS diode of the sink's
  unit (0.3/2); LKB is its gate. REG_EN low: IBP is at VDD (sk_bias), the replicas are off
  and an NMOS holds LKB at VSS.
- sk_array: LKB appended after VSS, to the canary row only (11.5 fF of row wire).

The trip is the rail at which MP1, at V_SG = VRAIL, carries what the sink takes:

    I_MP1(VRAIL) = I_LK = 2 * I_MP1,replica(V_SG(IBP))
    VRAIL_trip ~ V_SG(IBP) + n U_T ln 2 + (the replica's drain-induced gain)

V_SG(IBP) is 0.36 V at tt, 0.43 ss_cold, 0.27 ff_hot, 0.36 sf_cold, 0.33 fs_hot; the
static trip of one canary (nominal) is 0.395, 0.455, 0.3225, 0.3975 and 0.375 V. Above the
trip MP1's current exceeds the sink's by a factor exp(dV / n U_T) and Q stays within a few
U_T of the rail; below it Q falls and the cell regenerates. The replica is MP1 itself, so
MP1's narrow-width and length effects and its temperature are in the bias.

## Why the trip is not held at one voltage over the corners
The planned direction was a replica at a fixed V_SG, so that the trip stays at one voltage
everywhere. MP1's current at one V_SG spreads over the corners far more than the sink can
afford: a 0.15/1 PMOS at V_SG = 0.3 V carries 69 pA at ss_cold and 49 nA at ff_hot (700x),
at 0.35 V about 200x. The ss_cold flip needs a sink of order 10 nA (below), so a fixed
trip costs microamperes a canary at ff_hot. Referred to the bias PMOS unit, whose V_SG is
itself lower at the fast corners, the trip moves down at ff_hot (0.32 V) and up at ss_cold
(0.455 V), and the sink stays at 16-57 nA a canary (Q at 0.6 V, nominal): 16 nA ss_cold,
31 tt, 57 ff_hot, 48 sf_cold, 22 fs_hot.

## Failures met (cause, fix)
1. The first operating point with the bias copy in the bench left the canaries at 0 (tt,
   single-canary study, .nodeset Q = 0.6 V). Cause: Newton does not converge on sk_bias's
   loop from a guessed start; dynamic gmin stepping follows, and releases the cells from
   their .nodeset. Fix: drv finds the bias copy's operating point once and gives its node
   voltages to every later analysis as .nodeset (alterparam, reset): the array sweeps then
   converge without gmin stepping in every run made.
2. No flip at ss_cold even 90 mV below the static trip (single canary, the array's core
   with the sink). Cause: on the 100 ns descent QB, the 0 node, went 45-90 mV below VSS and
   stayed there: at ss_cold near the trip every device on QB is off (the pull-down's gate Q
   is at the rail, 0.4 V), so QB floats and keeps the charge that MP1's gate and the
   pull-down's channel couple into it as the rail and Q fall. QB below VSS drives MP1 by as
   much more, which cancels the step's overdrive: Q settled at 0.15-0.25 V with QB at
   -0.09 V for the whole dwell. Fix: the 5 fF cap on QB (with 5 fF: flips 1.2, 0.17 and
   0.15 us after the rail's arrival at 30, 60 and 90 mV below the static trip; with 3 fF:
   1.0 us at 40 mV below, against 0.41 us with 5 fF), a single pull-down on QB (half the
   channel charge), a stronger MP2.
3. Too slow at ss_cold in the bench (MP1 0.15/2, MP2 0.6/0.5): sample 1 tripped at 450 mV,
   and one code below the first canary flipped 435 ns after the rail arrived, against 333
   ns. Cause: the net current on Q one code below the trip (sink less MP1) over Q's
   capacitance, to which MP2's 0.3 um2 gate added. Fix: MP2 0.3/0.5 (half the gate on Q)
   and MP1 0.15/1.5 (1.3x the sink at the same trip): single canary, ss_cold, 40 mV below
   the static trip, 0.57 -> 0.30 us. Other variants there: MP2 0.15/0.5 0.46 us, MP2
   0.3/0.13 0.64 us, MP1 0.15/1 0.195 us (at 1.7x the sink current of 0.15/2).
4. A longer MP1 to cut the sink current gains less than its length: 0.15/4 carries only
   3x less than 0.15/1 at V_SG 0.3-0.4 V (the PMOS's reverse short-channel effect), and
   flipped in 0.39 us two codes below the static trip at ss_cold. Not used.
5. The long NMOS is nearly without threshold at ff_hot: the 0.3/2 diode sits at
   V_GS = 40 mV for 5 nA. The sink with LKB at VSS (REG_EN low) still passes about 2 nA
   from a canary that holds 1 (estimated from the diode's V_GS, not simulated). With the canaries written to 0 before any sleep it draws
   nothing; the reg bench, which holds the canary row at 1, ties LKB to VSS.
6. The canaries' static sweep (0.7 V down to the floor in one DC sweep) did not converge
   at its first point in 3 of the 9 cold runs (sf_cold samples 1 and 3, ss_cold sample 3):
   gmin and source stepping failed and the transient operating point took over. Two of
   them went on and gave figures; ss_cold sample 3 met the same failure again at the
   canaries' folds below the first and was stopped after 16 minutes, in the static sweep.
   Cause: not traced beyond this; the sweep runs through all 16 folds, and each fold that
   Newton cannot follow costs the whole fallback. Fix (made after the figures below):
   sweep 0.7-0.5 V, then 25 mV segments from the written state, stopping after the first
   segment with a loss, as the array's sweep once did. With it, all three ss_cold samples
   finished, each in about 7.5 minutes with eight runs sharing the machine: canary trip
   450-460 mV, margin 247.5-257.5 mV (array_drv_mv at the 202.5 mV floor), first flip one
   code below the trip 235-345 ns after the rail's arrival (`signoff sim
   signoff/sweepkeep.toml drv --corner ss_cold --samples 3 -j 3`, schematic).

## Figures (signoff sim of drv, schematic, mismatch)
Command: `make netlist rtl && signoff sim signoff/sweepkeep.toml drv --corner
ss_cold,sf_cold,tt,ff_hot,fs_hot --samples 3 -j 2` (schematic; seeds 1-3, not the
row's 10). Per corner, least..greatest over the samples that finished:

| corner | array_drv_mv | canary_trip_mv | margin_mv | canary_flip_ns (one code below) | flipped by 333 ns (of 16) | lkbias_na | wall time a sample |
|---|---|---|---|---|---|---|---|
| tt | 202.5 (floor) | 400..410 | 197.5..207.5 | 159..199 | 5..11 | 22.2..27.7 | 4.6-5.5 min |
| ss_cold (2 of 3) | 202.5 (floor) | 450 | 247.5 | 235..345 | 0..2 | 11.4..15.1 | 6.5-8.1 min; sample 3 stopped at 16 min |
| ff_hot | 202.5 (floor) | 330..335 | 127.5..132.5 | 78..103 | 10..15 | 42.2..49.4 | 3.5-4.0 min |
| sf_cold | 202.5 (floor) | 395..410 | 192.5..207.5 | 120..235 | 1..3 | 35.6..44.3 | 6.3-12.4 min |
| fs_hot | 202.5 (floor) | 380..390 | 177.5..187.5 | 219..269 | 3..8 | 14.7..18.2 | 4.1-5.3 min |

- array_drv_mv is the sweep's floor at every corner and sample: no array cell lost its
  state down to 0.2025 V (drv prints array_drv_at_floor = 1), so margin_mv is a lower bound.
  The architecture's aim of 50-90 mV above the array cannot be judged against a bound.
- The trip lies 0-17.5 mV below the static trip (0.40-0.47 V by corner), and the restore
  flipped no canary at the two steps above it in any run.
- canary_flip_ns: ss_cold sample 1 took 345 ns, just over a third of the dwell (333 ns);
  every other run is within it. The calibration needs the first flip only.
- The sink per canary (16-57 nA, nominal, single canary) is from the private study, not
  from drv.

## What the rest of the macro needs (not changed here)
- sk_regulator: a port LKB and `XLKB REG_EN IBP LKB VDD VSS sk_lkbias` on its own nets
  REG_EN and IBP (sk_bias's IBP); LKB follows REG_EN (sk_bias starts 0.8-1.1 us after
  REG_EN; the diode then settles LKB's 0.1 pF in a few tenths of a us, estimated from its
  transconductance at 13-45 nA, not simulated).
- sk_macro: a net LKB from XREG's new port to XARR's last port (after VSS). Until then the
  chip and read benches, which place sk_macro, do not netlist (XARR has one node too few).
- sk_ctrl: write the canary row to 0 (CSEL, WE, D = 0) after the calibration and before
  every sleep, so that no sink draws current in retention.
- Regulator load in the calibration: the 16 canaries that still hold 1 draw 16 x I_LK
  from the rail, 0.25 uA at ss_cold, 0.5 tt, 0.9 ff_hot, 0.77 sf_cold, 0.35 fs_hot
  (nominal, Q at 0.6 V). At ss_cold the pass window's main segments (0.47 uA with G at
  0.1 V) must now carry string + floor + this; the reg bench's window rows need that term.
