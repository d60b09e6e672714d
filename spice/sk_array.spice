.subckt sk_row WWL RWL WBL15 WBL14 WBL13 WBL12 WBL11 WBL10 WBL9 WBL8 WBL7 WBL6 WBL5 WBL4 WBL3 WBL2
+ WBL1 WBL0 WBLB15 WBLB14 WBLB13 WBLB12 WBLB11 WBLB10 WBLB9 WBLB8 WBLB7 WBLB6 WBLB5 WBLB4 WBLB3
+ WBLB2 WBLB1 WBLB0 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1
+ RBL0 VRAIL VSS
* ROW OF 16 BIT CELLS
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
.ends

.subckt sk_canrow WWL RWL WBL15 WBL14 WBL13 WBL12 WBL11 WBL10 WBL9 WBL8 WBL7 WBL6 WBL5 WBL4 WBL3
+ WBL2 WBL1 WBL0 WBLB15 WBLB14 WBLB13 WBLB12 WBLB11 WBLB10 WBLB9 WBLB8 WBLB7 WBLB6 WBLB5 WBLB4 WBLB3
+ WBLB2 WBLB1 WBLB0 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1
+ RBL0 VRAIL VSS LKB
* CANARY ROW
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
.ends

* ARRAY
* Every cell is its own instance (no m=), so each draws its own mismatch.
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
