# Calibration logic: the power-up precharge of the rail cap

What failed: the first plan of the power-up charged the rail cap to V(15) through
the regulator alone (header off, both pass segments on, 3 us). The regulator
bench's private transients with an estimated array load took 15.0 us at tt and
more than 40 us at ss_cold to bring rail and cap from 0 V to 0.695 V, and 9.7 us
at ff_hot.

Cause: the pass window (R10) limits the big pass segment at the ff_hot ceiling;
one device passes only about 1.5 times more at ss_cold with its gate at 0.1 V, so
about 0.3 uA is left to charge 21 pF at ss_cold, against about 5 uA for 3 us.
Charging the cap to VDD through the header instead is the plan's first form, which
left the first step to fall from VDD ('sweep-keep: design review', S2).

Fix: the logic charges the cap by charge sharing. With RET on and the cap out, the
header brings the array's rail (about 1.5 pF) to VDD (PUMP_ON_N = 2 cycles); then
the header opens and the cap is switched in (PUMP_SHR_N = 10 cycles, about three
R_z x C time constants of 64 ns). Each pulse moves the cap by 1.5/21 of its
distance to VDD: 14 pulses reach 0.70 V at 1.08 V and about 0.86 V at 1.32 V.
Then the regulator at code 15 with the bleed on (PRE_DESC_N = 250 cycles, 5 us)
brings rail and cap to V(15), at most about 3.4 pC at 0.7 uA, and the settle count
follows. The canaries are then written at full supply with the cap out, and the
first step starts from V(15). Counts are first cuts from the charge-sharing
arithmetic above, not yet sized from a slow-corner run.
