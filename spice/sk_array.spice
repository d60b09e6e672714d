* sk_array: the drawn core of sweep-keep. 16 rows of sk_cell8t (rows 15..0) and the
* canary row (row 16) of sk_canary8t on shared columns. Every cell is its own instance
* (no m=), so each draws its own mismatch.
* Ports (docs/interfaces.md): WWL16..WWL0 RWL16..RWL0 WBL15..WBL0 WBLB15..WBLB0
* RBL15..RBL0 VRAIL VSS LKB. LKB is the gate bias of the canaries' current sinks (from
* sk_lkbias); it reaches the canary row only.
*
* Estimated wire loads until the core is drawn, per row pitch (sk_rowwire), from an
* assumed cell of 3.6 um (along the word lines) x 2.4 um (along the bitlines):
*   word lines WWL, RWL: Metal2, 16 cells x 3.6 um = 57.6 um at 0.2 fF/um = 11.5 fF each
*     (the access and read-select gates are in the cells' models);
*   bitlines WBL, WBLB, RBL: Metal3, 2.4 um a row at 0.2 fF/um = 0.48 fF a row,
*     8.2 fF over 17 rows (drain junctions are in the cells' models);
*   rail VRAIL: a Metal1 line along each row, 57.6 um at 0.2 fF/um = 11.5 fF, plus the
*     row's n-well to substrate, about 57.6 um x 1.2 um at 0.1 fF/um2 and 115 um of edge
*     at 0.1 fF/um, 18 fF: 30 fF a row, 0.5 pF over 17 rows. The cells' own devices add
*     their junction and gate capacitance to the rail in the models.

.subckt sk_rowwire WWL RWL WBL15 WBL14 WBL13 WBL12 WBL11 WBL10 WBL9 WBL8 WBL7 WBL6 WBL5 WBL4 WBL3
+ WBL2 WBL1 WBL0 WBLB15 WBLB14 WBLB13 WBLB12 WBLB11 WBLB10 WBLB9 WBLB8 WBLB7 WBLB6 WBLB5 WBLB4 WBLB3
+ WBLB2 WBLB1 WBLB0 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1
+ RBL0 VRAIL VSS
* one row pitch of wiring: word lines, three bitlines a column, the rail
CWWL WWL VSS 11.5f ; 57.6 um Metal2 at 0.2 fF/um
CRWL RWL VSS 11.5f ; 57.6 um Metal2 at 0.2 fF/um
CWBL15 WBL15 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CWBLB15 WBLB15 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CRBL15 RBL15 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CWBL14 WBL14 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CWBLB14 WBLB14 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CRBL14 RBL14 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CWBL13 WBL13 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CWBLB13 WBLB13 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CRBL13 RBL13 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CWBL12 WBL12 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CWBLB12 WBLB12 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CRBL12 RBL12 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CWBL11 WBL11 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CWBLB11 WBLB11 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CRBL11 RBL11 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CWBL10 WBL10 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CWBLB10 WBLB10 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CRBL10 RBL10 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CWBL9 WBL9 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CWBLB9 WBLB9 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CRBL9 RBL9 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CWBL8 WBL8 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CWBLB8 WBLB8 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CRBL8 RBL8 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CWBL7 WBL7 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CWBLB7 WBLB7 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CRBL7 RBL7 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CWBL6 WBL6 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CWBLB6 WBLB6 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CRBL6 RBL6 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CWBL5 WBL5 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CWBLB5 WBLB5 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CRBL5 RBL5 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CWBL4 WBL4 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CWBLB4 WBLB4 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CRBL4 RBL4 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CWBL3 WBL3 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CWBLB3 WBLB3 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CRBL3 RBL3 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CWBL2 WBL2 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CWBLB2 WBLB2 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CRBL2 RBL2 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CWBL1 WBL1 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CWBLB1 WBLB1 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CRBL1 RBL1 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CWBL0 WBL0 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CWBLB0 WBLB0 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CRBL0 RBL0 VSS 0.48f ; 2.4 um Metal3 at 0.2 fF/um
CRAIL VRAIL VSS 30f ; 57.6 um Metal1 (11.5 fF) and the row's n-well (18 fF)
.ends

.subckt sk_row WWL RWL WBL15 WBL14 WBL13 WBL12 WBL11 WBL10 WBL9 WBL8 WBL7 WBL6 WBL5 WBL4 WBL3 WBL2
+ WBL1 WBL0 WBLB15 WBLB14 WBLB13 WBLB12 WBLB11 WBLB10 WBLB9 WBLB8 WBLB7 WBLB6 WBLB5 WBLB4 WBLB3
+ WBLB2 WBLB1 WBLB0 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1
+ RBL0 VRAIL VSS
* one row of 16 bit cells
XC15 WWL RWL WBL15 WBLB15 RBL15 VRAIL VSS sk_cell8t
XC14 WWL RWL WBL14 WBLB14 RBL14 VRAIL VSS sk_cell8t
XC13 WWL RWL WBL13 WBLB13 RBL13 VRAIL VSS sk_cell8t
XC12 WWL RWL WBL12 WBLB12 RBL12 VRAIL VSS sk_cell8t
XC11 WWL RWL WBL11 WBLB11 RBL11 VRAIL VSS sk_cell8t
XC10 WWL RWL WBL10 WBLB10 RBL10 VRAIL VSS sk_cell8t
XC9 WWL RWL WBL9 WBLB9 RBL9 VRAIL VSS sk_cell8t
XC8 WWL RWL WBL8 WBLB8 RBL8 VRAIL VSS sk_cell8t
XC7 WWL RWL WBL7 WBLB7 RBL7 VRAIL VSS sk_cell8t
XC6 WWL RWL WBL6 WBLB6 RBL6 VRAIL VSS sk_cell8t
XC5 WWL RWL WBL5 WBLB5 RBL5 VRAIL VSS sk_cell8t
XC4 WWL RWL WBL4 WBLB4 RBL4 VRAIL VSS sk_cell8t
XC3 WWL RWL WBL3 WBLB3 RBL3 VRAIL VSS sk_cell8t
XC2 WWL RWL WBL2 WBLB2 RBL2 VRAIL VSS sk_cell8t
XC1 WWL RWL WBL1 WBLB1 RBL1 VRAIL VSS sk_cell8t
XC0 WWL RWL WBL0 WBLB0 RBL0 VRAIL VSS sk_cell8t
XW WWL RWL WBL15 WBL14 WBL13 WBL12 WBL11 WBL10 WBL9 WBL8 WBL7 WBL6 WBL5 WBL4 WBL3 WBL2 WBL1 WBL0
+ WBLB15 WBLB14 WBLB13 WBLB12 WBLB11 WBLB10 WBLB9 WBLB8 WBLB7 WBLB6 WBLB5 WBLB4 WBLB3 WBLB2 WBLB1
+ WBLB0 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0 VRAIL
+ VSS sk_rowwire
.ends

.subckt sk_canrow WWL RWL WBL15 WBL14 WBL13 WBL12 WBL11 WBL10 WBL9 WBL8 WBL7 WBL6 WBL5 WBL4 WBL3
+ WBL2 WBL1 WBL0 WBLB15 WBLB14 WBLB13 WBLB12 WBLB11 WBLB10 WBLB9 WBLB8 WBLB7 WBLB6 WBLB5 WBLB4 WBLB3
+ WBLB2 WBLB1 WBLB0 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1
+ RBL0 VRAIL VSS LKB
* the canary row: 16 canary cells, written to 1; LKB biases their sinks
CLKB LKB VSS 11.5f ; 57.6 um Metal2 along the row at 0.2 fF/um (the sinks' gates are in the cells' models)
XC15 WWL RWL WBL15 WBLB15 RBL15 VRAIL VSS LKB sk_canary8t
XC14 WWL RWL WBL14 WBLB14 RBL14 VRAIL VSS LKB sk_canary8t
XC13 WWL RWL WBL13 WBLB13 RBL13 VRAIL VSS LKB sk_canary8t
XC12 WWL RWL WBL12 WBLB12 RBL12 VRAIL VSS LKB sk_canary8t
XC11 WWL RWL WBL11 WBLB11 RBL11 VRAIL VSS LKB sk_canary8t
XC10 WWL RWL WBL10 WBLB10 RBL10 VRAIL VSS LKB sk_canary8t
XC9 WWL RWL WBL9 WBLB9 RBL9 VRAIL VSS LKB sk_canary8t
XC8 WWL RWL WBL8 WBLB8 RBL8 VRAIL VSS LKB sk_canary8t
XC7 WWL RWL WBL7 WBLB7 RBL7 VRAIL VSS LKB sk_canary8t
XC6 WWL RWL WBL6 WBLB6 RBL6 VRAIL VSS LKB sk_canary8t
XC5 WWL RWL WBL5 WBLB5 RBL5 VRAIL VSS LKB sk_canary8t
XC4 WWL RWL WBL4 WBLB4 RBL4 VRAIL VSS LKB sk_canary8t
XC3 WWL RWL WBL3 WBLB3 RBL3 VRAIL VSS LKB sk_canary8t
XC2 WWL RWL WBL2 WBLB2 RBL2 VRAIL VSS LKB sk_canary8t
XC1 WWL RWL WBL1 WBLB1 RBL1 VRAIL VSS LKB sk_canary8t
XC0 WWL RWL WBL0 WBLB0 RBL0 VRAIL VSS LKB sk_canary8t
XW WWL RWL WBL15 WBL14 WBL13 WBL12 WBL11 WBL10 WBL9 WBL8 WBL7 WBL6 WBL5 WBL4 WBL3 WBL2 WBL1 WBL0
+ WBLB15 WBLB14 WBLB13 WBLB12 WBLB11 WBLB10 WBLB9 WBLB8 WBLB7 WBLB6 WBLB5 WBLB4 WBLB3 WBLB2 WBLB1
+ WBLB0 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0 VRAIL
+ VSS sk_rowwire
.ends

.subckt sk_array WWL16 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2
+ WWL1 WWL0 RWL16 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1
+ RWL0 WBL15 WBL14 WBL13 WBL12 WBL11 WBL10 WBL9 WBL8 WBL7 WBL6 WBL5 WBL4 WBL3 WBL2 WBL1 WBL0 WBLB15
+ WBLB14 WBLB13 WBLB12 WBLB11 WBLB10 WBLB9 WBLB8 WBLB7 WBLB6 WBLB5 WBLB4 WBLB3 WBLB2 WBLB1 WBLB0
+ RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0 VRAIL VSS
+ LKB
XR16 WWL16 RWL16 WBL15 WBL14 WBL13 WBL12 WBL11 WBL10 WBL9 WBL8 WBL7 WBL6 WBL5 WBL4 WBL3 WBL2 WBL1
+ WBL0 WBLB15 WBLB14 WBLB13 WBLB12 WBLB11 WBLB10 WBLB9 WBLB8 WBLB7 WBLB6 WBLB5 WBLB4 WBLB3 WBLB2
+ WBLB1 WBLB0 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0
+ VRAIL VSS LKB sk_canrow
XR15 WWL15 RWL15 WBL15 WBL14 WBL13 WBL12 WBL11 WBL10 WBL9 WBL8 WBL7 WBL6 WBL5 WBL4 WBL3 WBL2 WBL1
+ WBL0 WBLB15 WBLB14 WBLB13 WBLB12 WBLB11 WBLB10 WBLB9 WBLB8 WBLB7 WBLB6 WBLB5 WBLB4 WBLB3 WBLB2
+ WBLB1 WBLB0 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0
+ VRAIL VSS sk_row
XR14 WWL14 RWL14 WBL15 WBL14 WBL13 WBL12 WBL11 WBL10 WBL9 WBL8 WBL7 WBL6 WBL5 WBL4 WBL3 WBL2 WBL1
+ WBL0 WBLB15 WBLB14 WBLB13 WBLB12 WBLB11 WBLB10 WBLB9 WBLB8 WBLB7 WBLB6 WBLB5 WBLB4 WBLB3 WBLB2
+ WBLB1 WBLB0 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0
+ VRAIL VSS sk_row
XR13 WWL13 RWL13 WBL15 WBL14 WBL13 WBL12 WBL11 WBL10 WBL9 WBL8 WBL7 WBL6 WBL5 WBL4 WBL3 WBL2 WBL1
+ WBL0 WBLB15 WBLB14 WBLB13 WBLB12 WBLB11 WBLB10 WBLB9 WBLB8 WBLB7 WBLB6 WBLB5 WBLB4 WBLB3 WBLB2
+ WBLB1 WBLB0 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0
+ VRAIL VSS sk_row
XR12 WWL12 RWL12 WBL15 WBL14 WBL13 WBL12 WBL11 WBL10 WBL9 WBL8 WBL7 WBL6 WBL5 WBL4 WBL3 WBL2 WBL1
+ WBL0 WBLB15 WBLB14 WBLB13 WBLB12 WBLB11 WBLB10 WBLB9 WBLB8 WBLB7 WBLB6 WBLB5 WBLB4 WBLB3 WBLB2
+ WBLB1 WBLB0 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0
+ VRAIL VSS sk_row
XR11 WWL11 RWL11 WBL15 WBL14 WBL13 WBL12 WBL11 WBL10 WBL9 WBL8 WBL7 WBL6 WBL5 WBL4 WBL3 WBL2 WBL1
+ WBL0 WBLB15 WBLB14 WBLB13 WBLB12 WBLB11 WBLB10 WBLB9 WBLB8 WBLB7 WBLB6 WBLB5 WBLB4 WBLB3 WBLB2
+ WBLB1 WBLB0 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0
+ VRAIL VSS sk_row
XR10 WWL10 RWL10 WBL15 WBL14 WBL13 WBL12 WBL11 WBL10 WBL9 WBL8 WBL7 WBL6 WBL5 WBL4 WBL3 WBL2 WBL1
+ WBL0 WBLB15 WBLB14 WBLB13 WBLB12 WBLB11 WBLB10 WBLB9 WBLB8 WBLB7 WBLB6 WBLB5 WBLB4 WBLB3 WBLB2
+ WBLB1 WBLB0 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0
+ VRAIL VSS sk_row
XR9 WWL9 RWL9 WBL15 WBL14 WBL13 WBL12 WBL11 WBL10 WBL9 WBL8 WBL7 WBL6 WBL5 WBL4 WBL3 WBL2 WBL1 WBL0
+ WBLB15 WBLB14 WBLB13 WBLB12 WBLB11 WBLB10 WBLB9 WBLB8 WBLB7 WBLB6 WBLB5 WBLB4 WBLB3 WBLB2 WBLB1
+ WBLB0 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0 VRAIL
+ VSS sk_row
XR8 WWL8 RWL8 WBL15 WBL14 WBL13 WBL12 WBL11 WBL10 WBL9 WBL8 WBL7 WBL6 WBL5 WBL4 WBL3 WBL2 WBL1 WBL0
+ WBLB15 WBLB14 WBLB13 WBLB12 WBLB11 WBLB10 WBLB9 WBLB8 WBLB7 WBLB6 WBLB5 WBLB4 WBLB3 WBLB2 WBLB1
+ WBLB0 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0 VRAIL
+ VSS sk_row
XR7 WWL7 RWL7 WBL15 WBL14 WBL13 WBL12 WBL11 WBL10 WBL9 WBL8 WBL7 WBL6 WBL5 WBL4 WBL3 WBL2 WBL1 WBL0
+ WBLB15 WBLB14 WBLB13 WBLB12 WBLB11 WBLB10 WBLB9 WBLB8 WBLB7 WBLB6 WBLB5 WBLB4 WBLB3 WBLB2 WBLB1
+ WBLB0 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0 VRAIL
+ VSS sk_row
XR6 WWL6 RWL6 WBL15 WBL14 WBL13 WBL12 WBL11 WBL10 WBL9 WBL8 WBL7 WBL6 WBL5 WBL4 WBL3 WBL2 WBL1 WBL0
+ WBLB15 WBLB14 WBLB13 WBLB12 WBLB11 WBLB10 WBLB9 WBLB8 WBLB7 WBLB6 WBLB5 WBLB4 WBLB3 WBLB2 WBLB1
+ WBLB0 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0 VRAIL
+ VSS sk_row
XR5 WWL5 RWL5 WBL15 WBL14 WBL13 WBL12 WBL11 WBL10 WBL9 WBL8 WBL7 WBL6 WBL5 WBL4 WBL3 WBL2 WBL1 WBL0
+ WBLB15 WBLB14 WBLB13 WBLB12 WBLB11 WBLB10 WBLB9 WBLB8 WBLB7 WBLB6 WBLB5 WBLB4 WBLB3 WBLB2 WBLB1
+ WBLB0 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0 VRAIL
+ VSS sk_row
XR4 WWL4 RWL4 WBL15 WBL14 WBL13 WBL12 WBL11 WBL10 WBL9 WBL8 WBL7 WBL6 WBL5 WBL4 WBL3 WBL2 WBL1 WBL0
+ WBLB15 WBLB14 WBLB13 WBLB12 WBLB11 WBLB10 WBLB9 WBLB8 WBLB7 WBLB6 WBLB5 WBLB4 WBLB3 WBLB2 WBLB1
+ WBLB0 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0 VRAIL
+ VSS sk_row
XR3 WWL3 RWL3 WBL15 WBL14 WBL13 WBL12 WBL11 WBL10 WBL9 WBL8 WBL7 WBL6 WBL5 WBL4 WBL3 WBL2 WBL1 WBL0
+ WBLB15 WBLB14 WBLB13 WBLB12 WBLB11 WBLB10 WBLB9 WBLB8 WBLB7 WBLB6 WBLB5 WBLB4 WBLB3 WBLB2 WBLB1
+ WBLB0 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0 VRAIL
+ VSS sk_row
XR2 WWL2 RWL2 WBL15 WBL14 WBL13 WBL12 WBL11 WBL10 WBL9 WBL8 WBL7 WBL6 WBL5 WBL4 WBL3 WBL2 WBL1 WBL0
+ WBLB15 WBLB14 WBLB13 WBLB12 WBLB11 WBLB10 WBLB9 WBLB8 WBLB7 WBLB6 WBLB5 WBLB4 WBLB3 WBLB2 WBLB1
+ WBLB0 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0 VRAIL
+ VSS sk_row
XR1 WWL1 RWL1 WBL15 WBL14 WBL13 WBL12 WBL11 WBL10 WBL9 WBL8 WBL7 WBL6 WBL5 WBL4 WBL3 WBL2 WBL1 WBL0
+ WBLB15 WBLB14 WBLB13 WBLB12 WBLB11 WBLB10 WBLB9 WBLB8 WBLB7 WBLB6 WBLB5 WBLB4 WBLB3 WBLB2 WBLB1
+ WBLB0 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0 VRAIL
+ VSS sk_row
XR0 WWL0 RWL0 WBL15 WBL14 WBL13 WBL12 WBL11 WBL10 WBL9 WBL8 WBL7 WBL6 WBL5 WBL4 WBL3 WBL2 WBL1 WBL0
+ WBLB15 WBLB14 WBLB13 WBLB12 WBLB11 WBLB10 WBLB9 WBLB8 WBLB7 WBLB6 WBLB5 WBLB4 WBLB3 WBLB2 WBLB1
+ WBLB0 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0 VRAIL
+ VSS sk_row
.ends
