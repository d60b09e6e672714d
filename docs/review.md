# sweep-keep: design review table

The findings R1-R11 of the plan's design review ("sweep-keep: design review of
the architecture"), the test or run that shows each, and its result. A result
names the run that made it; "not yet" names the part of the work that brings it.
The second review's cases are on their own page ("Second design review of the
plan: cases that held", doc/).

| # | finding | test or run | result |
|---|---|---|---|
| R1 | canaries read with RET on | chip bench prints each step's canary word (canary_word_cN) and the logic lowers RET one cycle before the precharge and the read; rtl bench asserting RET low at every read | chip CI run (schematic): canary_word ffff read at every step from code 15 down to the trip or the stop at all five corners, RET low one cycle before each read; ss_cold tripped at code 7 (cal_code 9), fs_hot at code 4 (cal_code 6); the rtl bench is not yet written (pending: the rtl bench) |
| R2 | write bitlines floated in the dwell and sleep | sk_wdrv parks WBL and WBLB at 0 V under RET; the chip bench's last user word complements the canary columns and it prints column 0's bitlines in the hold (hold_wbl0_mv, hold_wblb0_mv, hold_rbl0_mv); drv runs with the bitlines parked | built; chip CI run (schematic): hold_wbl0_mv, hold_wblb0_mv and hold_rbl0_mv 0.00 mV at ss_cold and fs_hot, the two corners whose runs reached the hold; drv runs with the bitlines parked |
| R3 | fixed dwell shorter than the canary's flip | canary with a leaker; drv measures the canary trip with the logic's step, dwell and restore in 5 mV steps | built: a biased current sink on the 1 node (sk_canary8t, bias from sk_lkbias); drv CI run (schematic, 10 samples a corner): canary trip 320-465 mV by corner, margin at least 117.5 mV over the array's retention voltage, which stays under the sweep's 0.2 V floor: canary_margin met; first flip one code below the trip 73-370 ns after the rail arrives, over the 333 ns aim in the worst ss_cold sample (note 'Canary: a biased current sink in place of the off leaker') |
| R4 | trip at the first code, and guard 0 | sk_ctrl: cal_over sleeps with the header on; cal_under takes max(0, guard - 1); rtl bench cases | built in sk_ctrl; its rtl bench is not yet written (pending: the rtl bench) |
| R5 | OTA gain too low for the code-15 rail error | dead-rail bench at code 15, every corner | not yet (pending: the deadrail bench); OTA gain at code 15, light load: 107 at tt, 88 at ff_hot (regulator design runs, schematic), under the 150 of the plan; rail error at code 15 with an estimated load +0.2 / -3.4 / -3.7 mV at tt / ss_cold / ff_hot |
| R6 | one bias net for the PMOS tail and the NMOS bleed | sk_bias has separate IBP and IBN branches; the reg bench prints itail_na and ibleed_na | reg bench, CI run at tt (schematic): itail_na 226.6, ibleed_na 709.2, ibias_na 132.4; design runs at ss_cold and ff_hot: tail 207.1 / 229.7 nA, bleed 636 / 722 nA |
| R7 | bleed-off lifts the rail in the dwell and the hold | a settle count after bleed-off; the chip bench prints the rail error at each dwell end (rail_err_cN_mv); loop bench's bleed-off step | settle count built (50 cycles); chip runs (CI and design runs, schematic) print the rail at each dwell end: 47 mV (code 15) to 8 mV (code 8) under the code at tt, up to 69 mV under at ss_cold, 23 mV at fs_hot, 106 mV at ff_hot and 161 mV at sf_cold; the hold rail was 5.4 mV (ss_cold) and 2.1 mV (fs_hot) from V(cal_code), because the canaries' sinks load the rail in the calibration (note 'Regulator: the canaries' sinks pull the rail under the code in the calibration'): not met; the loop bench is not written yet |
| R8 | nothing timed at the macro's clock edges | input latches transparent while CLK is low, precharge from a delayed clock, output latch loads only on reads, the logic samples Q on the falling edge; read bench with back-to-back row changes and complementary data | read bench (design runs, schematic): 0 read errors with back-to-back row changes and complementary data at tt, ss_cold and sf_cold |
| R9 | whole-circuit transient beyond the CI budget | rail cap behind CAP_EN, the logic's clock digital inside XSPICE, the macro's CLK toggling only on accesses; the chip bench's simulated time, timepoints and wall time are recorded in the README | built; chip CI run: 15,292 timepoints and 2,119 s of analysis to the tt stop at 48.59 us, 34,258 timepoints and 4,432 s for the whole 100 us at ss_cold; the 20-minute aim a corner is not met (README, results) |
| R10 | pass device cannot both hold and release the rail | two pass segments (and a second main segment for the high codes); the reg bench prints the pass window at the OTA ceiling and at a 0.1 V gate | reg bench, CI run at tt: imain_ceiling 85.0 nA, iboth_ceiling 186.6 nA; design runs: ff_hot ceiling 328.0 / 702.8 nA, ss_cold floor 473.7 / 1020 nA (three pass parts: a second main segment for codes 8-15) |
| R11 | rail cap as dominant pole is unstable with the bleed on | R_z in series with the cap; loop bench at bleed on and off, codes 0 and 15, every corner | built (R_z 46 kohm rppd, 19.5 pF); the loop bench is not yet written (pending: the loop bench); a private loop-broken AC estimate with an estimated load gave 48.9 deg at the lowest corner, not a signed figure |
