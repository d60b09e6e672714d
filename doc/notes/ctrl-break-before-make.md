# Calibration logic: cap out before the header turns on

What failed: the chip bench at tt stopped with "Timestep too small" at 51.16 us,
the end of the code-6 dwell, where the logic opened CAP_EN and turned the header on
in the same cycle (run of tb/chip.sp at tt, signoff sim, schematic; a 10 ns step
limit and a 20 ns one both stopped there). Steps 15 to 7 had passed the same edge.

Cause: not traced to a device. With both edges together, the header drives the rail
from 0.43 V towards VDD while the CAP_EN transmission gate is still turning off, so
the header charges the rail cap through it for that moment; the run stopped inside
that edge.

Fix: break before make. sk_ctrl switches the cap out one cycle before the header
turns on at each step's end (ST_CAPOFF) and at wake (WK_CAPOFF); the architecture's
sequence ("CAP_EN off, header on") already had them in that order. Whether this
alone clears the stop is shown by the next chip run (README, results).

Result: in the clean-clone CI run the tt and ff_hot chip runs passed every step's
end (16 steps down to code 0, cal_under, canary word ffff at each step), so the
break-before-make change cleared that stop. Both runs then stalled at the first
user write after calibration (76.6 us); that stall is open (signoff/pending).
