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
 └────┬─────┘             │ cap_cmim + series R_z behind the CAP_EN switch │
      └──────── VRAIL ────┴──────────────────────┬─────────────────────────┘
 A[3:0] CSEL WE RE CLK RET                       │ VARR (array rail pin)
 ┌────────────┐ WWL[16:0] RWL[16:0] ┌────────────┴─────────────────┐
 │ sk_latch + ├────────────────────►│ sk_array: 16 rows of 16 8T   │ drawn core
 │ sk_rowdec  │                     │ + canary row (16 sk_canary8t)│
 └────────────┘                     └───┬─────────────────────┬────┘
                              WBL/WBLB x16│             RBL x16 │
 D[15:0] WE CLK RET ────────► ┌──────────┴──┐         ┌───────┴────┐
                              │ sk_wdrv x16 │  RE RET►│ sk_colrd x16├──► Q[15:0]
                              └─────────────┘         └────────────┘
 sk_ctrl (SystemVerilog): calibration search, sleep/wake sequencer, port mux;
 drives every control pin of the macro.
```

## Results

RESULTS_TABLE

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
tests/ (tests of the measurement code; cases/ holds their inputs), docs/
(interfaces, the review table, design notes), doc/ (the second review's cases).
