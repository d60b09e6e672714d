# sweep-keep

Sweep-keep is a 16-word x 16-bit 8T SRAM macro on IHP SG13G2 (sg13_lv MOS,
1.08-1.32 V, -20 to 85 C), the frame buffer of an image-sensor chip that sleeps
between frames. It finds its own data-retention rail at power-up: a row of
weakened canary cells on the array's rail is written, the rail is stepped down a
4-bit code from 0.70 V to 0.25 V in 30 mV steps, and after each step the rail
returns to full supply and the canaries are read; the first flip is the trip,
and the array sleeps two codes above it. Its main figure is the array's
retention current at that rail: at most 150 nA at ff, 85 C.

```
 VDD ─┬─────────────────────────┬───────────────────────────────────────┐
      │ HDR_EN                  │ REG_EN BLEED_EN CAP_EN CODE[3:0]      │ VREF 0.25 V
 ┌────┴─────┐             ┌─────┴───────────────────────────────────────┴──┐
 │sk_header │             │ sk_regulator: sk_ota5t ─► pass PMOS, two segs  │
 │PMOS sw.  │             │ sk_rstring (rhigh taps) sk_bleed sk_bias       │
 │          │             │ sk_lkbias (LKB: the canaries' sink bias)       │
 └────┬─────┘             │ cap_cmim + series R_z behind the CAP_EN switch │
      └──────── VRAIL ────┴──────────────────────┬─────────────────────────┘
 A[3:0] CSEL WE RE CLK RET                       │ VARR (array rail pin)
 ┌────────────┐ WWL[16:0] RWL[16:0] ┌────────────┴─────────────────┐
 │ sk_latch + ├────────────────────►│ sk_array: 16 rows of 16 8T   │ drawn core
 │ sk_rowdec  │                     │ + canary row (16 sk_canary8t,│
 │            │                     │   each with a sink on LKB)   │
 └────────────┘                     └───┬─────────────────────┬────┘
                              WBL/WBLB x16│             RBL x16 │
 D[15:0] WE CLK RET ────────► ┌──────────┴──┐         ┌───────┴────┐
                              │ sk_wdrv x16 │  RE RET►│ sk_colrd x16├──► Q[15:0]
                              └─────────────┘         └────────────┘
 sk_ctrl (SystemVerilog): calibration search, sleep/wake sequencer, port mux;
 drives every control pin of the macro.
```

## Results

Three configurations judge the macro, and all simulate the drawn core sk_array as Magic
extracts it (capacitance only). signoff/sk_array.toml holds the core to DRC, LVS and its
own retention row. signoff/sweepkeep.toml holds the macro's rows, with the extracted
sk_array and the other blocks as xschem schematics with the models' own junction areas
("extracted core" below). signoff/crossings.toml holds the calibration step at the two
crossings where the passives sit opposite to the MOS. "CI run" is `bash .ci/run` in a
clean clone of commit 53be7fe on 8 cores. It took about 89 minutes, with one more chip
run and other design runs beside it for its first half hour, and ended in SIGNOFF PASS
for crossings and sk_array, SIGNOFF FAIL for sweepkeep and '91 passed, 1 failed'. The
one failure was the loop case ss_cold, bleed off, code 0, whose operating point held a
data cell between its states. Commit 11f9aff gives the loop bench hints for the bleed's
new nodes, and the loop figures below come from design runs of that commit at all five
corners. Its own CI run had not ended when this was written. "Design run" is `signoff
sim CONFIG BENCH --corner C` or the make target named. Every open row is in
signoff/pending with its reason.

