# sweep-keep datasheet

## The IP
Sweep-keep is a 16-word x 16-bit 8T SRAM macro on IHP SG13G2, built from sg13_lv MOS
for a supply of 1.08-1.32 V and a junction temperature of -20 to 85 C. It is the frame
buffer of an image-sensor chip that sleeps between frames. At power-up it finds its own
data-retention rail with a row of 16 weakened canary cells on the array's rail, and it
sleeps two codes above the rail at which the first canary fails.

The macro holds the bit-cell array sk_array (16 rows and the canary row, the drawn
core), the row decoder with its input latches, 16 write drivers, 16 single-ended column
reads, a PMOS power header and the retention regulator. The regulator is a five-transistor
OTA with a PMOS input pair driving a segmented PMOS pass device, with an rhigh string for
its feedback tap, a switched bleed that follows what the pass leaks at the OTA's ceiling,
and a switched cap_cmim on the rail. The calibration
search and the sleep and wake sequencer are the SystemVerilog block sk_ctrl, which drives
every control pin of the macro.

| item | value |
|---|---|
| organisation | 16 words x 16 bits, one port |
| bit cell | 8T topology with stacked core gates, 12 transistors, 5.42 x 2.88 um |
| core area | 4,581 um2 (86.72 x 51.19 um drawn, with rail straps and n-well overlap) |
| supply | VDD 1.08-1.32 V, VSS 0 V |
| temperature | -20 to 85 C |
| retention rail | V(c) = 0.25 V + c x 30 mV, code c = 0 to 15 (0.25-0.70 V) |
| reference | VREF 0.25 V |
| logic clock | 50 MHz (20 ns) for sk_ctrl, with one CLK pulse an access |

## Pins
The pins of sk_macro are listed below. Every control is a VDD-level logic signal,
asserted high. Buses are written with the bit number after the name (A3..A0) in the
netlists.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08-1.32 V and ground |
| VREF | input | 0.25 V reference of the regulator, through a source resistance |
| CLK | input | access clock, with the input latches transparent while it is low |
| A3..A0 | input | word address |
| CSEL | input | selects the canary row (A is then ignored) |
| WE, RE | input | write and read enables, sampled by the input latches |
| D15..D0 | input | write data |
| Q15..Q0 | output | read data, held while CLK is low and under RET |
| RET | input | retention: every word line low, bitlines parked at 0 V, precharge off |
| HDR_EN | input | header on: VRAIL at VDD |
| REG_EN | input | regulator and canary sink bias on |
| BLEED_EN | input | bleed and the big pass segment on |
| CAP_EN | input | rail cap switched onto VRAIL |
| CODE3..CODE0 | input | retention rail code c |
| VRAIL | inout | the array rail, from the header or the regulator |
| VARR | inout | the array's own rail pin, joined to VRAIL outside the macro |

