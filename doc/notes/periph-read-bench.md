# periph: the read bench

## Setup
The read testbench (tb/read.sp) runs sk_macro in active mode. The header is on, RET is low
and the regulator is enabled at code 7, as sk_ctrl leaves it in active mode (REG_EN high,
CAP_EN and BLEED_EN low). VREF is 0.25 V from a source. Every input comes through a source
resistance with 150 ps edges. Each Q is loaded with the D input of a sg13g2 flip-flop
(sg13g2_dfrbp_1, 1.55 fF in the typical liberty) and 10 fF.

The bench makes 16 accesses. CLK is high for 20 ns as sk_ctrl drives it (one 50 MHz
cycle), with a period of 40 ns. The inputs of access k+1 change 1 ns after the rising edge
of access k, while its word line is still open, so the input latches must hold them off
until the word line has closed.

| accesses | what (row = A3..A0) |
|---|---|
| 0-3 | writes of row 0 with AAAA, row 15 with 5555, row 5 with 0000 and row 10 with FFFF, so that the rows change back to back, every address bit toggles and the data are complementary |
| 4-7 | the canary row (CSEL, A = 0): write 0000, read, write FFFF, read |
| 8-15 | reads with row changes and complementary data back to back: 0 AAAA, 15 5555, 5 0000, 10 FFFF, 5 0000, 0 AAAA, 10 FFFF, 15 5555 |
| 16 | no access (CLK low), the idle reference for the energy |

Every row change and data transition of a bit (1 to 0, 0 to 1, held 0, held 1, with all
four address bits toggling or not) occurs among the eight reads. The rows that are not
written keep their initial 0, so every unselected cell on a read bitline has its read
stack on, the largest bitline leakage against a read of 1.

## Initial state
The operating point of a symmetric cell or latch with no mismatch is its metastable point
(note "periph: read bench stopped at 7 ns under method=gear"). The deck sets Q = 0 in
every cell and M = 0 (Q = 1) in every column-read latch with `.ic`.

The cell nets are written as the flat nets of the extracted sk_array
(`xdut.xarr.xr16_xc15_q`). signoff maps a schematic cell net onto the extracted core only
where the deck names it through sk_array's own instance, and here sk_array sits inside
sk_macro, so `xdut.xarr.xr16.xc15.q` is left as written and the extracted run voids on
"IC on non-existent node". With the flat names the deck runs on the extracted core alone.
On the schematic core ngspice ignores the same lines with that warning (a 1 ns transient
of the deck with the schematic sk_array), so `signoff sim ... read --schematic` voids.
The latch nets lie in sk_colrd instances of sk_macro and serve both.

## Figures
| figure | definition |
|---|---|
| access_ns | from the CLK pin at 50 % (rising) to Q within 10 % of VDD of its final level, for the worst bit of the worst read. The time is the last entry into that band before the sample point, 10 ns after the edge, where sk_ctrl samples Q |
| energy_pj | the energy from every source (VDD, VREF and the input sources with their resistors) over one 40 ns read cycle, less that of the 40 ns idle cycle, for the worst of the array-row reads (8-15) |
| read_errors | bits read wrong at the sample point, the canary reads included |

The deck prints its number of time points. A transient that stops before its end gives no
figure.

## Runs
Extracted core (`signoff sim signoff/sweepkeep.toml read --corner C`, sk_array extracted,
the other blocks schematic). Wall times depend on the load of the shared machine.

| corner | access_ns | energy_pj | read_errors | idle_cycle_pj | time points | wall time |
|---|---|---|---|---|---|---|
| ss_cold | 2.0838 (limit 5) | 1.2038 | 0 | 0.0342 | 3,258 | 8 min 0 s |
| tt | 1.2455 | 1.5061 (limit 2) | 0 | 0.0569 | 3,234 | 7 min 23 s |

The bench before this change (18 accesses with two more reads of rows 0 and 15, a 0.5 ns
step limit, the same flat `.ic`) gave access_ns 1.2455, energy_pj 1.507 and no read error
at tt on the extracted core in 9 min 46 s. The step limit is now 2 ns, so the quiet parts
of each cycle take fewer points. The edges still set the step.

## Real writes in place of the cell `.ic` (not kept)
We tried a deck that serves the schematic and the extracted core alike. It set only the
latches with `.ic` and wrote all 16 rows before the reads (12 more writes of 0000). At tt
on the extracted core it gave access_ns 1.246, energy_pj 1.506 and no read error, with
5,893 time points in 12 min 38 s. At ss_cold it stopped at 16.6 ns, before the first
clock edge, with "Timestep too small ... trouble with node vref". Nothing switches there,
and the 272 cells still sit at their metastable point. We did not trace the stop further.
A retry with another step limit inside the deck cannot save such a run, because signoff
voids any run whose log holds "Timestep too small". The deck was also about 70 % slower
than the one kept.
