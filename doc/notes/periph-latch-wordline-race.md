# periph: input latches reopened before the word lines closed

**What failed.** First tt run of `tb/read.sp` (inputs of the next access change 1 ns after
each rising edge, as R8 asks, and sk_ctrl changes WE/RE/CSEL at the falling edge). The
latch clock LCLK (the macro clock with a delayed falling edge) fell 0.47 ns after the CLK
pin, but WWL0 fell only 0.58 ns after it (50% points). So for about 0.1 ns the input
latches were transparent and the write drivers parked both bitlines at 0 V while the old
word line was still open: a new address could pulse another row, new data could reach
the old row, and both bitlines low under an open word line pull the cell's 1 node down
through its access stack. The reads came back right in that run; the margin was negative.

**Cause.** The word-line fall went through four gates after the buffered clock (NAND3,
INV, predecode NAND3 with 0.6 um pull-ups into four NOR2 inputs, NOR2), and LCLK's delay
element (NMOS 0.15/1) was too short.

**Fix.** Faster word-line fall: the enable NAND3 pull-ups (CLK) 0.6 -> 1.2 um, the
predecode NAND3 enable pull-ups 0.6 -> 1.5 um, the clocked NOR2 pull-downs 0.5 -> 0.8 um.
Longer LCLK fall: the delay NMOS 0.15/1 -> 0.15/4, LCLK driver resized.

**After** (full read bench, 50% points from the CLK pin, falling edge):

| corner | word line falls | LCLK falls (80%) | margin |
|---|---|---|---|
| tt | 0.41-0.43 ns | 1.54 ns | 1.1 ns |
| ss_cold | 0.63-0.66 ns | 2.01 ns | 1.35 ns |

The word line reaches 10% by 0.49 ns (tt) and 0.74 ns (ss_cold). At the rising edge LCLK
reaches 90% 0.33 ns (tt) / 0.47 ns (ss_cold) after the pin, before RWL reaches 50%
(0.51 / 0.79 ns), so the precharge is off before the read word line opens.
