.subckt sk_macro VDD VSS VREF CLK A3 A2 A1 A0 CSEL WE RE D15 D14 D13 D12 D11 D10 D9 D8
+ D7 D6 D5 D4 D3 D2 D1 D0 Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 RET
+ HDR_EN REG_EN BLEED_EN CAP_EN CODE3 CODE2 CODE1 CODE0 VRAIL VARR

* CLOCK BUFFERS
XMCK1P CLKN CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; about 9 fF of clock stages
XMCK1N CLKN CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMCK2P CLKI CLKN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; CLKI, about 40 fF with wire
XMCK2N CLKI CLKN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* LCLK, FALLING EDGE DELAYED
XMLC1P LD1 CLKN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; fast rise, precharge off before RWL rises
XMLC1N LD1 CLKN VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 m=1 ; weak, long L: LCLK falls after the word lines
XMLC2P LD2 LD1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; LCLK and PCLK drivers, about 16 fF
XMLC2N LD2 LD1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ; fast fall at the rising edge
XMLC3P LCLK LD2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; LCLK, about 56 fF
XMLC3N LCLK LD2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1

* PCLK = NOR(LD2, RET)
* PCLK stays low under RET whatever CLK does, so Q holds while RBL is parked at 0 V.
XMPK1P NPK RET VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; PCLK, about 40 fF
XMPK2P PCLK LD2 NPK VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; clock input next to the output
XMPK1N PCLK LD2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMPK2N PCLK RET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; RET, static

* RSE = REL & CLK, RISING EDGE DELAYED
XMSD1P SD1 CLKN VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1 ; weak, long L: RSE rises once a 0 read has pulled RBL down
XMSD1N SD1 CLKN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; RSE falls within three gate delays
XMSE1P RSEB SD1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMSE2P RSEB REL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMSE1N RSEB SD1 NSE VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMSE2N NSE REL VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMSE3P RSE RSEB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; RSE, about 25 fF
XMSE3N RSE RSEB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; fast fall closes the output latches

* CLOCK WIRES
CWCLKI CLKI VSS 20f ; 100 um
CWLCLK LCLK VSS 24f ; 120 um
CWPCLK PCLK VSS 16f ; 80 um
CWRSE RSE VSS 16f ; 80 um

* INPUT LATCHES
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
CWA3 A3L VSS 6f ; 30 um
CWA2 A2L VSS 6f ; 30 um
CWA1 A1L VSS 6f ; 30 um
CWA0 A0L VSS 6f ; 30 um
CWCS CSELL VSS 6f ; 30 um
CWWE WEL VSS 16f ; 80 um
CWRE REL VSS 16f ; 80 um
CWRET RET VSS 24f ; 120 um

* ROW DECODER
XDEC A3L A2L A1L A0L CSELL WEL REL CLKI RET
+ WWL16 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0
+ RWL16 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0
+ VDD VSS sk_rowdec

* ARRAY
* The rail pin is VARR, which the testbench joins to VRAIL through its ammeter.
XARR WWL16 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0
+ RWL16 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0
+ WBL15 WBL14 WBL13 WBL12 WBL11 WBL10 WBL9 WBL8 WBL7 WBL6 WBL5 WBL4 WBL3 WBL2 WBL1 WBL0
+ WBLB15 WBLB14 WBLB13 WBLB12 WBLB11 WBLB10 WBLB9 WBLB8 WBLB7 WBLB6 WBLB5 WBLB4 WBLB3 WBLB2 WBLB1 WBLB0
+ RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0
+ VARR VSS LKB sk_array

* WRITE DRIVERS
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

* COLUMN READS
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

* BITLINE ENDS
CWB15 WBL15 VSS 1f
CWB14 WBL14 VSS 1f
CWB13 WBL13 VSS 1f
CWB12 WBL12 VSS 1f
CWB11 WBL11 VSS 1f
CWB10 WBL10 VSS 1f
CWB9 WBL9 VSS 1f
CWB8 WBL8 VSS 1f
CWB7 WBL7 VSS 1f
CWB6 WBL6 VSS 1f
CWB5 WBL5 VSS 1f
CWB4 WBL4 VSS 1f
CWB3 WBL3 VSS 1f
CWB2 WBL2 VSS 1f
CWB1 WBL1 VSS 1f
CWB0 WBL0 VSS 1f
CWBB15 WBLB15 VSS 1f
CWBB14 WBLB14 VSS 1f
CWBB13 WBLB13 VSS 1f
CWBB12 WBLB12 VSS 1f
CWBB11 WBLB11 VSS 1f
CWBB10 WBLB10 VSS 1f
CWBB9 WBLB9 VSS 1f
CWBB8 WBLB8 VSS 1f
CWBB7 WBLB7 VSS 1f
CWBB6 WBLB6 VSS 1f
CWBB5 WBLB5 VSS 1f
CWBB4 WBLB4 VSS 1f
CWBB3 WBLB3 VSS 1f
CWBB2 WBLB2 VSS 1f
CWBB1 WBLB1 VSS 1f
CWBB0 WBLB0 VSS 1f
CWR15 RBL15 VSS 1f
CWR14 RBL14 VSS 1f
CWR13 RBL13 VSS 1f
CWR12 RBL12 VSS 1f
CWR11 RBL11 VSS 1f
CWR10 RBL10 VSS 1f
CWR9 RBL9 VSS 1f
CWR8 RBL8 VSS 1f
CWR7 RBL7 VSS 1f
CWR6 RBL6 VSS 1f
CWR5 RBL5 VSS 1f
CWR4 RBL4 VSS 1f
CWR3 RBL3 VSS 1f
CWR2 RBL2 VSS 1f
CWR1 RBL1 VSS 1f
CWR0 RBL0 VSS 1f

* RAIL
XHDR HDR_EN VRAIL VDD VSS sk_header
XREG VREF CODE3 CODE2 CODE1 CODE0 REG_EN BLEED_EN CAP_EN VRAIL LKB VDD VSS sk_regulator
.ends sk_macro