The ports of each block are given in the interface document ("sweep-keep: block
interfaces and timing", section "Ports").

## Modes
| mode | RET | HDR_EN | REG_EN | BLEED_EN | CAP_EN | rail |
|---|---|---|---|---|---|---|
| active (read, write) | 0 | 1 | 1 | 0 | 0 | VDD through the header |
| calibration step, descent and dwell | 1 | 0 | 1 | 1 | 1 | V(c), c = 15 down to the trip |
| calibration read | 0 | 1 | 1 | 1 | 0 | VDD through the header |
| sleep | 1 | 0 | 1 | 1, then 0 | 1 | V(cal_code) from the regulator |
| reset, before calibration | 1 | 0 | 0 | 0 | 0 | not driven |

A calibration that ends with cal_over set (the canaries fail at code 15) keeps the
header on in sleep, and the array is then held at VDD.

## Sequences
All counts are cycles of the 50 MHz logic clock and parameters of sk_ctrl.

### Power-up calibration
1. After reset, cal_en starts the calibration. The regulator is enabled at code 15.
2. Pump: 14 pulses of header on with the cap out (2 cycles) and then header off with
   the cap in (10 cycles). The header and the cap switch are never closed together.
3. Precharge: the regulator holds code 15 with the bleed and the cap in for 250 cycles
   (5 us).
4. Canary write: the cap is switched out, the header turns on, RET falls and the
   canary row is written to FFFF.
5. Each step, from c = 15 down: RET rises, the header turns off and the cap is switched
   in at code c. The rail descends for 100 cycles and dwells for 100 cycles (2 us each).
   Then the cap is switched out, the header turns on, RET falls and the canary row is
   read one cycle later.
6. The first step whose canary word is not FFFF sets trip_code = c and
   cal_code = min(15, c + guard). With no failure down to code 0, cal_under is set and
   cal_code = max(0, guard - 1).
7. Park: the canary row is written to 0000, so that the canary sinks draw no current in
   sleep. The regulator then charges the cap to V(cal_code) for 250 cycles, the bleed
   turns off, and cal_done and ready rise.

The bleed stays on from the precharge to the end of the park. With the big pass segment
it carries the canaries' sinks through every step.

### Write and read
In active mode an access is requested on the user port with we or re. sk_ctrl sets up
the address and data while CLK is low and raises CLK for one cycle one cycle later. The
word line is CLK AND row AND WE (or RE). The write drivers drive WBL = D and WBLB = not D
while CLK and WE are high. On a read the column reads sense RBL while CLK is high and load
their output latches, and sk_ctrl samples Q on the falling edge of CLK. Q then holds
until the next read.

### Sleep
A sleep request in active mode raises RET, turns the header off, switches the cap in and
sets the regulator to cal_code with the bleed on for 100 cycles (2 us). The bleed then
turns off and the rail settles for 150 cycles (3 us) before the hold starts. The array
holds its data at V(cal_code) until a wake request.

### Wake
A wake request switches the cap out. One cycle later the header turns on, RET falls and
ready rises. The header restores the rail within 11 ns at ss_cold, and no word line
opens earlier than two cycles after the header turns on.

## Results
Each figure below names the run that made it. "CI run" is the CI check (`signoff run` on
the three configurations) of commit 53be7fe, in which one loop case gave no figure (see
loop_stability). "Design run" is one bench run by `signoff sim` or by the make
target named. "Extracted core" means sk_array as extracted by Magic (capacitance only)
with the other blocks as xschem schematics with the models' junction areas. The corners
are tt, ss_cold (ss, 1.08 V, -20 C), ff_hot (ff, 1.32 V, 85 C), sf_cold and fs_hot.

| # | row | limit | figure | corner | netlist | run |
|---|---|---|---|---|---|---|
| 1 | function_typ: calibration, 16-word write, 5 us hold, read back | 0 bit errors | 0 | tt | extracted core | chip, CI run |
| 1 | function, the same at every corner | 0 bit errors | 0 at every corner | all five | extracted core | chip, CI run |
| 2 | canary_margin: canary trip above the highest array-cell retention voltage, 10 draws | >= 40 mV | 77.5 mV at least (ff_hot, draw 10), up to 232.5 mV, a lower bound because no array cell loses its state above the sweep's 0.2 V floor | all five | extracted core | drv, CI run |
| 3 | retention_current: array and canary at the calibrated rail | <= 150 nA | 87.6 nA | ff_hot | extracted core | chip, CI run |
| - | retention_current_stretch | <= 80 nA | 87.6 nA, missed | ff_hot | extracted core | chip, CI run |
| 3 | array_retention_current: sk_array alone at V(15) | <= 150 nA | 103.8 nA (1.84 nA at tt, 0.24 nA at ss_cold) | ff_hot, tt, ss_cold | extracted | iret, CI run |
| 4 | read_access: clock edge to data out | <= 5 ns | 2.08 ns | ss_cold | extracted core | read, CI run |
| 5 | wake_to_read: wake edge to the first correct read | <= 150 ns | 122.1 ns (121.4-121.8 ns at the other corners) | ss_cold | extracted core | chip, CI run |
| 6 | read_energy per 16-bit word | <= 2 pJ | 1.51 pJ | tt | extracted core | read, CI run |
| 7 | regulator_current in retention, string included | <= 1000 nA | 669.4 nA | tt | extracted core | reg, CI run |
| - | loop_stability: phase margin, bleed on and off, codes 0 and 15 | >= 45 deg | 47.3 deg at least (ff_hot, bleed on, code 15), up to 69.5 deg | all five | extracted core | loop, design runs of 11f9aff (in the CI run of 53be7fe the case ss_cold, bleed off, code 0 gave no figure, for want of hints for the bleed's new nodes) |
| - | dead_rail_startup: rail error after start-up from a dead rail | <= 15 mV | 3.70 mV at most (ff_hot, code 15) | all five | extracted core | deadrail, CI run |
| - | cal_rail_error: rail at the end of a calibration step against V(code) | <= 15 mV | 10.3 mV at most (ff_hot_wcs), 7.3 mV at ss_cold_bcs | the two crossings | extracted core | regcal, CI run of 11f9aff |
| - | model_agreement: the model's chosen code against the transistor trip | <= 1 code | not measured, since the model bench is not written | all | - | - |
| - | logic_bench and logic_reset | 0 failures, 0 unknown bits | 0 failures, 0 unknown output bits | - | RTL, model | rtl, CI run |
| - | flow_violations, setup slack and hold slack | 0, >= 0 ns, >= 0 ns | 0 violations, 4.162 ns setup (slow), 0.095 ns hold (fast) | - | routed sk_ctrl | flow, CI run |
| - | core area | reported | 4,581 um2 | - | drawn | sk_array, CI run |

The specification names row 7 on the schematic. The regulator is simulated as a
schematic there, with the extracted core as its load. The CI run ended in SIGNOFF PASS
for crossings and sk_array and SIGNOFF FAIL for sweepkeep, whose only failure off the
pending list was the loop case named above. The model bench is not written, and the
array's own retention voltage, the crossings of the corner ranges that were not run or
that fail (the note "Crossings of the corner ranges") and the cost of the chip bench
(72-75 minutes of analysis a corner in that CI run) stay open.

## Calibration over corners and mismatch
The chip runs calibrate with nominal devices, one run a corner, with guard 2. The drv
runs hold sk_array alone as under RET and give the canary trip for the row's ten
mismatch draws at each corner, in 5 mV steps. The array's own retention voltage in the
drv runs is a lower bound, because no cell lost its state down to the sweep's floor of
202.5 mV. `make drvsweep` takes the same sweep down to 2.5 mV for the same ten draws (design
run, extracted core). It has run at tt and ss_cold; at ss_cold draw 10 gave no figure,
because the fine sweep restarted at 152.5 mV from an operating point that had already
lost a cell.

| corner | chip trip_code (V) | chip cal_code (V) | canary_trip_mv, 10 draws | array_drv_mv, drv floor | margin_mv, least | array retention voltage, `make drvsweep` |
|---|---|---|---|---|---|---|
| tt | 3 (0.34) | 5 (0.40) | 360-390 | 202.5 (floor) in all | 157.5 | 102.5-120 mV, draws 1-10 |
| ss_cold | 5 (0.40) | 7 (0.46) | 410-435 | 202.5 (floor) in all | 207.5 | 122.5-147.5 mV, 9 of draws 1-10 |
| ff_hot | 1 (0.28) | 3 (0.34) | 280-315 | 202.5 (floor) in all | 77.5 | not run yet |
| sf_cold | 3 (0.34) | 5 (0.40) | 350-375 | 202.5 (floor) in all | 147.5 | not run yet |
| fs_hot | 2 (0.31) | 4 (0.37) | 340-370 | 202.5 (floor) in all | 137.5 | not run yet |

Chip and drv columns: CI run, extracted core. In the chip runs every dwell-end rail was
within 1.3 (tt), 3.6 (ss_cold), 5.4 (ff_hot), 2.4 (sf_cold) and 10.1 mV (fs_hot) of its
code, and the hold rail within 3.2, 4.3, 5.0, 2.9 and 12.3 mV of V(cal_code). A chip trip
at code c means that the canaries held at V(c + 1) and failed at V(c). That interval
overlaps the spread of the drv trips at four corners and touches it at fs_hot, where the
canaries held at 0.34 V, the lowest drv trip there. At ss_cold the canaries take 650-848 ns to flip one code
below their trip, which is more than a third of the 2 us dwell (drv, CI run).

The three plots below were made from the CI run of a68986c, with the earlier bleed (17
bias units). In the CI run of 53be7fe the tt trip is at code 3 and cal_code 5, and fs_hot
sleeps at code 4 with 26.2 nA.

![Rail of the chip run at tt](plot_calibration.png)

The rail of the tt chip run over the whole run, with the code of each dwell end, the
trip at code 4 and the hold at cal_code 6 (CI run of a68986c, chip bench at tt, extracted
core with sk_array extracted and the other blocks schematic). The rail is at VDD wherever
the header is on, in the power-up pump, at the canary read after each step and in the
active phase with the writes and reads.

![Canary trip and array retention voltage](plot_canary_margin.png)

The canary trip and the array's retention voltage for the ten mismatch draws at each
corner, with the sleep rail V(cal_code) of each corner's chip run (drv and chip benches,
CI run of a68986c, extracted core with sk_array extracted and the other blocks
schematic). The open markers sit at the sweep's floor, so each margin is a lower bound.

## Crossings of the corner ranges
The five corners pair ff with the passives (rhigh, rppd, cap_cmim) at bcs and ss with
them at wcs. The calibration step is also judged with the passives opposite to the MOS,
at ff_hot_wcs (ff, 1.32 V, 85 C, passives wcs) and ss_cold_bcs (ss, 1.08 V, -20 C,
passives bcs), by the row cal_rail_error of signoff/crossings.toml. The regcal bench
holds the regulator with the extracted array through one step, from one code above, with
BLEED_EN high for 4 us, and the rail must end within 15 mV of V(code) at codes 0, 6 and
15 with the canaries holding 1 or flipped.

| crossing | calibration step, worst rail error | regulator in retention at code 15 | run |
|---|---|---|---|
| ff_hot_wcs | 10.3 mV (code 15, canaries holding 1) | 467 nA, +15.5 mV, over the 15 mV of the hold; in the chip run the hold at cal_code 1 starts 47.6 mV high, and the function fails there | CI run of 11f9aff (regcal), design run (reg) |
| ss_cold_bcs | 7.3 mV (code 15, canaries holding 1) | 991 nA, -13.4 mV | CI run of 11f9aff (regcal), design run (reg) |
| ff, 1.08 V, 85 C, passives bcs | 27.0 mV (code 15, canaries holding 1), the calibration fails | 794 nA, -32.3 mV, and the deadrail row fails (32.0 mV) | design runs |

The bleed follows the current that the pass leaks at the OTA's ceiling, by MOS corner
and VDD. It sinks 151 nA at ss_cold, 258 nA at tt, 705 nA at ff_hot, 703 nA at
ff_hot_wcs and 271 nA at ss_cold_bcs with the rail at 0.70 V (DC, schematic, design
run). At ff, 1.08 V, 85 C the main pass segments cannot source the code-15 load, so the
regulator does not hold code 15 there in retention or in the calibration. Both are open
(signoff/pending). The other crossings and the chip run at ff_hot_wcs are in the note
"Crossings of the corner ranges".

## Retention current
The final-sleep current of the array with its canary row, read at VARR over the last
1 us of each chip run, with the clock stopped and the rail at V(cal_code):

| corner | cal_code | final-sleep rail | iret_na |
|---|---|---|---|
| tt | 5 | 399.3 mV | 0.66 nA |
| ss_cold | 7 | 456.9 mV | 0.06 nA |
| ff_hot | 3 | 336.6 mV | 87.6 nA |
| sf_cold | 5 | 398.5 mV | 0.11 nA |
| fs_hot | 4 | 369.1 mV | 26.2 nA |

Chip bench, CI run of 53be7fe, extracted core, nominal devices. The regulator's own
current in retention is 669.4 nA at tt and code 15 (reg bench, CI run).

![Retention current by corner](plot_retention_current.png)

The retention current of each corner's chip run in the final sleep, on a log scale, with
the 150 nA limit and the 80 nA stretch (chip bench, CI run of a68986c, extracted core
with sk_array extracted and the other blocks schematic).

## The bit cell
The bit cell keeps the 8T topology, a 6T core on VRAIL and a decoupled two-transistor
read port on RBL. It differs from a true 8T in one point. Each pull-down and each write
access device of the core is two 0.15/0.13 um gates in series, so the cell has 12
transistors. In retention the middle node of an off pair rises a few tens of mV, and the
pair passes about half the current of one device. A longer single NMOS does not help on
sg13_lv, since its off current grows with L.

| cell | array retention current, 272 cells, ff_hot, 0.36 V | at 0.30-0.45 V |
|---|---|---|
| sk_cell8t, stacked 0.15/0.13 pairs | 85.7 nA | 83.8-88.3 nA |
| true 8T, NMOS 0.15/0.13 | 179.5 nA, over the 150 nA limit | 170.3-193.1 nA |
| true 8T, NMOS 0.15/0.25 | 948.1 nA | 909.4-1003.0 nA |

Design run `make leak`, schematic, nominal devices, one cell at ff_hot scaled to 272
cells. The stacked cell also misses the 80 nA stretch by 4-8 nA, and a lower rail does
not close that gap, because the current rises only 5 % from 0.30 to 0.45 V.

## Layout
![sk_array as drawn](sk_array_layout.png)

The drawn core sk_array with its canary row, 86.72 x 51.19 um (`make png`, drawn). It
has no DRC error in the kit's KLayout deck and matches its schematic in LVS with 3,280
devices (CI run of a68986c). The project's own LU.b and wide-line spacing checks find no
violation (`make rules`).

## Plots
The plots above are made by `make plots`, which runs scripts/plots.tcl on a signoff run
folder (RUN, by default build/signoff/sweepkeep after `make check`). It reads the tt
chip run's chip_wave.txt and run.log, each corner's chip post.log and the drv run.log of
draws 1-10 at each corner. `make plots DRVSWEEP=build/drvsweep` takes the drv draws from
the `make drvsweep` runs instead. The script writes each plot as an SVG into build/plots
and converts it to PNG with ImageMagick. A missing or garbled input stops it with a
non-zero exit before any plot in doc/ is replaced. The plots in this document were made
from the CI run of a68986c.
