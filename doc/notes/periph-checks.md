# periph: what was run on the periphery (besides tb/read.sp)

Private decks (not project benches), schematic netlists from `scripts/netlist.tcl`, the
real sk_array; the figures are for the design as it stands.

| check | corner | result |
|---|---|---|
| sk_header, rail from 0.25 V to 95% of VDD (HDR_EN 50% to VRAIL at 95%), real sk_array as the only load | ss_cold | 11.0 ns (budget 30 ns); 18.1 ns with 1 pF more on the rail |
| sk_header off, current into the rail held at 0.45 V / 0.70 V | ff_hot, 1.32 V | 1.11 nA / 1.10 nA (the rail's own load is about 100 nA) |
| sk_rowdec alone, 25 fF / 18 fF on each WWL / RWL: A = 0..15 reads, CSEL read, a write of row 5, a CSEL write, an idle cycle | tt | the one expected word line only, every other line below 0.1 V in the high phase and all below 0.1 V in the low phase |
| sk_macro: write row 3 AAAA, read; RET high with two clock pulses (WE, RE, CSEL high); RET low, one precharge, read | tt | under RET every WWL, RWL, WBL, WBLB, RBL below 8 mV; Q held AAAA throughout; read after RET: AAAA |
| write of row 0 (bit 1 from 0 to 1), short read bench | sf_cold, 1.08 V | cell node crosses 50% about 0.3 ns after WWL does (WWL high for 20 ns); reads back without error |
| clock-edge margins, short read bench | ff_hot, 1.32 V | word lines fall at 0.30-0.37 ns (10%), LCLK at 1.41 ns (80%); LCLK 90% at 0.25 ns, RWL 50% at 0.37 ns; access 0.80 ns, energy 1.70 pJ, 0 errors |

Not run: mismatch samples of the periphery, fs_hot, and the header's wake within the chip
bench (the chip bench's wake_ns covers it).
