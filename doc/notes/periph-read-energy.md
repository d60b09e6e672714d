# periph: read energy over budget (column read path)

Figures are `energy_pj` of `tb/read.sp` (every source, a 40 ns read cycle less a 40 ns idle
cycle, worst read) at tt, and a per-block split from a private copy of the macro with a
0 V ammeter in each block's VDD.

**1. First design, 1.67 pJ** (budget 1 pJ, limit 2 pJ). Worst read 0000 after 5555; the
16 column reads took 1.08 pJ of it. Causes: (a) the output latch was opened by CLK
directly, so at every rising edge M was pulled low (Q = 1) while RBL was still high; a 0
read after a 0 read pulsed Q through its full swing (11.5 fF load) and the sense stack
conducted from both sides while RBL fell; (b) the precharge (from a per-column delayed
clock) turned on about 0.1 ns before RWL had fallen and fought the read stack.

**2. Per-column sense enable, 1.69 pJ (short bench: AAAA/5555 reads; 1.29 pJ before).**
A late-rising sense enable and a longer precharge delay were made in each column from
long-L inverters (0.15/4, 0.15/2). That removed the Q pulse and the overlap, but the
long-L gates switch every cycle: 27-31 fJ a column a cycle (measured on the chain alone),
0.45 pJ for 16 columns, more than was saved.

**3. Fix: the timing made once in sk_macro and shared by the 16 columns.** The column
read's CLK pin takes PCLK (= LCLK & !RET: rises with the clock, falls after the word
lines) for the precharge and the sense PMOS enable, and its RE pin takes RSE (latched RE
and the clock with a delayed rise, 0.77 ns at tt) for the NMOS side of the latch. sk_colrd
went from 19 to 13 devices and has no delay element.

**After.** Full bench, tt: 1.33 pJ worst read (0000 after FFFF); VDD split of that read:
column reads 0.72 pJ (16 RBLs of about 17 fF, 0.4 pJ; Q loads; CLKB and M), decoder 0.20,
clock and timing buffers 0.40 (CLKI, LCLK, PCLK, RSE and their estimated wires, 76 fF of
it), latches 0.01. AAAA and 5555 read back to back: 1.19-1.27 pJ; FFFF reads 0.87-1.12 pJ.
ss_cold: 1.05 pJ worst, sf_cold 1.07 pJ (signoff sim).
Still 0.33 pJ over the 1 pJ budget (0.67 pJ under the 2 pJ limit); what is left is
mostly the bitlines and the shared clock wires, which are estimates until the layout.
