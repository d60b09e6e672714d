# sk_macro: clocks, periphery and wire loads

## The macro
sk_macro is the sweep-keep macro, 16 words of 16 bits of 8T SRAM with its canary row,
periphery and retention regulator. It is written by hand above the xschem leaves and
includes nothing. The decks include spice/sk_regulator.spice and spice/sk_macro.spice,
and signoff supplies the leaf netlists (sk_latch, sk_rowdec, sk_wdrv, sk_colrd,
sk_header) and the drawn core sk_array. The array's rail pin is VARR, and the testbench
joins VARR to VRAIL through its ammeter.

The periphery has 863 devices. These are 23 latches of 6 (138), sk_rowdec (236), 16
sk_wdrv of 16 (256), 16 sk_colrd of 13 (208), sk_header (3) and 22 in the clocks and
timing. sk_array and sk_regulator are not counted.

## Clocks
Four clock signals are made once from the CLK pin and shared by all rows and columns.

| signal | made as | drives | timing |
|---|---|---|---|
| CLKI | CLK through two inverters | the word-line enables in sk_rowdec | one buffer delay |
| LCLK | CLK with its falling edge delayed | the input latches and the write drivers | rises one gate after CLKI; falls 1.6 ns after CLK at tt and 2.1 ns at ss_cold |
| PCLK | LCLK & !RET | the column reads' CLK | low under RET |
| RSE | latched RE & CLK, rising edge delayed | the column reads' RE | rises 0.77 ns after CLK at tt and 1.07 ns at ss_cold; falls with CLK |

The word lines fall 0.4 ns after CLK at tt (0.65 ns at ss_cold), so LCLK falls about a
nanosecond after every word line is low. The input latches (A, CSEL, WE, RE, D) close at
the rising edge and reopen only then. Inputs that change at the falling edge, as sk_ctrl
changes them, or anywhere in the high phase can therefore neither pulse another row nor
write new data into the old row. The write drivers take LCLK as their clock, so WBL and
WBLB hold the data until the word line is low and only then park at 0 V. Both bitlines low
under an open word line would pull the cell's 1 node down. The note "periph: input latches
reopened before the word lines closed" gives the failure that set this delay.

