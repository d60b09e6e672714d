# periph: read bench voided by a measure that finds nothing by design

**What failed.** `signoff sim signoff/sweepkeep.toml read --corner tt` printed no figure:
"the measure ta found nothing, and other figures rest on it". The same deck gave
access_ns = 1.11, energy_pj = 1.33, read_errors = 0 under plain ngspice.

**Cause.** The access time of each bit was taken with `meas ... when v(q)=... rise=last`
(or fall=last) first, and only when that failed was the bit checked for having stayed in
its band (a bit that keeps its value has no crossing). A failed measure voids a signoff
run unless the bench lists it in `may_fail`, which the deck cannot set.

**Fix.** The deck now measures the value at the sample point and the minimum and maximum
over the window first (these always succeed), and runs the crossing measure only when the
bit left its band and is back in it at the sample point, so a crossing exists. A bit on
the wrong side of VDD/2 counts as a read error; a bit not yet within 10% at the sample
point takes the whole 10 ns window as its access time.

**After.** tt under signoff: access_ns = 1.1128, energy_pj = 1.3273, read_errors = 0, no
failed measure. Checked on a saved waveform: with one read's expected odd bits flipped the
deck prints read_errors = 8 and access_ns = 10; sampling at 1 ns instead of 10 ns gives
read_errors = 64 and access_ns = 1.
