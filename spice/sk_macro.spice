* sk_macro: the sweep-keep macro, 16 words x 16 bits of 8T SRAM with its canary row,
* periphery and retention regulator. Hand-written level above the xschem leaves.
* Ports (docs/interfaces.md): VDD VSS VREF CLK A3..A0 CSEL WE RE D15..D0 Q15..Q0 RET
* HDR_EN REG_EN BLEED_EN CAP_EN CODE3..CODE0 VRAIL VARR.
*
* Sub-blocks: sk_latch (23), sk_rowdec, sk_wdrv (16), sk_colrd (16), sk_header (leaf
* netlists from signoff), sk_regulator (spice/sk_regulator.spice) and sk_array (the drawn
* core), all included by the decks; this file includes nothing.
*
* Clocking (docs/interfaces.md "The macro's clock"). Four clock signals, made once here
* from the CLK pin and shared by all rows and columns:
*   CLKI  the buffered clock: word-line enables in sk_rowdec (WWL, RWL = CLK & row & WE/RE).
*   LCLK  CLK with its falling edge delayed (rises one gate after CLKI, falls 1.6 ns after
*         CLK at tt, 2.1 ns at ss_cold, a nanosecond after every word line has fallen):
*         - the input latches (A, CSEL, WE, RE, D) close at the rising edge and reopen only
*           once the word lines are low, so inputs that change at the falling edge (as
*           sk_ctrl changes them) or anywhere in the high phase can neither pulse another
*           row nor write new data into the old row (R8);
*         - the write drivers' CLK: WBL/WBLB hold the data until the word line is low and
*           only then park at 0 V (both bitlines low under an open word line would pull
*           the cell's 1 node down);
*   PCLK  LCLK & !RET, the column reads' CLK: precharge while it is low (it starts after
*         RWL has fallen and stops before RWL rises), sense PMOS enabled while it is high;
*         low under RET whatever CLK does, so Q holds while RBL is parked.
*   RSE   the read sense enable, REL & CLK with its rising edge delayed (0.77 ns at tt,
*         1.07 ns at ss_cold, when a 0 read has pulled RBL to about 0.4 V), falling at once
*         with CLK: the column reads' RE pin. The output latches load only on read cycles and
*         close before the precharge starts; a 0 read after a 0 read does not pulse Q.
* The array's rail pin is VARR; the bench joins VARR to VRAIL through its ammeter.
*
* Estimated wire loads (C elements below) assume the array's 3.6 um x 2.4 um cell
* (spice/sk_array.spice): array 57.6 um wide (16 columns), 41 um tall (17 rows); the
* column circuits (D latch, write driver, column read) pitch-matched under it; decoder
* and the other latches on its left. Metal2/3 at 0.2 fF/um.
*
* Devices: 23 latches x 6 = 138, sk_rowdec 236, 16 sk_wdrv x 16 = 256,
* 16 sk_colrd x 13 = 208, sk_header 3, clocks and timing 22: 863 in the periphery
* (sk_array and sk_regulator not counted).

.subckt sk_macro VDD VSS VREF CLK A3 A2 A1 A0 CSEL WE RE D15 D14 D13 D12 D11 D10 D9 D8
+ D7 D6 D5 D4 D3 D2 D1 D0 Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 RET
+ HDR_EN REG_EN BLEED_EN CAP_EN CODE3 CODE2 CODE1 CODE0 VRAIL VARR

