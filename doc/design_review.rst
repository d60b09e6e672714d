Second design review of the plan: cases that held
==================================================

Cases from a second reading of the plan and the specification (nothing was
simulated in that reading). Each case below held for the plan; this page says
what the design does about it. The first review's findings R1-R11 are in the
project's review table ("sweep-keep: design review table", docs).

1. A failed calibration could pass the function row
---------------------------------------------------

If the canaries read wrong already at code 15 (for instance because the rail
cap was not charged when CAP_EN closed), the logic sets cal_over, sleep keeps the
header on, and the 16 words sit at full supply for the hold: they read back
without error and the function row would pass although no calibration and no
hold at a calibrated rail took place.

What the design does: the chip bench's measurement (tb/chip_post.tcl) counts all
256 bits as errors when cal_over is set, when the rail anywhere in the 5 us hold
is more than 15 mV from its code's voltage V(cal_code), or when the rail at any
calibration dwell end is more than 15 mV from that step's code; a calibration
that never finishes prints no figure at all. Each rule has a known-answer test
in tests/test_chip_meas.tcl.

2. The first step started from full supply
------------------------------------------

The plan charged the rail cap to VDD at power-up, but sized the descent for a
cap that holds the previous code's voltage. From VDD the bleed needs about 12 us
to reach code 15 at ss_cold, so with 2 us descents the rail lags the codes by
several steps and the canaries trip codes low.

What the design does: at power-up the logic first pumps the rail cap up by
charge sharing (14 pulses: the header charges the array's rail with the cap
switched out, then the header opens and the cap is switched in), then holds the
regulator at code 15 with both pass segments on and CAP_EN closed for 250
cycles and lets it settle with the bleed off for 50, so the cap sits at V(15)
and not at VDD; only then are the canaries written at full supply with the cap
switched out. Every step then starts from
the previous code's voltage, as the descent count assumes. The chip bench prints
the rail error at every dwell end (rail_err_cN_mv and rail_err_max_mv) and, by
case 1's rule, fails the function row if any is over 15 mV.

3. The model's agreement could compare the canary trip with itself
------------------------------------------------------------------

If the model took its canary retention voltage from the drv bench and the
model bench compared the model's code with the same drv figure, the difference
would be zero even when the transistor macro's own search stopped elsewhere.

What the design does: the model is not built yet. The rule stands in its
pending row: code_diff is the model's trip_code minus the trip_code that the
chip bench's transistor calibration reaches at the same corner with the same
guard (the chip bench prints trip_code and cal_code at every corner).
