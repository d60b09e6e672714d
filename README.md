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

Figures of this state, all on the schematic (leaf netlists from xschem, with the
models' own junction areas and estimated wire loads; nothing is drawn or extracted
yet). "CI run" is `signoff run signoff/sweepkeep.toml` in a clean clone
(`bash .ci/run`) in this session, of commit fc54167, which has this state's circuits,
benches and pending keys, except the reg bench: a later commit puts its canary row in
the macro's retention state (at 0, sinks on the regulator's LKB), after which a design
run at tt gave the same regulator_current, 681.7 nA, and 0.95 nA of array current
(1.96 nA before); the other later commits change the docs and the pending reasons only;
"design run" is `signoff sim
signoff/sweepkeep.toml BENCH --corner C` during the design. Rows marked extracted in
the specification are judged on the schematic until the core is drawn. Every open row
is in signoff/pending with its reason.

| # | row | limit | figure | corner | netlist | run |
|---|---|---|---|---|---|---|
| 1 | function_typ: calibration, 16-word write, 5 us hold, read back | 0 bit errors | not measured: the run stops ('Timestep too small') at 48.59 us in the descent to code 6, after the steps from code 15 to 7 read the canary word ffff; the dwell-end rail sat 47 mV (code 15) to 8 mV (code 8) under its code (read from a design run's waveform, which stops at the same point), which the bench counts as 256 errors | tt | schematic | chip, CI run |
| 1 | function, every corner | 0 bit errors | not met: tt as above; ff_hot stops at 51.39 us, sf_cold at 46.44 us (mid-descent); ss_cold and fs_hot ran to the end: trip_code 7 / 4, cal_code 9 / 6, all 16 words read back right after the 5 us hold, but 256 errors by the dwell-end rule (rail up to 69 mV under code 15 at ss_cold, 23 mV under code 7 at fs_hot); dwell-end rail errors down to -106 mV (ff_hot) and -161 mV (sf_cold), read from design runs' waveforms that stop at the same points | all five | schematic | chip, CI run |
| 2 | canary_margin: canary trip above the highest array retention voltage, 10 samples | >= 40 mV | met as a bound: 117.5 mV at least (ff_hot); 172.5 fs_hot, 187.5 sf_cold, 192.5 tt, 242.5 ss_cold at least; canary trip 320-465 mV; the array keeps its state down to the sweep's 0.2 V floor, which stands for array_drv_mv | all five | schematic | drv, CI run |
| 3 | retention_current at the calibrated rail | <= 150 nA | not measured: the ff_hot run stops at 51.39 us, before its calibration ends | ff_hot | schematic (extracted wanted) | chip, CI run |
| - | retention_current_stretch | <= 80 nA | not measured, as above | ff_hot | schematic | chip, CI run |
| 4 | read_access, clock edge to Q | <= 5 ns | 1.83 ns (1.11 at tt) | ss_cold | schematic (extracted wanted) | read, CI run |
| 5 | wake_to_read | <= 150 ns | not met: 242.1 ns (241.5 at fs_hot) | ss_cold | schematic | chip, CI run |
| 6 | read_energy per 16-bit word | <= 2 pJ | 1.33 pJ (1.05 at ss_cold) | tt | schematic (extracted wanted) | read, CI run |
| 7 | regulator_current in retention, string and canary bias included | <= 1000 nA | 681.7 nA | tt | schematic | reg, CI run |
| - | loop_stability, phase margin | >= 45 deg | not measured (loop bench not written) | all | - | - |
| - | dead_rail_startup, rail error | <= 15 mV | not measured (deadrail bench not written) | all | - | - |
| - | model_agreement | <= 1 code | not measured (model not written) | all | - | - |
| - | logic_bench, logic_reset | 0 | not measured (rtl bench not written) | - | - | - |
| - | flow_violations, flow setup and hold slack | 0, >= 0 ns | not measured (flow script not written) | - | - | - |
| - | core_area (stretch) | reported | not drawn | - | - | - |

Canary (drv, CI run, 10 samples a corner): first flip one code below the trip 73-103 ns
after the rail arrives at ff_hot, 134-214 tt, 120-260 sf_cold, 199-284 fs_hot and
235-370 ns at ss_cold, where the worst sample is over the 333 ns (a third of the dwell)
that the architecture's budget asks; sk_lkbias draws 11-52 nA by corner.

Chip bench cost (R9): 100 us simulated with a 20 ns step limit. In the CI run (eight
runs sharing eight cores) the tt run reached its stop at 48.59 us after 15,292 timepoints and 2,119 s of analysis (ff_hot: 15,467 and 2,098 s to 51.39 us);
the pump and the first step (14.3 us) take about 17 minutes, the steps about 1.8
simulated us a minute, and the writes and reads about 0.1. That is several times the
20-minute aim a corner. The macro has 4,211 transistors, of which the array is 3,264
(stacked 12-transistor cells and canaries), against the 2,500 the budget assumed.

The same CI run: ss_cold and fs_hot took 34,258 and 36,157 timepoints and 4,432 s and
4,654 s of analysis for the whole 100 us; their hold rails were 5.4 and 2.1 mV from
V(cal_code), column 0's write and read bitlines 0.0 mV in the hold, and the array's rail
current in the final sleep 0.032 nA (ss_cold, 0.518 V) and 26.9 nA (fs_hot, 0.428 V).
The CI run ended in SIGNOFF OPEN and '39 passed, 0 failed'.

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
corner), `make check` (`signoff run`, whole, on every configuration in signoff/).

## Files

cells/ (xschem leaf cells), spice/ (hand-written levels above: sk_array,
sk_regulator, sk_macro), rtl/ (sk_ctrl), tb/ (ngspice decks, the chip bench's
co-simulated host and its measurement script), signoff/ (the configuration, the
locked limits' copy and the pending list), scripts/ (the make targets, in Tcl),
tests/ (tests of the measurement code; cases/ holds their inputs), doc/
(the block interfaces, the design review table, design notes in notes/).
