# Calibration: the canary load carried through the whole step

Blocks: sk_ctrl (the step sequence), sk_regulator (big pass segment), sk_lkbias (the
sinks' mirror ratio). Bench: tb/chip.sp.

## What failed
With the bleed off in the settle and the dwell, only the main pass segments sourced the
rail while the 16 canaries held 1 and their sinks drew 0.25-0.9 uA. The dwell-end rail sat
8-161 mV under its code at every corner, so the function rows counted 256 errors (note
"Regulator: the canaries' sinks pull the rail under the code in the calibration").

## The two fixes tried
Short runs of the regulator with the real array as load, codes 15 and 7, canaries
holding 1 (private decks, schematic, nominal; DC operating points from .nodeset, whose
answers depended on the convergence path where a canary lost its state, so only the
points whose canaries still held 1 are given):

| fix | ff_hot, code 15 | ff_hot, code 7 | ss_cold, code 15 |
|---|---|---|---|
| (a) bleed and big segment on through the step, sinks as before (2:1) | -13.5 mV, 1.04 uA into the row | -11.8 mV, 0.95 uA | not resolved (canaries lost) |
| (b) sinks halved (1:1), bleed off in the dwell | -70.3 mV, 0.59 uA | canaries lost | -13.1 mV, 0.22 uA |
| (a) and (b) together | -7.1 mV, 0.60 uA | not run | -6.0 mV, 0.14 uA |

Fix (b) alone cannot work at ff_hot: the main segments at the OTA's floor do not carry
even half the sinks. Fix (a) alone was then run in the whole chip bench (design runs,
schematic, `signoff sim signoff/sweepkeep.toml chip --corner C`): the worst dwell-end
error was -3.7 mV at tt and -11.3 mV at fs_hot, but -16.7 mV at ff_hot (code 15) and
-49.3 mV at sf_cold (code 15). At sf_cold the sinks draw 0.77 uA, and the pass with its
gate at the floor carries little more than bleed, string, floor load and sinks together,
so the rail and the rail cap crept up by about 10 mV a microsecond and never reached the
code. A pass that carried more would no longer be cut off by the OTA's ceiling at
ff_hot once the canaries have flipped (R13): at most about 1.45 times more current can
be had at the slow corner than at the ff_hot ceiling, so the sinks must stay under
about 0.45 times bleed plus string and floor.

## Fix
Both: BLEED_EN stays high from the precharge to the park, so the bleed and the big
segment (now 0.48/10) carry the canary load in every step, and sk_lkbias has one replica
of the canary pull-up instead of two, so each sink takes the replica's current, half of
what it did. The canary trip then lies where the pull-up carries the replica's current,
about one code lower. The slower flip that a smaller sink gives is met by a longer
dwell (DWELL_N 100, 2 us).

## Result
Chip runs with both changes (design runs, schematic, `signoff sim
signoff/sweepkeep.toml chip --corner C`): the worst dwell-end error was 2.4 mV at tt,
5.5 mV at ff_hot, 7.8 mV at sf_cold and 4.1 mV at fs_hot, and all 256 bits read back
right at those four corners. The canaries tripped one code lower than with the two-to-one
sink: code 4 at tt and sf_cold (5 before), 1 at ff_hot (3), 3 at fs_hot (4). The ss_cold
run stops at 41 ns in the VDD ramp, for a cause of its own (note "Chip bench: the ss_cold
run stops in the power-up ramp"). The reg bench's rail errors with the canaries holding 1
are in the note "Regulator: the canaries' sinks pull the rail under the code in the
calibration".
