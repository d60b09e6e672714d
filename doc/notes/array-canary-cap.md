# Canary: a MOS gate capacitor in place of the MIM on the 0 node

Block: sk_canary8t; benches tb/chip.sp and tb/drv.sp.

## What failed
The chip runs at tt, ff_hot and sf_cold stopped with "Timestep too small" in the
middle of a descent (48.59, 51.39 and 46.44 us), each where the canaries were
flipping under the rail's undershoot, with no logic edge near. A drv run of another
mismatch draw at ff_hot stopped the same way in the step where three canaries flipped.
The tt run went through with `method=trap`, and with an ideal 4.9 fF capacitor in
place of each canary's cap_cmim.

## Cause
The kit's cap_cmim is a capacitor behind a 55 mohm resistor. On the canary's 0 node a
5 fF unit makes a branch with a time constant of about 3e-16 s on a node that floats
while the cell regenerates, and the Newton iteration at the flip did not converge at
any step size with gear.

## Fix
The capacitor on QB is now an NMOS gate, MCQB 1.5/1.5 um: gate on QB, source, drain
and bulk on VSS. It holds QB at VSS on the descent as the MIM did, and has no series
branch. Its capacitance was taken from an AC run of a 1/1 um device, gate against
source, drain and bulk at 0 V (private deck, schematic, nominal):

| gate voltage | ss_cold | tt | ff_hot |
|---|---|---|---|
| 0 V | 2.67 fF/um2 | 2.73 | 2.92 |
| 0.1 V | 2.62 | 2.74 | 4.08 |
| 0.3 V | 4.26 | 8.13 | 10.2 |

At 0 V the channel is depleted, so the 2.25 um2 device gives about 6 fF where the
MIM gave 4.9 fF; it grows in inversion, which only slows QB's rise once the cell has
already flipped. The MIM sat above the cell in the metal stack; the gate takes
2.25 um2 of the canary's front end, so the canary row will be taller than an array row
when it is drawn.

## Result
Design runs of the chip bench (schematic, `signoff sim signoff/sweepkeep.toml chip
--corner C`, gear, nominal) with the new cell ran through every canary flip at tt,
ff_hot, sf_cold and fs_hot: at tt all 16 canaries flipped together at code 5 and the
run went on to the end.