| # | row | limit | figure | corner | netlist | run |
|---|---|---|---|---|---|---|
| 1 | function_typ | 0 bit errors | 0 | tt | extracted core | chip, CI run |
| 1 | function | 0 bit errors | 0 at every corner | all five | extracted core | chip, CI run |
| 2 | canary_margin, 10 samples | >= 40 mV | 77.5 mV at least (ff_hot, draw 10), up to 232.5; a lower bound, since no array cell loses its state down to the sweep's 0.2 V floor | all five | extracted core | drv, CI run |
| 3 | retention_current | <= 150 nA | 87.6 nA | ff_hot | extracted core | chip, CI run |
| - | retention_current_stretch | <= 80 nA | 87.6 nA, missed | ff_hot | extracted core | chip, CI run |
| 3 | array_retention_current (sk_array alone at V(15)) | <= 150 nA | 103.8 nA (1.84 tt, 0.24 ss_cold) | ff_hot, tt, ss_cold | extracted | iret, CI run |
| 4 | read_access | <= 5 ns | 2.08 ns | ss_cold | extracted core | read, CI run |
| 5 | wake_to_read | <= 150 ns | 122.1 ns (121.4-121.8 at the other corners) | ss_cold | extracted core | chip, CI run |
| 6 | read_energy per 16-bit word | <= 2 pJ | 1.51 pJ | tt | extracted core | read, CI run |
| 7 | regulator_current | <= 1000 nA | 669.4 nA | tt | extracted core | reg, CI run |
| - | loop_stability | >= 45 deg | 47.3 deg at least (ff_hot, bleed on, code 15), up to 69.5 | all five | extracted core | loop, design runs of 11f9aff |
| - | dead_rail_startup | <= 15 mV | 3.70 mV at most (ff_hot, code 15) | all five | extracted core | deadrail, CI run |
| - | cal_rail_error (signoff/crossings.toml) | <= 15 mV | 10.3 mV at most (ff_hot_wcs, code 15, canaries holding 1), 7.3 mV at ss_cold_bcs | ff_hot_wcs, ss_cold_bcs | extracted core | regcal, CI run of 11f9aff |
| - | model_agreement | <= 1 code | not measured (model bench not written) | all | - | - |
| - | logic_bench, logic_reset | 0 | 0 failures, 0 unknown output bits | - | RTL, model | rtl, CI run |
| - | flow_violations, setup and hold slack | 0, >= 0 ns | 0 violations, 4.162 ns setup (slow), 0.095 ns hold (fast) | - | routed sk_ctrl | flow, CI run |
| - | core area | reported | 4,581 um2 | - | drawn | sk_array, CI run |