* --- clock buffers and timing (shared by every column) ---------------------------------
* CLK -> CLKN -> CLKI: two inverters, the second sized for CLKI's load (below).
XMCK1P CLKN CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; drives the CLKI, LCLK and SD1 stages (about 9 fF)
XMCK1N CLKN CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; half the PMOS
XMCK2P CLKI CLKN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; CLKI: decoder enables only (about 40 fF with wire)
XMCK2N CLKI CLKN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; half the PMOS
* LCLK = CLK with its falling edge delayed: CLKN -> LD1 (slow fall) -> LD2 -> LCLK.
XMLC1P LD1 CLKN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; fast rise: LCLK rises soon after CLKI, so the precharge is off before RWL rises
XMLC1N LD1 CLKN VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 m=1 ; weak, long L: LD1 falls slowly; LCLK falls 1.6 ns after CLK at tt (2.1 ns ss_cold), the word lines at 0.4 (0.65) ns
XMLC2P LD2 LD1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; restores the slow edge, drives the LCLK and PCLK drivers (about 16 fF)
XMLC2N LD2 LD1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ; LD2 falls fast at the rising edge (LCLK, PCLK rise)
XMLC3P LCLK LD2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; LCLK is about 56 fF (23 latches, 16 write drivers, wire)
XMLC3N LCLK LD2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1 ; half the PMOS
* PCLK = LCLK & !RET, the column reads' clock: NOR(LD2, RET). Under RET it stays low whatever
* CLK does, so the sense PMOS stays off and Q holds while RBL is parked at 0 V.
XMPK1P NPK RET VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; NOR pull-up, two in series: PCLK is about 40 fF (16 precharge and sense gates, wire)
XMPK2P PCLK LD2 NPK VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; NOR pull-up, clock input next to the output
XMPK1N PCLK LD2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ; NOR pull-down (clock)
XMPK2N PCLK RET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; NOR pull-down (RET), static
* RSE, the read sense enable = RE (latched) & CLK with its rising edge delayed:
* CLKN -> SD1 (slow rise, fast fall) -> NAND(SD1, REL) -> RSE.
XMSD1P SD1 CLKN VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1 ; weak, long L: RSE rises 0.77 ns after CLK at tt (1.07 ss_cold), when a 0 read has pulled RBL to about 0.4 V
XMSD1N SD1 CLKN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; SD1, hence RSE, falls within three gate delays of the falling edge
XMSE1P RSEB SD1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; NAND pull-up
XMSE2P RSEB REL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; NAND pull-up
XMSE1N RSEB SD1 NSE VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 ; NAND pull-down, two in series
XMSE2N NSE REL VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 ; NAND pull-down
XMSE3P RSE RSEB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; RSE is about 25 fF (16 sense NMOS, wire)
XMSE3N RSE RSEB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; fast fall closes all 16 output latches at the falling edge
CWCLKI CLKI VSS 20f ; CLKI wire: 40 um up the decoder, 60 um from the clock buffer
CWLCLK LCLK VSS 24f ; LCLK wire: 60 um along the column circuits (D latches and write drivers share the 3.6 um pitch), 30 um to the decoder's latches, 30 um from the buffer
CWPCLK PCLK VSS 16f ; PCLK wire: 60 um along the column reads, 20 um from the buffer
CWRSE RSE VSS 16f ; RSE wire: 80 um along the column reads

* --- input latches (transparent while LCLK is low) -----------------------------------
XLA3 A3 LCLK A3L VDD VSS sk_latch
XLA2 A2 LCLK A2L VDD VSS sk_latch
XLA1 A1 LCLK A1L VDD VSS sk_latch
XLA0 A0 LCLK A0L VDD VSS sk_latch
XLCS CSEL LCLK CSELL VDD VSS sk_latch
XLWE WE LCLK WEL VDD VSS sk_latch
XLRE RE LCLK REL VDD VSS sk_latch
XLD15 D15 LCLK D15L VDD VSS sk_latch
XLD14 D14 LCLK D14L VDD VSS sk_latch
XLD13 D13 LCLK D13L VDD VSS sk_latch
XLD12 D12 LCLK D12L VDD VSS sk_latch
XLD11 D11 LCLK D11L VDD VSS sk_latch
XLD10 D10 LCLK D10L VDD VSS sk_latch
XLD9 D9 LCLK D9L VDD VSS sk_latch
XLD8 D8 LCLK D8L VDD VSS sk_latch
XLD7 D7 LCLK D7L VDD VSS sk_latch
XLD6 D6 LCLK D6L VDD VSS sk_latch
XLD5 D5 LCLK D5L VDD VSS sk_latch
XLD4 D4 LCLK D4L VDD VSS sk_latch
XLD3 D3 LCLK D3L VDD VSS sk_latch
XLD2 D2 LCLK D2L VDD VSS sk_latch
XLD1 D1 LCLK D1L VDD VSS sk_latch
XLD0 D0 LCLK D0L VDD VSS sk_latch
CWA3 A3L VSS 6f ; latched address to the predecoder: 30 um
CWA2 A2L VSS 6f ; 30 um
CWA1 A1L VSS 6f ; 30 um
CWA0 A0L VSS 6f ; 30 um
CWCS CSELL VSS 6f ; 30 um
CWWE WEL VSS 16f ; WE to the decoder and along the 16 write drivers: 80 um
CWRE REL VSS 16f ; RE to the decoder and along the 16 column reads: 80 um
CWRET RET VSS 24f ; RET to the decoder, both column rows: 120 um

