sweep-keep: design review
=========================

This table holds every fault that the design reviews found, with its failing
case, its severity, the fix or the reason for none, the test or run that covers
it, and its result. R1-R11 come from the review of the plan, R12-R21 from the
review of the first landed circuit, S1-S3 from a second reading of the plan, and C1
from the crossing runs.
A result names the run that made it and its netlist, and an open row names the
part of the work that brings its result.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 18 18

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Result
   * - R1
     - Under RET the word lines are low and RBL is parked at 0 V, so every
       canary read returns a constant and calibration ends in cal_over or
       cal_under at every corner.
     - high
     - Each step ends with the header on, RET off, one precharge and the read.
       RET goes on again before the header turns off.
     - The chip bench prints each step's canary word. The rtl bench asserts RET
       low at every read.
     - Canary word ffff read at every step down to the trip at all five
       corners, with RET low before each read (chip, CI run of a68986c,
       extracted core). The rtl bench finds RET low at all 210 canary reads and
       high at all 162 dwells of its cases (rtl, design run).
   * - R2
     - Floating write bitlines hold the last word written. In sleep a cell that
       holds the opposite bit sees a 0 V bitline through its access device,
       which costs 20-25 mV of retention voltage that the canaries do not see.
     - medium
     - sk_wdrv takes RET and parks WBL and WBLB at 0 V in the dwell and in
       sleep. The leakage budget counts that access device.
     - The chip bench's last user word complements the canary columns and the
       bench prints column 0's bitlines in the hold. drv runs with the
       bitlines parked.
     - Built. Column 0's bitlines within 0.01 mV of 0 V in the hold at all five
       corners (chip, CI run of a68986c, extracted core).
   * - R3
     - One code below its static trip a canary may take 10-100 us to flip, so
       a fixed dwell reads the trip several codes low and the static model
       disagrees.
     - high
     - The canary carries a biased current sink so that it flips decisively.
       The dwell and descent counts are sized at the slowest corner.
     - drv measures the canary trip with the logic's step, dwell and restore.
       model_agreement at every corner.
     - canary_margin met with at least 77.5 mV and a trip of 280-435 mV (drv,
       CI run of a68986c, extracted core, 10 samples a corner). One code below
       the trip the first flip takes 163-848 ns; the ss_cold flips (650-848 ns)
       are over a third of the 2 us dwell and well inside the dwell.
   * - R4
     - cal_over left the rail at 0.70 V where a canary had just failed, and
       cal_under with guard 0 gave code -1.
     - medium
     - cal_over sleeps with the header on. cal_under takes max(0, guard - 1).
     - rtl bench cases with a failure at code 15, no failure, and guard 0 to 3.
     - Built in sk_ctrl. The rtl bench's cases pass: cal_over with cal_code 15
       and cal_under with max(0, guard - 1) for guard 0 to 3 (rtl, design run);
       the planted fault without the saturation fails them.
   * - R5
     - The rail error at code 15 is the OTA's gate swing over its loop gain,
       17-28 mV at ff_hot with a gain of 50, over the 15 mV row.
     - medium
     - OTA gain of at least 150 at code 15 and light load, with the operating
       point kept below the ceiling.
     - deadrail bench at code 15, every corner.
     - Met. Rail error after a dead-rail start 0.23-3.74 mV at code 15 and
       0.01-1.20 mV at code 0 over the five corners (deadrail, design runs,
       schematic; note "Deadrail bench: the regulator's start-up from a dead
       rail"). The OTA gain at code 15 is 107 at tt and 88 at ff_hot (reg,
       design runs), under the 150 aimed at.
   * - R6
     - One bias net for the PMOS tail and the NMOS bleed makes either the bleed
       or the tail draw tens of microamps. The rail collapses in every descent
       or the regulator current row fails.
     - high
     - sk_bias gives IBP and IBN from separate branches.
     - The reg bench prints the tail and bleed currents at every corner.
     - Tail 226.6 nA and bleed 709.2 nA at tt (reg, CI run). Tail 207.1 and
       229.7 nA, bleed 636 and 722 nA at ss_cold and ff_hot (reg, design runs).
   * - R7
     - Dropping about 0.8 uA of bleed lifts the rail by 15-30 mV, which decays
       slowly, so the canary is judged a code high and one guard code is spent.
     - medium
     - A settle count after bleed-off, with the rail within 5 mV, before the
       dwell and the hold.
     - The chip bench prints the rail error at each dwell end. The loop bench
       has a bleed-off step.
     - The settle count now stands in the sleep only; the search keeps the
       bleed on (R12). Dwell-end rail within 2.4, 5.5, 7.8 and 4.1 mV of its
       code at tt, ff_hot, sf_cold and fs_hot (chip, CI run); ss_cold stops at
       41 ns. The loop with the bleed on has at least 46.8 deg of phase margin
       (loop, design runs); no bleed-off step was run.
   * - R8
     - Address and data move just after the edge that opens the word line.
       The old row's word line pulses, precharge fights a word line still high,
       and Q changes as it is sampled.
     - high
     - Input latches transparent while CLK is low, precharge from a delayed
       clock, an output latch that loads only on reads, and sk_ctrl samples Q
       on the falling edge.
     - The read bench with back-to-back row changes and complementary data.
     - 0 read errors at tt, ss_cold and sf_cold (read, design runs).
   * - R9
     - Each step fell from full supply through the bleed, about 26 us a step and
       0.75-3 h a corner, far beyond the CI budget.
     - high
     - The rail cap sits behind CAP_EN and is charged once at power-up, so each
       step moves it by one code. The logic's clock runs inside XSPICE and the
       macro's CLK toggles only on accesses.
     - The chip bench's simulated time, timepoints and wall time recorded in the
       README at every corner.
     - Not met. 15,292 timepoints and 2,119 s to the tt stop at 48.59 us, and
       34,258 timepoints and 4,432 s for the whole run at ss_cold (chip, CI
       run). Continued in R15.
   * - R10
     - A pass device that passes under 100 nA at the ff_hot ceiling passes only
       about 0.18 uA at ss_cold with its gate at 0.1 V, less than bleed and
       string.
     - high
     - Two pass segments, a small main one always on and a larger one switched
       in with BLEED_EN, and a second main segment for codes 8-15.
     - The reg bench prints the pass window at the ceiling and the floor at
       every corner.
     - With the big segment at 0.3/10, main 85.0 nA and both 186.6 nA at the tt
       ceiling (reg, CI run). 328.0 and 702.8 nA at the ff_hot ceiling, 473.7
       and 1020 nA at the ss_cold floor (reg, design runs).
   * - R11
     - With the rail cap as the dominant pole the OTA pole sits under a
       1.6-3.2 MHz crossover, for 4-14 deg of phase margin with the bleed on.
     - high
     - R_z in series with the cap puts a zero below the crossover and the
       R_z-array pole above it.
     - The loop bench with the bleed on and off, codes 0 and 15, every corner.
     - Met. Phase margin 46.8 deg at least (ff_hot, bleed on, code 15), 49.8-75.4
       deg with the bleed on and 54.8-67.6 deg with it off, crossover 172-731 kHz
       (loop, design runs, schematic; note "Loop bench: the regulator's phase
       margin with the real array").
   * - R12
     - With the bleed off in the settle and the dwell, the main pass segments
       cannot source the string, the floor and the 16 canary sinks. The rail
       slides up to 290 mV under its code at ff_hot, so the trip is set by the
       dwell length and not by the canary.
     - high
     - The bleed stays on from the canary write to the end of the search, and
       the big pass segment is widened to carry string, floor, bleed and the
       canary sinks at ss_cold. The pass window and the loop are judged again
       with this load.
     - The reg bench prints the rail error at codes 0, 7 and 15 with the
       canaries holding 1 and parked, at every corner. The chip bench's
       dwell-end errors are within 15 mV.
     - Met at every corner: worst dwell-end error 1.3 mV (tt), 3.6 (ss_cold),
       5.4 (ff_hot), 2.4 (sf_cold), 10.1 (fs_hot) (chip, CI run of 53be7fe,
       extracted core); the sinks were also halved (note "Calibration: the
       canary load carried through the whole step"). reg: canaries holding 1,
       codes 15 and 7, -0.99 to -7.67 mV at the five corners (design runs,
       schematic).
   * - R13
     - The 5T OTA's output rises only to about 0.70 V at ff_hot. With the big
       segment on and no sink load the rail sits 141 mV above V(15) and
       116 mV above V(7).
     - medium
     - The big segment is on only with the bleed, whose load with string and
       floor exceeds what the pass carries at the ff_hot ceiling, and the floor
       load is held. The OTA topology is the specification's.
     - The reg bench window at ff_hot with the canaries parked, big segment on
       and off, codes 0 and 15.
     - ff_hot, big segment on, canaries flipped: -2.49 mV at code 15 and
       +0.75 mV at code 0; retention: -3.78 and -0.01 mV (reg, design run).
   * - R14
     - Wake takes twelve cycles, 242 ns with the bench's delay against the
       150 ns row.
     - high
     - Cap out, then header on with RET low and ready in the next cycle, and
       the first access follows at once.
     - wake_ns from the chip bench at every corner.
     - 122.11 ns at ss_cold, 121.4-121.8 ns at the other corners (chip, CI run
       of a68986c, extracted core). At ss_cold the header brings the rail from
       0.488 V to 95% of VDD 11.5 ns after it starts to rise at wake, and from
       the step rails 6.6-13.5 ns (chip, an earlier design run on the
       schematic).
   * - R15
     - The chip bench costs 35-78 min a corner and CI 75 min, because XSPICE
       devices force trtol to 1 and the pump and each step's end are dense.
       drv costs 3.5-12 min a sample.
     - high
     - xtrtol=7 in the chip deck, a cheaper pump, staggered switch edges and drv
       in fewer transient steps. The budget is 15 min a chip corner alone on
       one core, 1.5 min a drv sample and 40 min of CI on 8 cores.
     - chip_timepoints and wall time recorded per corner, and the CI time in the
       README.
     - drv takes 46-84 s a sample and loop about 30 s a case (design runs,
       extracted core; notes "drv bench: retention margin on the extracted
       core, for every mismatch draw" and "Loop bench: the regulator's phase
       margin with the real array"). The chip bench is not met: gear at xtrtol
       14, the one setting that ran every corner to its end, takes 16,093-18,186
       timepoints and 37.6-40.6 minutes a corner with every core busy (chip, CI
       run of a68986c, extracted core). Looser tolerances (reltol 2e-4 to 1e-3,
       xtrtol 20 and 30) stop at ss_cold at the first header pulse, and a start
       state on every cell made gear at xtrtol 30 slower, not faster (note "Chip
       bench: the NaN stops"). CI took 44.5 minutes (same run).
   * - R16
     - The chip bench's measurement printed the final-sleep rail but judged
       nothing on it, so a rail collapsed to 0.30 V gives about 86 nA at ff_hot
       and passes.
     - high
     - The final-sleep rail must sit within 15 mV of V(cal_code) before iret_na
       is printed.
     - Known-answer test of the chip bench's measurement with a collapsed rail.
     - Built: no iret_na unless the final-sleep rail is within 15 mV of
       V(cal_code); known-answer tests with a collapsed rail pass (make test,
       CI run).
   * - R17
     - A true 8T cell with 0.15/0.13 NMOS draws 179-193 nA for 272 cells at
       ff_hot against the 150 nA limit, and longer L leaks more on sg13_lv.
     - medium
     - The limit stays. The cell keeps the 8T topology with its pull-downs and
       access devices drawn as two gates in series, stated as a deviation in
       the README and the datasheet.
     - drv prints the cell leakage at ff_hot. The cell-leakage deck gives the
       datasheet's table of true 8T against stacked.
     - Stacked cell 83.8-88.3 nA and true 8T 170.3-193.1 nA for 272 cells at
       ff_hot, 0.30-0.45 V (make leak, schematic). Open (datasheet).
   * - R18
     - The sink-loaded canary trips at the bias PMOS's V_SG plus 30-55 mV, so
       the rail sits 120-250 mV above the array's retention voltage.
     - low
     - None needed, because the trip is safe. The model's canary parameter is
       the sink-versus-pull-up trip from its own block simulation, and the
       datasheet states the array's real retention voltage.
     - The model bench, and an array sweep below 0.2 V outside CI, recorded.
     - make drvsweep runs the drv bench with its array sweep down to 2.5 mV.
       The array holds to 102.5-120 mV at tt (draws 1-10) and 122.5-147.5 mV at
       ss_cold (9 draws), against trips of 360-390 and 410-435 mV (design runs,
       extracted core). Open (model; the sweep at ff_hot, sf_cold and fs_hot).
   * - R19
     - The review result stood in two tables in two doc folders, where the
       specification keeps one table.
     - low
     - One table on this page with every review's cases, and one doc folder.
     - Read at review.
     - Done (this page).
   * - R20
     - drv gave no figure for 2 of 30 runs of another draw. A step's transient
       stopped and was read anyway at ff_hot, and a failed sweep point was taken
       as a trip at sf_cold.
     - high
     - The canary search takes no failed sweep point and reads no stopped
       transient. It brackets the trip with the transient and falls back to a
       wider search. Any shunt on every node must first be shown not to move
       the figures.
     - drv at every corner with more samples than the row's ten, outside CI,
       once, recorded with its draw.
     - Built. The search brackets the trip with the step transient itself,
       reads no transient that stopped and solves a sweep point that did not
       converge again alone. Every one of 90 runs gave all its figures: draws
       1-10 at every corner, 11-15 and 10001-10015 at ff_hot and sf_cold, margin
       at least 72.5 mV (drv, design runs, extracted core; note "drv bench:
       retention margin on the extracted core, for every mismatch draw"). A step
       that stopped and was run again still voids its run in signoff, which
       voids any log with 'Timestep too small'; none of the 90 runs stopped.
   * - R21
     - The tt chip run stops with gear at 48.58 us while the canaries flip in
       the descent's undershoot. method=trap and an ideal cap in place of the
       canary's MIM run through.
     - high
     - The kit MIM's series branch on the canary's 0 node is the stiff part at
       the flip. A 1.5/1.5 um NMOS gate cap takes its place in sk_canary8t.
     - The chip bench runs to its end at every corner, and drv with more
       samples (R20).
     - With the gate cap, the chip runs at tt, ff_hot, sf_cold and fs_hot run
       through every canary flip to their end with gear (chip, CI run of
       c75e174). ss_cold then stopped at 41 ns in the VDD ramp. Trapezoidal
       integration gives the gear figures where both finish (same trip and
       cal codes, rails within 0.01 mV, iret within 0.6%). On the extracted
       core the stops come where latches or cells regenerate; the compiled PSP
       and r3_cmc models have no voltage limiting, and one huge Newton iterate
       becomes NaN (note "Chip bench: the NaN stops"). With gear at xtrtol 14
       and a corner every 5 ns in the VDD ramp every corner runs to its end
       with 0 read errors (chip, CI run of a68986c, extracted core). The deadrail
       bench's ss_cold stop went the same way once every data cell started
       off its metastable point.
   * - S1
     - If the canaries read wrong already at code 15, cal_over keeps the header
       on and the 16 words read back right at full supply. The function row
       would pass with no calibration and no hold at a calibrated rail.
     - high
     - The chip bench counts all 256 bits as errors when cal_over is set, when
       the hold rail is more than 15 mV from V(cal_code), or when any dwell-end
       rail is more than 15 mV from its code. A calibration that never finishes
       prints no figure.
     - Known-answer tests of the chip bench's measurement, one for each rule.
     - Built. The known-answer tests pass (CI run).
   * - S2
     - The plan charged the rail cap to VDD at power-up. From VDD the bleed
       needs about 12 us to reach code 15 at ss_cold, so with 2 us descents the
       rail lags by several codes and the canaries trip codes low.
     - high
     - The logic pumps the cap up by charge sharing and then holds the regulator
       at code 15 for 250 cycles, so every step starts from the previous code's
       voltage.
     - The chip bench prints the rail error at every dwell end and fails the
       function row if any is over 15 mV.
     - Built. Every dwell-end rail within 10.1 mV at all five corners (R12).
   * - S3
     - If the model took its canary voltage from drv and the model bench
       compared with the same figure, the agreement would be zero even when the
       transistor search stopped elsewhere.
     - medium
     - code_diff is the model's trip_code minus the trip_code of the chip
       bench's transistor calibration at the same corner and guard.
     - The model bench (model_agreement) at every corner.
     - Open (model).
   * - C1
     - At ff, 1.32 V, 85 C, wcs passives, the bleed sank less than the pass's
       ceiling leakage.
     - high
     - The bleed mirrors main0 at a copy of that ceiling.
     - cal_rail_error, crossings configuration.
     - Met, 10.3 mV (CI run of 11f9aff, extracted core).
