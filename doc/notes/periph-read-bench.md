# periph: the read bench

## Setup
The read testbench (tb/read.sp) runs sk_macro in active mode. The header is on, RET is low
and the regulator is enabled at code 7, as sk_ctrl leaves it in active mode (REG_EN high,
CAP_EN and BLEED_EN low). VREF is 0.25 V from a source. Every input comes through a source
resistance with 150 ps edges. Each Q is loaded with the D input of a sg13g2 flip-flop
(sg13g2_dfrbp_1, 1.55 fF in the typical liberty) and 10 fF.

The bench makes 18 accesses. CLK is high for 20 ns as sk_ctrl drives it (one 50 MHz
cycle), with a period of 40 ns. The inputs of access k+1 change 1 ns after the rising edge
of access k, while its word line is still open, so the input latches must hold them off
until the word line has closed.

| accesses | what (row = A3..A0) |
|---|---|
| 0-3 | writes of row 0 with AAAA, row 15 with 5555, row 5 with 0000 and row 10 with FFFF, so that the rows change back to back, every address bit toggles and the data are complementary |
| 4-7 | the canary row (CSEL, A = 0): write 0000, read, write FFFF, read |
| 8-17 | reads with row changes and complementary data back to back: 0 AAAA, 15 5555, 0 AAAA, 15 5555, 5 0000, 10 FFFF, 5 0000, 0 AAAA, 10 FFFF, 15 5555 |
| 18-19 | no access (CLK low), the idle reference for the energy |

## Figures
| figure | definition |
|---|---|
| access_ns | from the CLK pin at 50 % (rising) to Q within 10 % of VDD of its final level, for the worst bit of the worst read. The time is the last entry into that band before the sample point, 10 ns after the edge, where sk_ctrl samples Q |
| energy_pj | the energy from every source (VDD, VREF and the input sources with their resistors) over one 40 ns read cycle, less that of the 40 ns idle cycle, for the worst of the array-row reads (8-17) |
| read_errors | bits read wrong at the sample point, the canary reads included |