* --- row decoder ---------------------------------------------------------------------
XDEC A3L A2L A1L A0L CSELL WEL REL CLKI RET
+ WWL16 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0
+ RWL16 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0
+ VDD VSS sk_rowdec

* --- array (rail pin on VARR) ----------------------------------------------------------
XARR WWL16 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0
+ RWL16 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0
+ WBL15 WBL14 WBL13 WBL12 WBL11 WBL10 WBL9 WBL8 WBL7 WBL6 WBL5 WBL4 WBL3 WBL2 WBL1 WBL0
+ WBLB15 WBLB14 WBLB13 WBLB12 WBLB11 WBLB10 WBLB9 WBLB8 WBLB7 WBLB6 WBLB5 WBLB4 WBLB3 WBLB2 WBLB1 WBLB0
+ RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0
+ VARR VSS LKB sk_array

* --- write drivers (clocked by LCLK) ------------------------------------------------------
XWD15 D15L WEL LCLK RET WBL15 WBLB15 VDD VSS sk_wdrv
XWD14 D14L WEL LCLK RET WBL14 WBLB14 VDD VSS sk_wdrv
XWD13 D13L WEL LCLK RET WBL13 WBLB13 VDD VSS sk_wdrv
XWD12 D12L WEL LCLK RET WBL12 WBLB12 VDD VSS sk_wdrv
XWD11 D11L WEL LCLK RET WBL11 WBLB11 VDD VSS sk_wdrv
XWD10 D10L WEL LCLK RET WBL10 WBLB10 VDD VSS sk_wdrv
XWD9 D9L WEL LCLK RET WBL9 WBLB9 VDD VSS sk_wdrv
XWD8 D8L WEL LCLK RET WBL8 WBLB8 VDD VSS sk_wdrv
XWD7 D7L WEL LCLK RET WBL7 WBLB7 VDD VSS sk_wdrv
XWD6 D6L WEL LCLK RET WBL6 WBLB6 VDD VSS sk_wdrv
XWD5 D5L WEL LCLK RET WBL5 WBLB5 VDD VSS sk_wdrv
XWD4 D4L WEL LCLK RET WBL4 WBLB4 VDD VSS sk_wdrv
XWD3 D3L WEL LCLK RET WBL3 WBLB3 VDD VSS sk_wdrv
XWD2 D2L WEL LCLK RET WBL2 WBLB2 VDD VSS sk_wdrv
XWD1 D1L WEL LCLK RET WBL1 WBLB1 VDD VSS sk_wdrv
XWD0 D0L WEL LCLK RET WBL0 WBLB0 VDD VSS sk_wdrv

* --- column reads (CLK = PCLK, RE = RSE) --------------------------------------------------
XRD15 RBL15 PCLK RSE RET Q15 VDD VSS sk_colrd
XRD14 RBL14 PCLK RSE RET Q14 VDD VSS sk_colrd
XRD13 RBL13 PCLK RSE RET Q13 VDD VSS sk_colrd
XRD12 RBL12 PCLK RSE RET Q12 VDD VSS sk_colrd
XRD11 RBL11 PCLK RSE RET Q11 VDD VSS sk_colrd
XRD10 RBL10 PCLK RSE RET Q10 VDD VSS sk_colrd
XRD9 RBL9 PCLK RSE RET Q9 VDD VSS sk_colrd
XRD8 RBL8 PCLK RSE RET Q8 VDD VSS sk_colrd
XRD7 RBL7 PCLK RSE RET Q7 VDD VSS sk_colrd
XRD6 RBL6 PCLK RSE RET Q6 VDD VSS sk_colrd
XRD5 RBL5 PCLK RSE RET Q5 VDD VSS sk_colrd
XRD4 RBL4 PCLK RSE RET Q4 VDD VSS sk_colrd
XRD3 RBL3 PCLK RSE RET Q3 VDD VSS sk_colrd
XRD2 RBL2 PCLK RSE RET Q2 VDD VSS sk_colrd
XRD1 RBL1 PCLK RSE RET Q1 VDD VSS sk_colrd
XRD0 RBL0 PCLK RSE RET Q0 VDD VSS sk_colrd

