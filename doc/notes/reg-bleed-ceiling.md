# Regulator: the bleed against the pass with the passives opposite to the MOS

Block: sk_bleed in sk_regulator. Benches: tb/regcal.sp (configuration
signoff/crossings.toml), tb/loop.sp and tb/chip.sp.

## Design
The bleed sinks the rail through its switch MSW while BLEED_EN is high. Behind the switch
it has two parts.

- Four bias units (MCS, 0.3/10 um each) sink 0.07-0.27 uA. They carry the descent where
  the pass is cut off at the OTA's ceiling, which is at the slow corners.
- A replica of the main0 pass segment (MR, 0.15/10 um) has its gate at CEIL, a copy of
  the OTA's tail at its ceiling. CEIL is the source of MF (1/6 um), a PMOS follower of
  VREF at the input pair's current density with the whole tail on one side, fed by one
  tail unit (MFB). MR therefore passes what main0 leaks with its gate at the OTA's
  ceiling, and MD and MO mirror that current 1:4 into the bleed. CEIL sits within 7 mV of
  the OTA's own ceiling at the eight corners of the table below.

With BLEED_EN low, MFS opens the follower's drain, MFB pulls CEIL to VDD and MR is off.
FD then follows CEIL up and MDP holds the mirror's gate at VSS, so the regulator in
retention is the circuit it was, but for the leakage of the new devices. The regulator's
current in retention rises by 0.3 nA at tt (669.4 nA, CI run), 0.5 nA at ff, 1.08 V, 85 C and 0.9 nA at
ff_hot_wcs (reg bench, extracted core).

The bleed current with its drain at 0.70 V, from a DC operating point of sk_bias and
sk_bleed (schematic, design run), before (17 bias units) and now:

| corner | before | now |
|---|---|---|
| tt | 709 nA | 258 nA |
| ss_cold | 636 nA | 151 nA |
| ff_hot | 723 nA | 705 nA |
| sf_cold | 760 nA | 210 nA |
| fs_hot | 590 nA | 344 nA |
| ff_hot_wcs (ff, 1.32 V, 85 C, passives wcs) | 310 nA | 703 nA |
| ss_cold_bcs (ss, 1.08 V, -20 C, passives bcs) | 1141 nA | 271 nA |
| ff, 1.08 V, 85 C, passives bcs | 714 nA | 336 nA |

## What failed
The corner list pairs ff with bcs passives and ss with wcs. With the passives swapped
the calibration could not hold the rail at its code with the bleed on. The regcal bench
holds the regulator with the extracted array through one calibration step. The rail and
the cap start one code above, BLEED_EN is high for 4 us (the descent and dwell of a
step), and the bench prints the rail's error against V(code) at the end. Before the mend
(design runs, `signoff sim signoff/crossings.toml regcal --corner C`, extracted core):

| case | ff_hot_wcs | ss_cold_bcs |
|---|---|---|
| code 0, canaries flipped | +50.1 mV | -20.2 mV |
| code 6, canaries flipped | +48.2 mV | -43.6 mV |
| code 15, canaries flipped | +58.9 mV | -52.7 mV |
| code 0, canaries holding 1 | +22.5 mV | -20.3 mV |
| code 6, canaries holding 1 | +15.7 mV | -44.5 mV |
| code 15, canaries holding 1 | +22.9 mV | -91.1 mV |

At code 6 and below the canaries flipped during the ss_cold_bcs step, so the two states
agree there. The chip bench at ff_hot_wcs, before and after the mend, is in the section
"Chip runs" below.

## Cause
At ff_hot_wcs the OTA's output cannot rise above its tail, which sits at VREF plus the
input pair's source-gate voltage, 0.62-0.66 V. At 1.32 V the pass segments still
source 555 nA at code 6 there (big 411 nA, main0 145 nA) and 668 nA at code 15, while the
bleed sank 285-316 nA and the floor load 50-56 nA (DC operating points, extracted core).
The rail rose until the string and array took the surplus. At ss_cold_bcs the bleed sank
1.05-1.14 uA, more than the pass sources with its gate at the OTA's floor, and the rail
sat under its code. The bleed and floor are set by the rhigh-referenced bias and fall by
3.7x from ss_cold_bcs to ff_hot_wcs, while the pass's current at the ceiling rises with
the MOS corner and VDD. No single bleed size fits both crossings.

## Attempts
1. The replica's gate on the OTA's own tail node, brought out of sk_ota5t as a port,
   with four bias units and a 1:4 mirror. The row was met (11.1 mV at ff_hot_wcs, 7.3 mV
   at ss_cold_bcs), but the loop bench at ff_hot with the bleed on at code 0 gave no
   figure. The tail follows the tap, so the bleed fell as the rail rose. That positive
   path was larger than the rail's own conductance at code 0 and turned the loop's
   low-frequency phase to -180 deg.
