# sweep-keep: block interfaces and timing

The contract between the blocks, the calibration logic and the benches. Port
orders are the SPICE subcircuit orders; buses are written out highest bit first
with the bit number after the name (A3 A2 A1 A0), never with brackets, because
XSPICE reads brackets as vectors.

## Supplies and levels
- VDD 1.08-1.32 V (the decks' {vdd}), VSS 0 V. Every control is a VDD-level
  logic signal, active high.
- VRAIL: the array rail. Full supply through sk_header when HDR_EN is high;
  regulated by sk_regulator when the header is off.
- VARR: the array's own rail pin on sk_macro. The bench joins it to VRAIL
  through its ammeter, so that the retention current of the array and canary
  row can be read; nothing else of the macro hangs on VARR.
- VREF: 0.25 V from the bench, through a source resistance.

## Codes
CODE[3:0] = c sets the rail to V(c) = 0.25 V + c x 30 mV: code 15 is 0.70 V,
code 0 is 0.25 V.

## Ports
| block | ports |
|---|---|
| sk_cell8t | WWL RWL WBL WBLB RBL VRAIL VSS |
| sk_canary8t | WWL RWL WBL WBLB RBL VRAIL VSS LKB |
| sk_array | WWL16..WWL0 RWL16..RWL0 WBL15..WBL0 WBLB15..WBLB0 RBL15..RBL0 VRAIL VSS LKB |
| sk_latch | D CLK Q VDD VSS |
| sk_rowdec | A3..A0 CSEL WE RE CLK RET WWL16..WWL0 RWL16..RWL0 VDD VSS |
| sk_colrd | RBL CLK RE RET Q VDD VSS |
| sk_wdrv | D WE CLK RET WBL WBLB VDD VSS |
| sk_header | HDR_EN VRAIL VDD VSS |
| sk_ota5t | INP INN OUT IBP VDD VSS |
| sk_rstring | VRAIL CODE3..CODE0 TAP VDD VSS |
| sk_bleed | VRAIL BLEED_EN IBN IBP VREF VDD VSS (IBP and VREF: a copy of the OTA tail at its ceiling, for the replica of the pass) |
| sk_bias | REG_EN IBP IBN VDD VSS |
| sk_lkbias | REG_EN IBP LKB VDD VSS |
| sk_regulator | VREF CODE3..CODE0 REG_EN BLEED_EN CAP_EN VRAIL LKB VDD VSS (LKB: the canary sinks' bias from its sk_lkbias, to sk_array in sk_macro) |
| sk_macro | VDD VSS VREF CLK A3..A0 CSEL WE RE D15..D0 Q15..Q0 RET HDR_EN REG_EN BLEED_EN CAP_EN CODE3..CODE0 VRAIL VARR |

Row 16 of the array is the canary row; CSEL high selects it (A is then ignored).

## The macro's clock
- CLK low: the input latches (A, CSEL, WE, RE, D) are transparent; the read
  bitlines precharge from a delayed copy of the clock, starting after RWL has
  fallen.
- CLK high: the latches hold; WWL = CLK & row & WE, RWL = CLK & row & RE; the
  write drivers drive WBL = D, WBLB = !D while CLK & WE; the column reads sense
  RBL and their output latches load (open while CLK is high) on read cycles only.
  Q holds while CLK is low.
- Q equals the D that was written to the word.
- RET high: all word lines low, RBL and both write bitlines parked at 0 V,
  precharge off. The calibration dwell and sleep are both in this state.

## Cell polarity
- The storage node Q takes WBL's value in a write. The read stack (gate QB,
  then gate RWL) pulls RBL low when the cell stores 0.
- The canaries are written to 1 (all-ones canary word, 16'hFFFF): their current
  sink (gate LKB, biased by sk_lkbias while REG_EN is high) pulls the node that
  stores 1, so a canary that fails reads back 0. Holding 1 each canary draws its
  sink current (about 8-29 nA by corner, half the figure before the sink was halved; not yet measured on the halved sink); holding 0 it draws none, so sk_ctrl writes
  the canary row to 0 (the complement of the canary word) once the search is over,
  before cal_done and ready rise and so before any sleep.

## Calibration logic timing (sk_ctrl)
The logic runs from a 50 MHz clock (20 ns) and drives the macro's CLK only on
accesses (one high cycle per access). Counts are in that clock's cycles and are
parameters of sk_ctrl, sized at the slowest corner.

| phase | what | count |
|---|---|---|
| pump | power-up: REG_EN on at code 15; 14 pulses of header on (cap out, 2 cycles) and cap in (header off, 10 cycles), one switch a cycle | 14 x 14 (3.9 us) |
| precharge | regulator at code 15, BLEED_EN on, CAP_EN on: rail and cap to V(15) | 250 (5 us) |
| canary write | CAP_EN off; then header on, RET off, write the canary word | 1 + one access |
| step c: descent | RET on; then header off, CAP_EN on (the rail shares charge with the cap, which holds the last code), regulator at c | 1 + 100 (2 us) |
| step c: dwell | retention at V(c) | 100 (2 us) |
| step c: read | CAP_EN off; then header on with RET off and the read set up; then the read of the canary word | 1 + 1 + 3 |
| park | after the search: the canary row written to 0 (one access); then BLEED_EN off, cal_done and ready | 3 |
| sleep | RET on, header off, CAP_EN on, regulator at cal_code, BLEED_EN on for the descent count, then off for the settle count; the hold starts | 100 + 50 |
| wake | CAP_EN off; then header on, RET off and ready | 2 |

BLEED_EN stays high from the precharge to the park: the bleed and the big pass
segment carry the canaries' sinks through every step, so the rail holds its code in
the dwell while the canaries still hold 1, and the pass is released when they flip.

## Clocks inside sk_macro
The macro makes its timed clocks once and shares them (per-column delay elements
cost about 0.45 pJ a cycle):
- CLKI: the buffered clock, for the row decoder's word-line enables.
- LCLK: CLK with its falling edge delayed (1.6 ns at tt, 2.1 ns at ss_cold): the
  input latches and the write drivers' CLK pin, so the latches reopen and the
  bitlines park only after every word line has fallen.
- PCLK = LCLK & !RET: the column reads' CLK pin (Q holds under RET even if the
  macro is clocked then).
- RSE: the latched RE with a clock whose rising edge is delayed 0.77 ns: the column
  reads' RE pin.
So sk_colrd's CLK and RE pins and sk_wdrv's CLK pin carry these timed signals, not
the plain clock and latched RE; the macro's own pins behave as above.
