# Crossings of the corner ranges

The corner list holds tt, ss_cold (ss, 1.08 V, -20 C, rhigh/rppd and cap_cmim wcs),
ff_hot (ff, 1.32 V, 85 C, passives bcs), sf_cold and fs_hot. The crossings below are the
combinations of process, supply, temperature and passive corner that the list leaves out.
Each one starts from the corner of the same MOS process and changes one thing. These runs
are made once, outside CI, except the calibration step at X5 and X6, which CI runs through
signoff/crossings.toml (below).

| crossing | MOS | VDD | temperature | rhigh/rppd, cap_cmim | from |
|---|---|---|---|---|---|
| X1 ss at high supply | ss | 1.32 V | -20 C | wcs | ss_cold, `--at vdd=1.32` |
| X2 ff at low supply | ff | 1.08 V | 85 C | bcs | ff_hot, `--at vdd=1.08` |
| X3 slow and hot | ss | 1.08 V | 85 C | wcs | ss_cold, `--at temp=85` |
| X4 fast and cold | ff | 1.32 V | -20 C | bcs | ff_hot, `--at temp=-20` |
| X5 ff, slow passives | ff | 1.32 V | 85 C | wcs | the corner ff_hot_wcs of signoff/crossings.toml |
| X6 ss, fast passives | ss | 1.08 V | -20 C | bcs | the corner ss_cold_bcs of signoff/crossings.toml |

## Benches
- Periphery: the read bench (access_ns, energy_pj), on the extracted sk_array, with
  `signoff sim signoff/sweepkeep.toml read --corner C --at X`.
- Regulator: the reg bench as last committed (iq_na), on the schematic, through a private
  configuration that copies the library and spice settings of the models configuration
  and names a copy of that deck, with `signoff sim CONFIG reg --schematic --corner C --at X`.
  The working-tree deck was being rewritten for the extracted core at the time.
- Array with canaries: the drv bench as last committed (margin_mv), one mismatch sample,
  on the schematic.

Each figure is judged against the locked limit of its row, even where the row names
other corners: access_ns at most 5 ns, energy_pj at most 2 pJ, iq_na at most 1000 nA and
margin_mv at least 40 mV.

## Results
| crossing | bench | figure | limit | result | run |
|---|---|---|---|---|---|
| corner ss_cold | read | access_ns | 5 ns | 2.0838, pass | extracted, `--corner ss_cold` |
| corner ss_cold | read | energy_pj | 2 pJ | 1.2038, pass | same run |
| corner tt | read | access_ns, energy_pj | 5 ns, 2 pJ | 1.2455 and 1.5061, pass | extracted, `--corner tt` |
| corner ss_cold | reg | iq_na | 1000 nA | 555.3, pass | schematic, `--corner ss_cold` |
| X1 | reg | iq_na | 1000 nA | 569.1, pass | schematic, `--corner ss_cold --at vdd=1.32` |
| X2 | reg | iq_na | 1000 nA | 793.9, pass (the rail misses, see below) | schematic, `--corner ff_hot --at vdd=1.08` |
| X3 | reg | iq_na | 1000 nA | 615.5, pass | schematic, `--corner ss_cold --at temp=85` |
| X4 | reg | iq_na | 1000 nA | 809.3, pass | schematic, `--corner ff_hot --at temp=-20` |
| X1 | read | access_ns | 5 ns | 1.1951, pass | extracted, `--corner ss_cold --at vdd=1.32` |
| X1 | read | energy_pj | 2 pJ | 1.7625, pass | same run, 0 read errors |
| X3 | read | access_ns | 5 ns | 2.0188, pass | extracted, `--corner ss_cold --at temp=85` |
| X3 | read | energy_pj | 2 pJ | 1.1881, pass | same run, 0 read errors |

These were not run in this first round (see the second round below):
- read at X2, X4, X5 and X6
- reg at X5 and X6
- drv at every crossing. `signoff sim` takes `--samples 0` or 2 or more, so one sample
  alone needs a copied run folder, and no drv run was made to copy.