2. The same with a 1:3 mirror. With the canaries flipped the rail ended 21.9 mV above
   V(15) at ff_hot_wcs.
3. The gate from a follower of its own (MF, 4/24 um), which does not see the rail, with
   a 1:4 mirror. The row was met (9.8 mV and 7.3 mV) and the loop bench gave 47.2 deg at
   least, but the chip bench at ss_cold stopped at 267 ns, at the first header pulse of
   the power-up, with 'Timestep too small'. This is the stop of the note "Chip bench: the
   NaN stops", which a small change to the circuit can bring back. We screened eleven
   variants over the first 1.5 us at ss_cold: xtrtol 7 and 10 in place of 14, a pull-up
   on CEIL (also with xtrtol 7), MF left out, the replica left out, MF at 1/6 um, that
   with the pull-up, with the pull-up and a longer MFS, with the pull-up and MDP, and
   with MDP alone. Three ran past the stop (the replica left out, MF at 1/6 um, and that
   with MDP alone).
4. Kept: attempt 3 with MF at 1/6 um, the same W/L, and MDP.

## After
The regcal bench with attempt 4 (design runs, extracted core). The row cal_rail_error
(signoff/crossings.toml) judges the two crossings, and the other corners were run
through a private configuration with the same deck:

| corner | worst error, case | range of the six cases |
|---|---|---|
| ff_hot_wcs | 10.3 mV, code 15, canaries holding 1 | 0.6-10.3 mV |
| ss_cold_bcs | 7.3 mV, code 15, canaries holding 1 | 1.4-7.3 mV |
| tt | 2.6 mV, code 15, canaries flipped | 0.2-2.6 mV |
| ss_cold | 1.9 mV, code 15, canaries holding 1 | 0.1-1.9 mV |
| ff_hot | 6.1 mV, code 6, canaries holding 1 | 0.7-6.1 mV |
| sf_cold | 2.5 mV, code 15, canaries holding 1 | 0.5-2.5 mV |
| fs_hot | 2.2 mV, code 0, canaries holding 1 | 0.4-2.2 mV |
| ff, 1.08 V, 85 C | 27.0 mV, code 15, canaries holding 1 (70.6 mV before) | 0.1-27.0 mV |

At ff_hot_wcs the worst case settles slowly. The rail crosses V(15) after 0.95 us and the
OTA's output moves down at about 30 mV/us, so the rail reaches its lowest point, 11.0 mV
under V(15), at 3.2 us and is still 10.3 mV low at the end of the step.

The loop bench's least phase margins (design runs, extracted core) are 47.3 deg at ff_hot
(bleed on, code 15), 51.7 at tt, 57.6 at ss_cold, 58.4 at sf_cold and 48.0 at fs_hot. In
the CI run of 53be7fe the case ss_cold, bleed off, code 0 gave no figure, since its
operating point held one data cell between its states. The loop bench now hints the
bleed's new nodes, and that case gives 69.5 deg.

## Chip runs
In the CI run of 53be7fe every corner reads back without error. The trip moved from code
4 to 3 at tt and from 3 to 2 at fs_hot, and the dwell ends and holds are within 1.3-10.1
mV and 2.9-12.3 mV of their codes. The fs_hot figures are the closest to the 15 mV of the
bench's rules. There the dwell of the trip step ends 10.1 mV above V(2) as the canaries
flip and release their sinks, and the hold starts 12.3 mV above V(4). The sleep's 2 us
descent with the bleed on (344 nA there, 590 nA before) ends above the code, and the
retention load brings the rail down slowly.

The chip bench at ff_hot_wcs (design runs, `signoff sim signoff/crossings.toml chip
--corner ff_hot_wcs`) found no flip down to code 0 with either bleed, since the canaries'
trip with nominal devices is 240 mV there. With the earlier bleed the dwell ends rose from
+22.6 mV at code 15 to +148.2 mV at code 8, and the hold started 163.5 mV above V(1). Now
every dwell ends within 9.5 mV of its code. The hold still starts 47.6 mV above V(1), for
the reason seen at fs_hot, so the function row fails there (note "Crossings of the corner
ranges"). A longer descent with the bleed on in sleep is the likely mend, and it is not
made here.

At ff, 1.08 V, 85 C (bcs) the retention state is unchanged, since the bleed is off
there. The reg bench's start-up run ends 32.3 mV under V(15) (32.4 mV before), and the
deadrail bench misses its row at code 15 with 32.0 mV (32.2 mV before), both on the
extracted core (`signoff sim signoff/sweepkeep.toml reg --corner ff_hot --at vdd=1.08`,
and the same for deadrail). In the calibration step with the canaries holding 1 the rail
ends 27.0 mV under V(15) there. These stay open in signoff/pending.