* bitline ends: array edge to the column circuits, 5 um of Metal3 each
CWB15 WBL15 VSS 1f ; 5 um Metal3
CWB14 WBL14 VSS 1f ; 5 um Metal3
CWB13 WBL13 VSS 1f ; 5 um Metal3
CWB12 WBL12 VSS 1f ; 5 um Metal3
CWB11 WBL11 VSS 1f ; 5 um Metal3
CWB10 WBL10 VSS 1f ; 5 um Metal3
CWB9 WBL9 VSS 1f ; 5 um Metal3
CWB8 WBL8 VSS 1f ; 5 um Metal3
CWB7 WBL7 VSS 1f ; 5 um Metal3
CWB6 WBL6 VSS 1f ; 5 um Metal3
CWB5 WBL5 VSS 1f ; 5 um Metal3
CWB4 WBL4 VSS 1f ; 5 um Metal3
CWB3 WBL3 VSS 1f ; 5 um Metal3
CWB2 WBL2 VSS 1f ; 5 um Metal3
CWB1 WBL1 VSS 1f ; 5 um Metal3
CWB0 WBL0 VSS 1f ; 5 um Metal3
CWBB15 WBLB15 VSS 1f ; 5 um Metal3
CWBB14 WBLB14 VSS 1f ; 5 um Metal3
CWBB13 WBLB13 VSS 1f ; 5 um Metal3
CWBB12 WBLB12 VSS 1f ; 5 um Metal3
CWBB11 WBLB11 VSS 1f ; 5 um Metal3
CWBB10 WBLB10 VSS 1f ; 5 um Metal3
CWBB9 WBLB9 VSS 1f ; 5 um Metal3
CWBB8 WBLB8 VSS 1f ; 5 um Metal3
CWBB7 WBLB7 VSS 1f ; 5 um Metal3
CWBB6 WBLB6 VSS 1f ; 5 um Metal3
CWBB5 WBLB5 VSS 1f ; 5 um Metal3
CWBB4 WBLB4 VSS 1f ; 5 um Metal3
CWBB3 WBLB3 VSS 1f ; 5 um Metal3
CWBB2 WBLB2 VSS 1f ; 5 um Metal3
CWBB1 WBLB1 VSS 1f ; 5 um Metal3
CWBB0 WBLB0 VSS 1f ; 5 um Metal3
CWR15 RBL15 VSS 1f ; 5 um Metal3
CWR14 RBL14 VSS 1f ; 5 um Metal3
CWR13 RBL13 VSS 1f ; 5 um Metal3
CWR12 RBL12 VSS 1f ; 5 um Metal3
CWR11 RBL11 VSS 1f ; 5 um Metal3
CWR10 RBL10 VSS 1f ; 5 um Metal3
CWR9 RBL9 VSS 1f ; 5 um Metal3
CWR8 RBL8 VSS 1f ; 5 um Metal3
CWR7 RBL7 VSS 1f ; 5 um Metal3
CWR6 RBL6 VSS 1f ; 5 um Metal3
CWR5 RBL5 VSS 1f ; 5 um Metal3
CWR4 RBL4 VSS 1f ; 5 um Metal3
CWR3 RBL3 VSS 1f ; 5 um Metal3
CWR2 RBL2 VSS 1f ; 5 um Metal3
CWR1 RBL1 VSS 1f ; 5 um Metal3
CWR0 RBL0 VSS 1f ; 5 um Metal3

* --- rail: header and regulator on VRAIL --------------------------------------------------
XHDR HDR_EN VRAIL VDD VSS sk_header
XREG VREF CODE3 CODE2 CODE1 CODE0 REG_EN BLEED_EN CAP_EN VRAIL LKB VDD VSS sk_regulator
.ends sk_macro