LCLK rises soon after CLKI, so the precharge is off before RWL rises. PCLK runs the
precharge while it is low, which starts after RWL has fallen and stops before RWL rises,
and it enables the sense PMOS while it is high. Under RET it stays low whatever CLK does,
so the sense PMOS stays off and Q holds while RBL is parked at 0 V (see "periph: Q lost its
word when the macro was clocked under RET").

RSE rises when a 0 read has pulled RBL to about 0.4 V and falls at once with CLK. The
output latches thus load only on read cycles and close before the precharge starts, and a
0 read after a 0 read does not pulse Q.

| devices | size (W/L um) | load and reason |
|---|---|---|
| CLK to CLKN | 2/0.13, 1/0.13 | the CLKI, LCLK and SD1 stages, about 9 fF |
| CLKN to CLKI | 2/0.13, 1/0.13 | the decoder enables only, about 40 fF with wire |
| LD1 pull-up | 1/0.13 | fast rise, so LCLK rises soon after CLKI |
| LD1 pull-down | 0.15/4 | weak and long, so LD1 falls slowly and delays LCLK's fall |
| LD2 inverter | 2/0.13, 1.2/0.13 | restores the slow edge and drives the LCLK and PCLK drivers (about 16 fF). LD2 falls fast at the rising edge |
| LCLK driver | 4/0.13, 2/0.13, 2 fingers | about 56 fF of 23 latches, 16 write drivers and wire |
| PCLK NOR2 | pull-ups 4/0.13 in series, pull-downs 1.5/0.13 (clock) and 0.5/0.13 (RET, static) | about 40 fF of 16 precharge and sense gates and wire. The clock input sits next to the output |
| SD1 pull-up | 0.15/1 | weak and long, so RSE rises late |
| SD1 pull-down | 0.5/0.13 | RSE falls within three gate delays of the falling edge |
| RSE NAND2 | 0.6 pull-ups, 0.8 pull-downs in series | |
| RSE driver | 2/0.13, 1/0.13 | about 25 fF of 16 sense NMOS and wire. Its fast fall closes all 16 output latches at the falling edge |

## Wire loads
The wire loads are estimates until the core is drawn. They assume the array's 3.6 um x
2.4 um cell, so the array is 57.6 um wide (16 columns) and 41 um tall (17 rows). The column
circuits (D latch, write driver, column read) are pitch-matched under it, and the decoder
and the other latches sit on its left. Metal2 and Metal3 are taken at 0.2 fF/um.

| net | C | wire |
|---|---|---|
| CLKI | 20 fF | 40 um up the decoder, 60 um from the clock buffer |
| LCLK | 24 fF | 60 um along the column circuits, 30 um to the decoder's latches, 30 um from the buffer |
| PCLK | 16 fF | 60 um along the column reads, 20 um from the buffer |
| RSE | 16 fF | 80 um along the column reads |
| A3L..A0L, CSELL | 6 fF | 30 um to the predecoder |
| WEL, REL | 16 fF | 80 um to the decoder and along the 16 write drivers or column reads |
| RET | 24 fF | 120 um to the decoder and both rows of column circuits |
| WBL, WBLB, RBL ends | 1 fF | 5 um of Metal3 from the array edge to the column circuits |

## sk_latch
sk_latch is a single-phase (TSPC) latch, transparent while CLK is low and holding while
CLK is high. With CLK low it is two inverters in a row, X = !D and Q = D. With CLK high the
clocked PMOS are off, so X can only fall and Q can only fall from a high X, and either way
Q keeps its value (held by M6 or, floating, on its gate load). The hold is dynamic, which
is acceptable because the macro's CLK is high for one cycle of the logic's clock an
access. No inverted clock is needed, so a latch has 6 devices.

| device | size | reason |
|---|---|---|
| M1 | 0.3/0.13 | data PMOS of stage 1, in series with M2, 1.5 times M3 for a middle trip. It is small because the clock load of 23 latches is most of LCLK |
| M2 | 0.3/0.13 | clock PMOS of stage 1, off while CLK is high |
| M3 | 0.2/0.13 | data NMOS of stage 1. X drives only M4 and M6 |
| M4, M5 | 0.6/0.13 | output pull-up and its clock PMOS. Q fans out to the decoder (about 5 fF), a write driver (4 fF) or, for WE and RE, 16 columns (30 fF, 0.6 ns). All settle in the 20 ns low phase |
| M6 | 0.3/0.13 | output pull-down, for about equal edges with the two-PMOS stack |

## sk_rowdec
sk_rowdec is a static 4 to 16 row decoder with the canary row 16. Its inputs are the
latched A, CSEL, WE and RE, and CLK is the buffered macro clock CLKI.

- ENW = CLK & WE & !RET and ENR = CLK & RE & !RET.
- The predecode is active low. PWBj = !(A1A0 = j & ENW), PRBj = !(A1A0 = j & ENR) and
  QBk = !(A3A2 = k & !CSEL).
- Row i = 4k + j has WWLi = NOR(PWBj, QBk) and RWLi = NOR(PRBj, QBk). The canary row has
  WWL16 = NOR(CSELB, ENWB) and RWL16 = NOR(CSELB, ENRB).
- CSEL high deselects rows 0-15 (every QBk high) and A is ignored. RET high holds ENW and
  ENR low and ENWB and ENRB high, so every word line is low.

The clock path to a word line is NAND3, INV, NAND3, NOR2 (four gates), and the latest input
of each gate sits next to its output. A WWL carries 16 cells of 4 access gates (0.15/0.13)
and 11.5 fF of wire, about 25 fF. An RWL carries 16 read-select gates (0.3/0.13) and
11.5 fF, about 18 fF. The decoder has 236 devices.

| devices | size | reason |
|---|---|---|
| address inverters | 0.6/0.3 | each drives two NAND3 (about 3 fF) |
| CSEL inverter | 1/0.5 | CSELB drives four NAND3 and the two canary NOR2 (about 8 fF) |
| RET inverter | 0.6/0.3 | RETB into the two enable NAND3, static in a cycle |
| enable NAND3 pull-ups | 1.2 (CLK), 0.6, 0.6 | ENWB and ENRB drive an inverter and a canary NOR2 (about 8 fF). The CLK pull-up makes them rise fast at the falling edge, which closes the word lines |
| enable NAND3 pull-downs | 1, three in series | 1.7 times the PMOS for the stack. CLK arrives last, so it sits next to the output |
| enable inverters | 2/1 | ENW and ENR drive four predecode NAND3 and their wire across the decoder (about 12 fF) |
| predecode NAND3 pull-ups | 0.6, 0.6, 1.5 (enable) | PWB and PRB rise at the falling edge into four NOR2 inputs and wire (about 14 fF), closing the word lines early |
| predecode NAND3 pull-downs | 1, three in series | the enable sits next to the output. PWB or PRB falling opens the word line, and three 1 um devices in series pull its 12 fF in about 60 ps |
| word-line NOR2 pull-ups | 2, two in series | row address next to VDD, clock next to the word line. They raise WWL in 0.30 ns and RWL in 0.24 ns (10-90 %, ss_cold) |
| word-line NOR2 pull-downs | 0.5 (row address), 0.8 (clock) | the row address holds the unselected word lines at 0 V. The clocked one closes the word line in 0.17 ns (90-10 %, ss_cold), well before the latches reopen |
| canary NOR2 | 2, 2, 0.5, 0.5 | as the word-line NOR2. The canary row is one gate earlier on the clock path (ENWB, ENRB) |

## sk_colrd
sk_colrd is one column's read path, with the RBL precharge, a skewed single-ended sense and
the output latch in one clocked stage of 13 devices. Its CLK is PCLK and its RE is RSE.

A cell storing 0 pulls RBL down, and the PMOS pair takes M high (Q = 0) at once. A cell
storing 1 leaves RBL high, and when RE rises the NMOS pair takes M low (Q = 1). By the time
RE rises a discharging RBL is below the NMOS threshold, so a 0 read after a 0 read does not
pulse Q. Q therefore equals the stored bit, and it holds while CLK is low and in write
cycles (RE low). The PMOS side can pull M high only while RBL is low, which happens only
when the cell read 0 (Q = 0 already) or under RET, when CLK is held low and MPS1 is off, so
it never corrupts Q. Under RET the precharge is off (MPC2) and MNK parks RBL at 0 V.

| device | size | reason |
|---|---|---|
| MI1P, MI1N | 0.4/0.13, 0.3/0.13 | CLKB, the local inverted clock, drives MPS1 only (about 1.5 fF) and falls within a gate delay of the rising edge, ahead of RWL |
| MPC1 | 1/0.13 | precharge, on while CLK is low. With MPC2 it restores RBL (about 17 fF) from 0 V in 0.37 ns (10-90 %) at ss_cold, well inside the low phase |
| MPC2 | 1/0.13 | precharge off under RET |
| MNK | 0.3/0.13 | parks RBL at 0 V under RET, where it only holds it |
| MPS1 | 1/0.13 | sense PMOS enable, on while CLK is high |
| MPS2 | 1/0.13 | sense input. M rises as soon as RBL is a PMOS threshold below VDD, against the keeper NMOS alone while RE is low, which is the skewed, high trip |
| MNS1 | 0.4/0.13 | sense input for a 1, pulls M low when RE rises if RBL is still high |
| MNS2 | 0.4/0.13 | read sense enable. Two 0.4 um in series beat the keeper PMOS about 8 to 1 |
| MOP | 1.2/0.13 | Q driver into a flip-flop input and 10 fF (11.5 fF), about 0.1 ns at ss_cold |
| MON | 0.6/0.13 | Q pull-down, half of MOP for equal edges |
| MKP, MKN | 0.15/0.5 | weak keepers that hold M between reads |

## sk_wdrv
sk_wdrv is one column's write driver. WBL = D and WBLB = !D while CLK and WE are high and
RET is low. Otherwise both bitlines are held at 0 V, in idle cycles, reads, the calibration
dwell and sleep. It is two NOR3 gates, NOR3(!D, ENB, RET) and NOR3(D, ENB, RET), sharing
their RET and ENB pull-up PMOS, with ENB = NAND(CLK, WE). A write is done by the bitline at
0 V through the cell's access stack, since that bitline was parked there already, and the
other bitline rises through three PMOS in series. In sk_macro its CLK is LCLK.

| device | size | reason |
|---|---|---|
| MEP1, MEP2 | 0.3/0.13 | NAND pull-ups. ENB drives 3 gates (about 3 fF), and they are small because CLK is the shared LCLK |
| MEN1, MEN2 | 0.4/0.13 | NAND pull-downs in series. ENB falls in one gate delay and opens the drive |
| MDP, MDN | 0.5/0.13, 0.3/0.13 | data inverter. DB drives MPB and MNB1, about 3 fF |
| MPR, MPE, MPB, MPBB | 2/0.13 | the shared pull-ups (off under RET, on only while CLK and WE) and the data pull-ups. Three 2 um PMOS in series raise a bitline (about 12 fF) in 0.26 ns (10-90 %) at ss_cold |
| MNB1, MNBB1 | 0.6/0.13 | hold the bitline at 0 V while writing. The cell's 1 node sinks a few uA through its access stack, so the bitline rises tens of mV at most |
| MNB2, MNBB2 | 0.6/0.13 | park the bitlines after a write (ENB high) |
| MNB3, MNBB3 | 0.3/0.13 | park the bitlines under RET whatever CLK and WE do |

## sk_header
sk_header is a PMOS power switch from VDD to VRAIL with its gate driver. HDR_EN high pulls G
low and turns the switch on for active mode, with the array at full supply. HDR_EN low puts
G at VDD. In retention the regulator holds VRAIL and the off switch faces VDD - VRAIL
(0.6-1.1 V) with V_GS = 0.

| device | size | reason |
|---|---|---|
| MDP | 1/0.13 | driver pull-up (switch off). G is about 10 fF of switch gate, so it switches in under 0.1 ns |
| MDN | 0.5/0.13 | driver pull-down (switch on) |
| MSW | 4/0.5, 2 fingers | takes 1.5 pF from 0.25 V to 95 % of 1.08 V in about 11 ns at ss_cold (budget 30 ns) |

MSW's L is 0.5 um rather than the minimum, for 8 times less off current. That is about
1.1 nA at ff_hot, 1.32 V, with 0.87 V across it, against the rail's load of about 100 nA.
