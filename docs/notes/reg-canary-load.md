# Regulator: the canaries' sinks pull the rail under the code in the calibration

Block: sk_regulator (pass segments) against sk_canary8t's current sink; bench tb/chip.sp.

## What failed
In the chip runs with the biased-sink canary, the rail at each dwell end of the
calibration sat well under its code's voltage V(c) = 0.25 V + 30 mV x c, and the error
grew with the corner's sink current (design runs, schematic, `signoff sim
signoff/sweepkeep.toml chip --corner C`, rail read from chip_wave.txt at each
`dwell_end` time of the run log):

| corner | code 15 | code 12 | code 9 | code 8 | code 7 |
|---|---|---|---|---|---|
| tt | -47.4 mV | -18.5 | -10.2 | -8.3 | -37.4 |
| ff_hot | -94.3 | -96.1 | -65.0 | -55.7 | -109.7 |
| sf_cold | -160.6 | -113.3 | -70.4 | -58.0 | (stopped) |

The chip bench's measure counts every bit as an error when any dwell-end rail is more
than 15 mV from its code, so none of these calibrations could pass the function rows even
where the run went on.

## Cause
While the canaries hold 1 (the whole search), each sinks 16-57 nA by corner: 0.25 uA
(ss_cold) to 0.9 uA (ff_hot) for the row, against the nA of the array's leakage that the
regulator's pass window was sized for (the note "sk_regulator: one main pass segment
could not serve code 0 and code 15 at ff_hot"): in the settle and the dwell the bleed is off and only the
main pass segments source the rail, and at codes 8-15 and the fast corners they cannot
carry the sinks' current at the OTA's gate swing. The error falls towards the low codes,
where the sinks' current falls with the rail (the sink is a mirror, and its drain voltage
falls). At code 7 (tt and ff_hot) the canaries were near their trip and the
rail fell further. The sink load was flagged when the canary was designed; the regulator
was not resized for it.

## Fix (not made yet)
Either the regulator sources the sinks' current in the calibration (the big pass
segment enabled through the settle and the dwell of each step, by a control of its own,
so that the pass window in retention is unchanged), or the canary draws less (fewer
sinks, or a smaller mirror ratio with a canary that still flips within a third of the
dwell at ss_cold). The pass window (reg bench) and the loop (loop bench, not written yet)
must be judged again with the calibration's load.