The calibration in the chip runs (CI run): the canaries tripped at code 3 (tt), 5
(ss_cold), 1 (ff_hot), 3 (sf_cold) and 2 (fs_hot), so the rail slept at code 5, 7, 3, 5
and 4 (guard 2). Every dwell-end rail was within 1.3, 3.6, 5.4, 2.4 and 10.1 mV of its
code, and the hold rail within 3.2, 4.3, 5.0, 2.9 and 12.3 mV. The final-sleep array
current was 0.66 nA (tt), 0.06 (ss_cold), 87.6 (ff_hot), 0.11 (sf_cold) and 26.2 nA
(fs_hot). At fs_hot the dwell of the trip step ends 10.1 mV above V(2), as the canaries
flip and release their sinks, and the hold starts 12.3 mV above V(4). The sleep's 2 us
descent with the bleed on (344 nA there) ends above the code, and the retention load
brings the rail down slowly (note "Regulator: the bleed against the pass with the
passives opposite to the MOS").

The chip bench integrates with gear at xtrtol 14 and ramps VDD with a corner every 5 ns.
Its earlier stops ('Timestep too small') come where latches or cells regenerate: the kit's
compiled PSP and r3_cmc models have no voltage limiting, one huge Newton iterate turns into
NaN, and no shorter step recovers from it. Of the settings screened at all five corners,
only this one ran each corner to its end (note "Chip bench: the NaN stops"). The deadrail
bench starts every data cell with Q at 0.2 V for the same reason (note "Deadrail bench:
the regulator's start-up from a dead rail").

The drawn core is 86.72 x 51.19 um (4,439 um2), 4,581 um2 with its rail straps and
n-well overlap, with a 5.42 x 2.88 um cell (note "sk_array: the drawn core, first cut").
It has no DRC error in the kit's KLayout deck, matches its schematic in LVS (3,280
devices), and the project's own LU.b and wide-line spacing checks find no violation
(`make rules`, note "sk_array: LU.b and wide-line spacing, measured by the project").
The planted layout fault (a word-line contact left out of the cell) is caught by LVS, and
the planted regulator fault (the floor load's gate on the wrong bias line) by the deadrail
row at every corner (CI run). The planted logic fault (the guard added without saturation)
fails the rtl bench (CI run).

![sk_array as drawn](doc/sk_array_layout.png)

The bit cell keeps the 8T topology (a 6T core and a decoupled two-transistor read
port), but each pull-down and each access device of its core is two 0.15/0.13 gates in
series, so it has 12 transistors. A true 8T draws 179.5 nA for the 272 cells at ff_hot
and 0.36 V, over the 150 nA limit, and the stacked cell 85.7 nA (`make leak`,
schematic, nominal; note "Bit cell: stacked gates against a true 8T").

The flow's violation count leaves out the kit deck's 15 density items, which the chip's
fill takes care of (note "Logic flow: sk_ctrl through the stock ORFS flow").

### The array's own retention voltage
The drv bench's array sweep stops at 202.5 mV, and no cell of any draw loses its state
above it, so canary_margin is a lower bound. `make drvsweep` runs the same bench with the
sweep down to 2.5 mV for the row's ten draws (design run, extracted core, outside CI):

| corner | draws | array_drv_mv | canary_trip_mv | margin_mv, least |
|---|---|---|---|---|
| tt | 1-10 | 102.5-120 | 360-390 | 245 |
| ss_cold | 9 of 1-10 | 122.5-147.5 | 410-435 | 277.5 |

At ss_cold draw 10 gave no figure: the fine sweep restarted at 152.5 mV from an operating
point that had already lost a cell, and the bench then prints nothing. ff_hot, sf_cold
and fs_hot have not run yet (signoff/pending).

### Crossings
Each block's shortest bench was run once, outside CI, at the crossings of the ranges
that the five corners leave out (note "Crossings of the corner ranges"; extracted core).
The calibration step at X5 and X6, where the passives sit opposite to the MOS, is a row
of its own, cal_rail_error, which CI runs through signoff/crossings.toml:

| crossing | read: access, energy | reg in retention: iq, rail at code 15 | calibration step: worst rail error of six cases | drv: margin (2 draws) | deadrail at code 15 |
|---|---|---|---|---|---|
| X1 ss, 1.32 V, -20 C | 1.20 ns, 1.76 pJ | 569 nA, +2.3 mV | not run | 232.5 mV | not run |
| X2 ff, 1.08 V, 85 C | 1.26 ns, 1.28 pJ | 794 nA, **-32.3 mV** | **27.0 mV, fails** | 102.5 mV | **32.0 mV, fails** |
| X3 ss, 1.08 V, 85 C | 2.02 ns, 1.19 pJ | 616 nA, -10.9 mV | not run | 192.5 mV | not run |
| X4 ff, 1.32 V, -20 C | 0.83 ns, 1.89 pJ | 809 nA, +5.8 mV | not run | 162.5 mV | not run |
| X5 ff, 1.32 V, 85 C, passives wcs | 0.87 ns, 1.98 pJ | 467 nA, **+15.5 mV** | 10.3 mV (CI run of 11f9aff) | not run | not run |
| X6 ss, 1.08 V, -20 C, passives bcs | 2.08 ns, 1.20 pJ | 991 nA, -13.4 mV | 7.3 mV (CI run of 11f9aff) | not run | not run |

The regulator does not hold code 15 at X2: its main pass segments carry 485 nA into a
490 nA load there (string 262, floor 126, array 102 nA). In retention the rail settles
32 mV low and the deadrail row fails, and in the calibration step with the canaries
holding 1 the rail ends 27 mV low, so the calibration fails at that crossing too. At X5
the rail sits 15.5 mV above V(15) in retention. Neither is mended, and both are listed in
signoff/pending. In the calibration the rail holds its code at X5 and X6, since the bleed
follows what the pass leaks at the OTA's ceiling (note "Regulator: the bleed against the
pass with the passives opposite to the MOS"). The chip bench at X5 (design run,
`signoff sim signoff/crossings.toml chip --corner ff_hot_wcs`) ends every dwell within
9.5 mV of its code. Its canaries hold at every code, since their trip with nominal
devices is 240 mV there, under V(0) (drv, design run), so the search ends in cal_under
with cal_code 1. The hold then starts 47.6 mV above V(1) and the rail is still falling
through it. The 2 us descent with the bleed on ends above the code, and in
retention the string and floor sink little more than the pass leaks at the OTA's
ceiling. The function row therefore fails at X5 by its hold rule (256 bits), and this is
listed in signoff/pending. The read
energy comes to 1.98 pJ at X5 and the regulator current to 991 nA at X6, each close to a
limit that the specification sets at tt. The reg, calibration-step and deadrail figures at
X2, X5 and X6 come from runs of the present circuit. The others come from runs before the
bleed changed, which they do not see, since the bleed is off in retention and in the read
and the drv bench holds the array alone.

### Cost
Wall time of each bench in the CI run of a68986c (8 cores, nothing else running):

| bench | runs | wall time a run |
|---|---|---|
| chip | 5 corners | 37.6-40.6 min (16,093-18,186 timepoints) |
| drv | 10 samples at each of 5 corners | 0.8-1.5 min |
| loop | 4 cases at each of 5 corners | 0.2-2.3 min |
| deadrail | 2 codes at each of 5 corners, and again under the planted fault | 0.8-1.0 min |
| read | ss_cold, tt | 7.8-8.0 min |
| reg | tt | 3.7 min |
| iret (sk_array) | 3 corners | under 1 min |
| regcal (crossings) | 6 cases at each of 2 crossings | about 1 min (3.0 min for the 12 in the CI run of 53be7fe) |
| rtl | once, and again under the planted logic fault | under 1 min |
| flow | once | about 3.4 min on one core (design run; in CI it runs beside the chip corners) |

That CI run took 44.5 minutes, over the 40 that the budget sets. The CI run of 53be7fe took
about 89 minutes: its chip corners at tt, ss_cold and sf_cold ran 16,062-17,313 timepoints, as before, in 72-75 minutes
of analysis each, and a chip run of the earlier circuit on the same day also took 234 ms a
timepoint, so the machine ran at about half the speed of the earlier run. The regcal
bench adds about 3 minutes (crossings, 12 runs). The chip bench is the critical path,
over the 25 minutes a corner alone of the budget (R15). Every tolerance looser than the deck's stopped at ss_cold at
the first header pulse (note "Chip bench: the NaN stops"), so this stays open in
signoff/pending (chip_cost).

Only `signoff run` ending in SIGNOFF PASS is a sign-off; sweepkeep ends in SIGNOFF OPEN
at best, with the rows above in signoff/pending.

## Set-up and use

The project needs the machine's EDA tools on PATH: ngspice 45 (with d_cosim and
Icarus's libvvp), xschem, Icarus Verilog, Magic, netgen, KLayout, Yosys and OpenROAD with
the OpenROAD flow scripts in $FLOW_HOME, Tcl, make, the IHP SG13G2 kit under
$PDK_ROOT, and **signoff**, the sign-off command, which judges every figure
against the locked limits. Only a run whose last line is **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that all that failed is on signoff/pending.

- The main job, the whole macro with its calibration logic at the typical
  corner: `make sim BENCH=chip CORNER=tt`
- The tests, as CI runs them: `make test` (CI: `bash .ci/run`, which also
  installs Tcl and make): the measurement code's tests, the layout rule checks,
  and `signoff run` on signoff/crossings.toml, signoff/sk_array.toml and
  signoff/sweepkeep.toml

Other targets: `make netlist` (xschem leaves to build/netlist), `make rtl` (the
co-simulated logic), `make sim BENCH=NAME CORNER=NAME` (one bench at one
corner), `make check` (`signoff run`, whole, on every configuration in signoff/),
`make leak` (one cell's retention current at ff_hot, stacked against a true 8T;
outside CI), `make layout`, `make drc`, `make lvs`, `make rules` and `make png` (the
drawn core, its checks and its picture), `make rtlbench` (the logic's bench and reset
test in Icarus), `make flow` (sk_ctrl through the stock OpenROAD flow) and `make drvsweep`
(the array's own retention voltage, outside CI).

## Files

cells/ (xschem leaf cells), layout/ (the Magic Tcl script of the drawn core and the
project's KLayout rule deck), spice/ (hand-written levels above: sk_array,
sk_regulator, sk_macro), rtl/ (sk_ctrl), model/ (the real-number model of the macro's
analog side), flow/ (the OpenROAD flow's design files for sk_ctrl), tb/ (ngspice decks,
the chip bench's co-simulated host and its measurement script, and in tb/rtl/ the logic's
Icarus benches), signoff/ (the configurations, the
locked limits' copies and the pending list), scripts/ (the make targets, in Tcl),
tests/ (tests of the measurement code and of the rule checks; cases/ holds their
inputs, faults/ the planted faults), doc/
(the block interfaces, the design review table, design notes in notes/).
