# periph: Q lost its word when the macro was clocked under RET

**What failed.** A private macro test (tt): write row 3 <- AAAA, read it, then RET high with
two clock pulses (WE, RE and CSEL high), RET low, one precharge cycle, read again. Word
lines and bitlines stayed at 0 V under RET (26 mV at most), but Q went from AAAA to 0000
at the first clock pulse under RET.

**Cause.** The column read's sense PMOS pair (enable gate from the column clock, input
gate RBL) pulls M high, Q = 0, whenever RBL is low while the column clock is high. Under
RET RBL is parked at 0 V, so any clock under RET "reads" 0. sk_ctrl never clocks the
macro under RET, but the macro's state under RET should not depend on that.

**Fix.** The column reads' clock is PCLK = LCLK & !RET (a NOR of the LCLK chain's LD2 and
RET in sk_macro, 4 devices), held low under RET: precharge and the sense PMOS stay off,
Q holds.

**After.** Same test: Q = AAAA throughout RET, through the wake precharge and the read
after it; under RET every word line, WBL, WBLB and RBL stayed below 8 mV.