The rail error of the reg bench's start-up run (rail_err_mv, V(VRAIL) - V(15) in
retention) is not a locked row, but it shows where the regulator stops working:

| crossing | rail_err_mv | main segments at the OTA floor (imain_floor_na) | load at code 15: string + floor + array (nA) |
|---|---|---|---|
| corner ss_cold | -3.3 | 474 | 124 + 114 + 0.2 |
| X1 | 2.3 | 986 | 124 + 115 + 0.3 |
| X2 | -32.5 | 485 | 262 + 126 + 102 |
| X3 | -10.9 | 341 | 157 + 119 + 1.3 |
| X4 | 5.8 | 1,269 | 205 + 141 + 4.0 |

## Second round
After the macro benches moved to the extracted core, the rest of the crossings were run
from the project as it stands, all on the extracted core (`signoff sim
signoff/sweepkeep.toml BENCH --corner C --at X`, drv with two draws):

| crossing | bench | figure | limit | result |
|---|---|---|---|---|
| X1 | reg | iq_na, rail_err_mv | 1000 nA | 569.1, +2.3 mV, pass |
| X2 | reg | iq_na, rail_err_mv | 1000 nA | 794.4, -32.3 mV: the rail misses (below) |
| X3 | reg | iq_na, rail_err_mv | 1000 nA | 615.5, -10.9 mV, pass |
| X4 | reg | iq_na, rail_err_mv | 1000 nA | 809.3, +5.8 mV, pass |
| X2 | read | access_ns, energy_pj | 5 ns, 2 pJ | 1.2563 and 1.2773, pass |
| X4 | read | access_ns, energy_pj | 5 ns, 2 pJ | 0.8336 and 1.8869, pass |
| X1 | drv | margin_mv | 40 mV | 232.5-237.5 (trip 435-440 mV), pass |
| X2 | drv | margin_mv | 40 mV | 102.5-107.5 (trip 305-310 mV), pass |
| X3 | drv | margin_mv | 40 mV | 192.5 (trip 395 mV), pass |
| X4 | drv | margin_mv | 40 mV | 162.5-172.5 (trip 365-375 mV), pass |
| X2 | deadrail | error_mv | 15 mV | 4.5 at code 0, 32.0 at code 15: fails |

The passives opposite to the MOS (X5: ff, 1.32 V, 85 C with rhigh, rppd and cap_cmim
wcs; X6: ss, 1.08 V, -20 C with them bcs) were run from copies of the ff_hot and
ss_cold run folders with the two .lib lines of the resistor and capacitor corners
edited, with ngspice in the copy (extracted core):

| crossing | bench | figure | limit | result |
|---|---|---|---|---|
| X5 | reg | iq_na, rail_err_mv | 1000 nA | 466.7, +15.5 mV: the rail sits above V(15) |
| X6 | reg | iq_na, rail_err_mv | 1000 nA | 990.6 (9.4 nA under the limit), -13.4 mV, pass |
| X5 | read | access_ns, energy_pj | 5 ns, 2 pJ | 0.874 and 1.976, pass |
| X6 | read | access_ns, energy_pj | 5 ns, 2 pJ | 2.0839 and 1.2027, pass |

deadrail was not run at X5 and X6, and drv only once at X5, with nominal devices (below).

