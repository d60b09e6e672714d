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

All figures are on the schematic: xschem leaf netlists with the models' own junction
areas and estimated wire loads. Nothing is drawn or extracted yet, so the rows that the
specification judges extracted are judged on the schematic until the core is drawn.
"CI run" is `bash .ci/run` (`signoff run signoff/sweepkeep.toml`, whole) in a clean
clone of commit c75e174, on 8 cores, which took 67 minutes and ended in
SIGNOFF OPEN and '47 passed, 0 failed'; the commits after it change docs and
comments only (the reg deck's header moved to a note, after which a design run at tt
gave the same iq_na, 669.1 nA). "Design run" is `signoff sim signoff/sweepkeep.toml BENCH
--corner C`. Every open row is in signoff/pending with its reason.

| # | row | limit | figure | corner | netlist | run |
|---|---|---|---|---|---|---|
| 1 | function_typ | 0 bit errors | 0 | tt | schematic | chip, CI run |
| 1 | function | 0 bit errors | 0 at tt, ff_hot, sf_cold and fs_hot; not measured at ss_cold (run stops at 41 ns) | all five | schematic | chip, CI run |
| 2 | canary_margin, 10 samples | >= 40 mV | 82.5 mV at least (ff_hot); 142.5 fs_hot, 157.5 sf_cold, 167.5 tt, 222.5 ss_cold; canary trip 285-440 mV; a lower bound, since no array cell loses its state down to the sweep's 0.2 V floor | all five | schematic | drv, CI run |
| 3 | retention_current | <= 150 nA | 87.5 nA | ff_hot | schematic | chip, CI run |
| - | retention_current_stretch | <= 80 nA | 87.5 nA, missed | ff_hot | schematic | chip, CI run |
| 4 | read_access | <= 5 ns | 1.84 ns | ss_cold | schematic | read, CI run |
| 5 | wake_to_read | <= 150 ns | not measured at ss_cold (run stops at 41 ns); 121.4-121.8 ns at the other corners | ss_cold | schematic | chip, CI run |
| 6 | read_energy per 16-bit word | <= 2 pJ | 1.33 pJ | tt | schematic | read, CI run |
| 7 | regulator_current | <= 1000 nA | 669.1 nA | tt | schematic | reg, CI run |
| - | loop_stability | >= 45 deg | not measured (loop bench not written) | all | - | - |
| - | dead_rail_startup | <= 15 mV | not measured (deadrail bench not written) | all | - | - |
| - | model_agreement | <= 1 code | not measured (model not written) | all | - | - |
| - | logic_bench, logic_reset | 0 | not measured (rtl bench not written) | - | - | - |
| - | flow_violations, setup and hold slack | 0, >= 0 ns | not measured (flow script not written) | - | - | - |
| - | core_area (stretch) | reported | not drawn | - | - | - |

The calibration in the chip runs (CI run): the canaries tripped at code 4 (tt and
sf_cold), 1 (ff_hot) and 3 (fs_hot), so the rail slept at code 6, 3, 6 and 5 (guard 2).
Every dwell-end rail was within 2.4 mV (tt), 5.5 mV (ff_hot), 7.8 mV (sf_cold) and
4.1 mV (fs_hot) of its code, and the hold rail within 1.2, 4.6, 2.1 and 2.2 mV. The
final-sleep array current was 0.48 nA (tt), 87.5 (ff_hot), 0.14 (sf_cold) and 26.5 nA
(fs_hot). The ss_cold run stops with 'Timestep too small' in the VDD ramp (note "Chip
bench: the ss_cold run stops in the power-up ramp").

The bit cell keeps the 8T topology (a 6T core and a decoupled two-transistor read
port), but each pull-down and each access device of its core is two 0.15/0.13 gates in
series, so it has 12 transistors. A true 8T draws 179.5 nA for the 272 cells at ff_hot
and 0.36 V, over the 150 nA limit, and the stacked cell 85.7 nA (`make leak`,
schematic, nominal; note "Bit cell: stacked gates against a true 8T").

Chip bench cost, CI run (eight runs sharing eight cores):

| corner | simulated | timepoints | analysis time |
|---|---|---|---|
| tt | 81.7 us | 19,327 | 2,870 s |
| ff_hot | 94.1 us | 20,862 | 3,113 s |
| sf_cold | 81.7 us | 19,142 | 2,828 s |
| fs_hot | 85.8 us | 19,951 | 2,990 s |
| ss_cold | 0.04 us (stops) | 41 | - |

The 16 writes and the 16 reads take about 4,400 timepoints each, close to half of the
run (tt). That is over the 25 minutes a corner alone that the review asks (R15).

Wall time of each bench in the CI run, with every core busy:

| bench | runs | wall time a run |
|---|---|---|
| chip | 5 corners | 47-52 min (ss_cold stops after 47 s) |
| drv | 10 samples at each of 5 corners | 3.5-5 min at tt, ff_hot and fs_hot; 5-7.5 min sf_cold; 5.5-10 min ss_cold |
| read | ss_cold, tt | 9-10 min |
| reg | tt | 4 min |

Only `signoff run` ending in SIGNOFF PASS is a sign-off; this state ends in SIGNOFF
OPEN at best, with the rows above in signoff/pending.

## Set-up and use

The project needs the machine's EDA tools on PATH: ngspice 45 (with d_cosim and
Icarus's libvvp), xschem, Icarus Verilog, Tcl, make, the IHP SG13G2 kit under
$PDK_ROOT, and **signoff**, the sign-off command, which judges every figure
against the locked limits. Only a run whose last line is **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that all that failed is on signoff/pending.

- The main job, the whole macro with its calibration logic at the typical
  corner: `make sim BENCH=chip CORNER=tt`
- The tests, as CI runs them: `make test` (CI: `bash .ci/run`, which also
  installs Tcl and make)

Other targets: `make netlist` (xschem leaves to build/netlist), `make rtl` (the
co-simulated logic), `make sim BENCH=NAME CORNER=NAME` (one bench at one
corner), `make check` (`signoff run`, whole, on every configuration in signoff/),
`make leak` (one cell's retention current at ff_hot, stacked against a true 8T;
outside CI).

## Files

cells/ (xschem leaf cells), spice/ (hand-written levels above: sk_array,
sk_regulator, sk_macro), rtl/ (sk_ctrl), tb/ (ngspice decks, the chip bench's
co-simulated host and its measurement script), signoff/ (the configuration, the
locked limits' copy and the pending list), scripts/ (the make targets, in Tcl),
tests/ (tests of the measurement code; cases/ holds their inputs), doc/
(the block interfaces, the design review table, design notes in notes/).
