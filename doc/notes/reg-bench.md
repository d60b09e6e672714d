# reg bench: runs and figures

Bench: tb/reg.sp, sk_regulator with the real array as load.

## Start-up run
The start-up run gives the locked iq_na. It holds retention at code 15 with the bleed
off, CAP_EN on and no header. The word lines and bitlines of sk_array sit at 0 V as under
RET, the data cells and the canary row hold 0 (the logic parks the canaries so after the
search), and the canaries' sinks are biased by the regulator's own LKB. Rail and cap start
at V(15). The regulator is enabled at 0.5 us, its bias starts by itself, and the run lasts
40 us. Every figure is an average over 34-39 us, and the run voids the currents if the rail
still moves by more than 0.5 mV between 29-34 us and 34-39 us.

| figure | what |
|---|---|
| iq_na | regulator current less what it delivers to the array: I(VDD into sk_regulator) - I(VRAIL into sk_array), that is OTA, bias, string, floor load and logic (the cap current is zero once settled) |
| rail_err_mv | V(VRAIL) - V(15) |
| iarray_na | the array's own current from the rail (information) |
| itail_na | supply current of an sk_ota5t copy with both inputs at 0.25 V: its tail |
| ibias_na | supply current of an sk_bias copy |
| ibleed_na, ibleed0_na | an sk_bleed copy, BLEED_EN high, its VRAIL pin at 0.70 V (0.25 V) |
| istring_na | an sk_rstring copy at code 15, its VRAIL pin at 0.70 V |
| ifloor_na | an sk_regfloor copy at 0.70 V |
| vceil_mv | the OTA ceiling: the output of an sk_ota5t copy with INP 5 mV above INN = 0.25 V |
| imain_ceiling_na, iboth_ceiling_na | sk_regpass copies with their drains at 0.70 V (code 15, main1 on), gate at the OTA ceiling: main segments, and main with big |
| imain_floor_na, iboth_floor_na | the same with the gate at 0.1 V |
| imain0_ceiling_na, iboth0_ceiling_na | the same at code 0 (main1 off, drain at 0.25 V) |

The copies are the same leaves and the same sk_regpass and sk_regfloor blocks as in
sk_regulator, each on its own supply or ammeter. The pass window holds when, at ff_hot,
main_ceiling is under string, floor and array, and both_ceiling under that plus the
bleed; and at ss_cold main_floor is over string, floor and array, and both_floor over that
plus the bleed.

## State runs
At codes N = 15, 7 and 0 the state runs hold the word lines and bitlines at 0 V, CAP_EN
high and the data cells at 0, in three states:
- ret, retention: BLEED_EN low (big segment off), canaries parked at 0;
- cal1, calibration: BLEED_EN high (bleed and big segment on), canaries holding 1, so that
  every canary's sink loads the rail;
- cal0, calibration with the canaries at 0 (all flipped): bleed and big segment on with no
  sink load, the lightest load with the big segment on.

Each run starts with the regulator enabled. Rail, cap, bias core and Q of every cell are
held at their state's values by .ic for the operating point and released at 0 s; QB
follows from Q. The bias values are those the start-up run settled to, and the copies'
sources are off. The runs
do not use uic: with uic the PSP devices start from their charge at 0 V on every
terminal, whatever .ic says, so the cells and the bias lose their state in the first
step. At each code one run is ret for 8 us and then, with BLEED_EN raised, cal0 for 8 us;
a second run is cal1 for 8 us.

Every state's figures come from the last microsecond of its 8 us:

| figure | what |
|---|---|
| rail_err_S_cN_mv | V(VRAIL) - V(N) in state S at code N (average) |
| drift_S_cN_mv | how far the rail moves in that microsecond (max - min) |
| icanary_cal1_cN_na | the canary row's current: the rail ammeter into sk_array in cal1 less the same in cal0 at the same code (the array and the canary row share the rail pin), that is the 16 sinks and the change of the canaries' own leakage between 1 and 0 |
| canary_q_cal1_cN_mv | the lowest Q of the 16 canaries at the end of cal1 |
| canaries_at1_cal1_cN | how many of the 16 canaries still hold 1 there |

A state holds where every cell's stored difference at its end (QB - Q for a 0, Q - QB for
a 1) is at least half the rail. No rail_err or icanary figure is printed where the rail
has moved by 0.5 mV or more in the last microsecond, where a data cell has lost its 0, or
(ret, cal0) where a canary has lost its 0.

Below the canaries' trip (code 0 at every corner) a canary cannot hold 1. There cal1 still
prints the rail it settles to and the count of canaries left at 1; a flipped canary draws
nothing from its sink, so that run ends as cal0 with the flipped canaries.

## Runs on the extracted core
The deck names every cell's Q and QB literally, once each, in the lines that check the
cells (`compose` of all 256 data cells and of the 16 canaries at the state's last point).
signoff maps such names onto the flat extracted netlist of sk_array, but not names that a
control loop builds from variables. Only Q of each cell is held for the operating points,
and QB settles from Q: each held node costs a scan of every matrix column in each Newton
step of that point (ngspice's ZeroNoncurRow).

Design run on the extracted core (sk_array from build/layout/sk_array.gds, extracted by
signoff; the regulator's leaves from their schematics), no mismatch, tt,
`signoff sim signoff/sweepkeep.toml reg --corner tt -j 1 --out build/signoff/h3_reg_tt`,
222 s of wall time on a machine shared with other simulations. An earlier run of the
deck on the schematic core (reg_tt) took 211 s.

| figure | tt, extracted |
|---|---|
| iq_na | 669.1 (the row regulator_current holds it to at most 1000) |
| rail_err_mv (start-up run, code 15) | +0.36 |
| iarray_na | 1.86 |
| itail_na, ibias_na | 226.6, 132.4 |
| ibleed_na, ibleed0_na | 709.2, 645.2 |
| istring_na, ifloor_na | 171.7, 125.3 |
| imain_ceiling_na, iboth_ceiling_na | 85.0, 239.1 |
| imain_floor_na, iboth_floor_na | 708.3, 1914.2 |
| imain0_ceiling_na, iboth0_ceiling_na | 51.1, 205.9 |

| state | code 15 | code 7 | code 0 |
|---|---|---|---|
| rail_err_ret_cN_mv | +0.36 | -1.15 | +0.40 |
| rail_err_cal0_cN_mv | -1.07 | -1.20 | -0.03 |
| rail_err_cal1_cN_mv | -3.00 | -2.47 | -0.03 |
| icanary_cal1_cN_na | 264.8 | 237.6 | 0.001 |
| canaries_at1_cal1_cN | 16 | 16 | 0 |

Every rail was static within 0.02 mV over its last microsecond. The rail errors, iq_na and
the canaries' currents agree with those of the earlier schematic run within 0.01 mV and
0.02 nA; iq_na leaves out what the array draws. The canaries' current at code 0 is that
of the flipped row.

The start-up run still takes 20 ns steps over its 40 us (2,083 points). A longer step
limit there was not tried: on this core a changed step history can stop a
run, as the note "Deadrail bench: the regulator's start-up from a dead rail" records for
its own step limit, and reg runs at tt alone, where one stop voids the row.