The reg rows at X2, X5 and X6 and the deadrail row at X2 were run again after the bleed
changed (note "Regulator: the bleed against the pass with the passives opposite to the
MOS"), the reg bench at X5 and X6 through the corners of signoff/crossings.toml in a
private configuration that adds that bench. The other rows come from before the change,
which they do not see, since the bleed is off in retention and in the read and the drv
bench holds the array alone. The bleed's new devices leak under 1 nA in retention at X2
and X5.

## The calibration step at X5 and X6
signoff/crossings.toml holds X5 and X6 as its corners ff_hot_wcs and ss_cold_bcs, with the
regcal bench and its row cal_rail_error. The bench holds the regulator with the extracted
array through one calibration step (rail and cap one code above, BLEED_EN high for the
4 us of a step's descent and dwell) and judges the rail at the end against V(code), with
the 15 mV that the chip bench allows a dwell end. It runs codes 0, 6 and 15, with the
canaries holding their written 1 and with them flipped (CI run of 11f9aff):

| crossing | worst error | case | range of the six cases | result |
|---|---|---|---|---|
| X5 | 10.3 mV | code 15, canaries holding 1 | 0.6-10.3 mV | pass |
| X6 | 7.3 mV | code 15, canaries holding 1 | 1.4-7.3 mV | pass |

The bleed follows what the pass leaks at the OTA's ceiling (note "Regulator: the bleed
against the pass with the passives opposite to the MOS"). The chip bench at X5, run once
with each bleed by `signoff sim signoff/crossings.toml chip --corner ff_hot_wcs` (extracted core):

| figure | with the earlier bleed (17 bias units) | now |
|---|---|---|
| canary word at every step | ffff | ffff |
| dwell-end rail error | +22.6 mV at code 15, rising to +148.2 mV at code 8, +141 to +144 mV below | -9.5 to +6.2 mV at every code |
| search result | cal_under, cal_code 1 | cal_under, cal_code 1 |
| hold rail error at its start | +163.5 mV | +47.6 mV |
| read back | 0 wrong words, 256 bits counted by the bench's rules | 0 wrong words, 256 bits counted by the bench's rules |
| wake | 121.45 ns | 121.45 ns |

With nominal devices the canaries' trip at X5 is 240 mV (drv bench, `--samples 0`, design
run), under V(0), so cal_under is the search's due result there. The calibration now
holds every code, but the hold still misses. The sleep's descent with the bleed on lasts
2 us and ends about 38 mV above V(1), and in retention the string and floor sink little
more than the pass leaks at the OTA's ceiling, so the rail falls slowly through the hold
(from +47.6 mV at its start). The chip bench counts every bit as an error when the hold
misses 15 mV, and the function row fails at X5. This is listed in signoff/pending. The
same drv run puts the array at the sweep's floor (202.5 mV), so its margin of 37.5 mV
there is a lower bound.

## Findings
**Regulator at ff, 1.08 V, 85 C (X2).** The row iq_na holds, but the regulator does not
hold the rail at code 15 in retention. The start-up run ends 32.3 mV under V(15), and
the state runs at codes 15 and 7 give no figure because the rail still moves 0.7 to
1.5 mV in their last microsecond. At this crossing the main pass segments with their gate
at the OTA floor carry 485 nA into a 0.70 V rail. The load at code 15 is 490 nA, because
the fast passives make the string draw 262 nA and the array leaks 102 nA at 85 C. At
ff_hot (1.32 V) the same segments carry 905 nA and the rail error is -3.8 mV (reg bench,
same deck, schematic). The lower supply takes the gate drive that the pass window was
sized on. The deadrail bench meets the same shortfall, 32.0 mV at code 15, and the
calibration step with the canaries holding 1 ends 27.0 mV under V(15) (regcal). These
figures come from runs after the bleed change (extracted core, `--corner ff_hot --at
vdd=1.08`). The regulator is not mended for this crossing; it stays listed in
signoff/pending.

**Regulator, slow and hot (X3).** The rail ends 10.9 mV under V(15). The main segments
carry 341 nA against a 278 nA load, so this is within reach but closer than at ss_cold.
We did not look further.

**Regulator, fast and hot with slow passives (X5).** With the string at its highest
resistance the rail sits 15.1 mV above V(15) in retention: the string and floor no
longer sink what the main pass segments leak at the OTA's ceiling, which is the other
side of the pass window. At code 15 this is just over the 15 mV that the hold rule
allows. Not mended; listed. With the bleed on, in the calibration, the rail holds its code
there (above).

**Regulator current, slow and cold with fast passives (X6).** 990.6 nA, 9.4 nA under the
1000 nA limit that the specification sets at tt: the low-resistance string draws more.

**Read.** At slow and hot (X3) the read is faster than at ss_cold (2.02 ns against
2.08 ns) and within its limits. At 1.32 V the read energy is 1.76 pJ at X1, 1.89 pJ at
X4 and 1.98 pJ at X5, against the 2 pJ that the specification sets at tt.
