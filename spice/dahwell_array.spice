* Dahwell array: 16 x 16 all-PMOS 2T gain cells in the common BD_C well

.subckt dahwell_bitcell WBL RBL WWL RWL BDC
* write: L = 1.0 gives 48 fA off current at 85 C against 831 fA at L = 0.5 (pfet_g5v0d10v5.tbl, leakage)
* storage junction: 4.04 um^2 and 8.2 um of p+ as drawn give Cjp = 2.5 fF at 1.8 V (0.47 fF/um^2, 0.078 fF/um), so C_DN = 2.9 fF with a 0
xwrite dn WWL WBL BDC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.0 ad=4.042 pd=8.2 as=0.1218 ps=1.42
* read: L = 0.5 for 32 uA/um at Vsg = 1.8 V, and its small gate keeps alpha at 0.08 (0.26 of 3.18 fF, dahwell_bitcell.tbl)
xread RBL dn RWL BDC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
.ends dahwell_bitcell

.subckt dahwell_array
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ BDC VSS

* The well's capacitance to the substrate is not a device here: the extraction of the drawn
* array carries it (0.43 pF), and LVS compares drawn devices only.

* word 0
xr00c00 WBL0 RBL0 WWL0 RWL0 BDC dahwell_bitcell
xr00c01 WBL1 RBL1 WWL0 RWL0 BDC dahwell_bitcell
xr00c02 WBL2 RBL2 WWL0 RWL0 BDC dahwell_bitcell
xr00c03 WBL3 RBL3 WWL0 RWL0 BDC dahwell_bitcell
xr00c04 WBL4 RBL4 WWL0 RWL0 BDC dahwell_bitcell
xr00c05 WBL5 RBL5 WWL0 RWL0 BDC dahwell_bitcell
xr00c06 WBL6 RBL6 WWL0 RWL0 BDC dahwell_bitcell
xr00c07 WBL7 RBL7 WWL0 RWL0 BDC dahwell_bitcell
xr00c08 WBL8 RBL8 WWL0 RWL0 BDC dahwell_bitcell
xr00c09 WBL9 RBL9 WWL0 RWL0 BDC dahwell_bitcell
xr00c10 WBL10 RBL10 WWL0 RWL0 BDC dahwell_bitcell
xr00c11 WBL11 RBL11 WWL0 RWL0 BDC dahwell_bitcell
xr00c12 WBL12 RBL12 WWL0 RWL0 BDC dahwell_bitcell
xr00c13 WBL13 RBL13 WWL0 RWL0 BDC dahwell_bitcell
xr00c14 WBL14 RBL14 WWL0 RWL0 BDC dahwell_bitcell
xr00c15 WBL15 RBL15 WWL0 RWL0 BDC dahwell_bitcell

* word 1
xr01c00 WBL0 RBL0 WWL1 RWL1 BDC dahwell_bitcell
xr01c01 WBL1 RBL1 WWL1 RWL1 BDC dahwell_bitcell
xr01c02 WBL2 RBL2 WWL1 RWL1 BDC dahwell_bitcell
xr01c03 WBL3 RBL3 WWL1 RWL1 BDC dahwell_bitcell
xr01c04 WBL4 RBL4 WWL1 RWL1 BDC dahwell_bitcell
xr01c05 WBL5 RBL5 WWL1 RWL1 BDC dahwell_bitcell
xr01c06 WBL6 RBL6 WWL1 RWL1 BDC dahwell_bitcell
xr01c07 WBL7 RBL7 WWL1 RWL1 BDC dahwell_bitcell
xr01c08 WBL8 RBL8 WWL1 RWL1 BDC dahwell_bitcell
xr01c09 WBL9 RBL9 WWL1 RWL1 BDC dahwell_bitcell
xr01c10 WBL10 RBL10 WWL1 RWL1 BDC dahwell_bitcell
xr01c11 WBL11 RBL11 WWL1 RWL1 BDC dahwell_bitcell
xr01c12 WBL12 RBL12 WWL1 RWL1 BDC dahwell_bitcell
xr01c13 WBL13 RBL13 WWL1 RWL1 BDC dahwell_bitcell
xr01c14 WBL14 RBL14 WWL1 RWL1 BDC dahwell_bitcell
xr01c15 WBL15 RBL15 WWL1 RWL1 BDC dahwell_bitcell

* word 2
xr02c00 WBL0 RBL0 WWL2 RWL2 BDC dahwell_bitcell
xr02c01 WBL1 RBL1 WWL2 RWL2 BDC dahwell_bitcell
xr02c02 WBL2 RBL2 WWL2 RWL2 BDC dahwell_bitcell
xr02c03 WBL3 RBL3 WWL2 RWL2 BDC dahwell_bitcell
xr02c04 WBL4 RBL4 WWL2 RWL2 BDC dahwell_bitcell
xr02c05 WBL5 RBL5 WWL2 RWL2 BDC dahwell_bitcell
xr02c06 WBL6 RBL6 WWL2 RWL2 BDC dahwell_bitcell
xr02c07 WBL7 RBL7 WWL2 RWL2 BDC dahwell_bitcell
xr02c08 WBL8 RBL8 WWL2 RWL2 BDC dahwell_bitcell
xr02c09 WBL9 RBL9 WWL2 RWL2 BDC dahwell_bitcell
xr02c10 WBL10 RBL10 WWL2 RWL2 BDC dahwell_bitcell
xr02c11 WBL11 RBL11 WWL2 RWL2 BDC dahwell_bitcell
xr02c12 WBL12 RBL12 WWL2 RWL2 BDC dahwell_bitcell
xr02c13 WBL13 RBL13 WWL2 RWL2 BDC dahwell_bitcell
xr02c14 WBL14 RBL14 WWL2 RWL2 BDC dahwell_bitcell
xr02c15 WBL15 RBL15 WWL2 RWL2 BDC dahwell_bitcell

* word 3
xr03c00 WBL0 RBL0 WWL3 RWL3 BDC dahwell_bitcell
xr03c01 WBL1 RBL1 WWL3 RWL3 BDC dahwell_bitcell
xr03c02 WBL2 RBL2 WWL3 RWL3 BDC dahwell_bitcell
xr03c03 WBL3 RBL3 WWL3 RWL3 BDC dahwell_bitcell
xr03c04 WBL4 RBL4 WWL3 RWL3 BDC dahwell_bitcell
xr03c05 WBL5 RBL5 WWL3 RWL3 BDC dahwell_bitcell
xr03c06 WBL6 RBL6 WWL3 RWL3 BDC dahwell_bitcell
xr03c07 WBL7 RBL7 WWL3 RWL3 BDC dahwell_bitcell
xr03c08 WBL8 RBL8 WWL3 RWL3 BDC dahwell_bitcell
xr03c09 WBL9 RBL9 WWL3 RWL3 BDC dahwell_bitcell
xr03c10 WBL10 RBL10 WWL3 RWL3 BDC dahwell_bitcell
xr03c11 WBL11 RBL11 WWL3 RWL3 BDC dahwell_bitcell
xr03c12 WBL12 RBL12 WWL3 RWL3 BDC dahwell_bitcell
xr03c13 WBL13 RBL13 WWL3 RWL3 BDC dahwell_bitcell
xr03c14 WBL14 RBL14 WWL3 RWL3 BDC dahwell_bitcell
xr03c15 WBL15 RBL15 WWL3 RWL3 BDC dahwell_bitcell

* word 4
xr04c00 WBL0 RBL0 WWL4 RWL4 BDC dahwell_bitcell
xr04c01 WBL1 RBL1 WWL4 RWL4 BDC dahwell_bitcell
xr04c02 WBL2 RBL2 WWL4 RWL4 BDC dahwell_bitcell
xr04c03 WBL3 RBL3 WWL4 RWL4 BDC dahwell_bitcell
xr04c04 WBL4 RBL4 WWL4 RWL4 BDC dahwell_bitcell
xr04c05 WBL5 RBL5 WWL4 RWL4 BDC dahwell_bitcell
xr04c06 WBL6 RBL6 WWL4 RWL4 BDC dahwell_bitcell
xr04c07 WBL7 RBL7 WWL4 RWL4 BDC dahwell_bitcell
xr04c08 WBL8 RBL8 WWL4 RWL4 BDC dahwell_bitcell
xr04c09 WBL9 RBL9 WWL4 RWL4 BDC dahwell_bitcell
xr04c10 WBL10 RBL10 WWL4 RWL4 BDC dahwell_bitcell
xr04c11 WBL11 RBL11 WWL4 RWL4 BDC dahwell_bitcell
xr04c12 WBL12 RBL12 WWL4 RWL4 BDC dahwell_bitcell
xr04c13 WBL13 RBL13 WWL4 RWL4 BDC dahwell_bitcell
xr04c14 WBL14 RBL14 WWL4 RWL4 BDC dahwell_bitcell
xr04c15 WBL15 RBL15 WWL4 RWL4 BDC dahwell_bitcell

* word 5
xr05c00 WBL0 RBL0 WWL5 RWL5 BDC dahwell_bitcell
xr05c01 WBL1 RBL1 WWL5 RWL5 BDC dahwell_bitcell
xr05c02 WBL2 RBL2 WWL5 RWL5 BDC dahwell_bitcell
xr05c03 WBL3 RBL3 WWL5 RWL5 BDC dahwell_bitcell
xr05c04 WBL4 RBL4 WWL5 RWL5 BDC dahwell_bitcell
xr05c05 WBL5 RBL5 WWL5 RWL5 BDC dahwell_bitcell
xr05c06 WBL6 RBL6 WWL5 RWL5 BDC dahwell_bitcell
xr05c07 WBL7 RBL7 WWL5 RWL5 BDC dahwell_bitcell
xr05c08 WBL8 RBL8 WWL5 RWL5 BDC dahwell_bitcell
xr05c09 WBL9 RBL9 WWL5 RWL5 BDC dahwell_bitcell
xr05c10 WBL10 RBL10 WWL5 RWL5 BDC dahwell_bitcell
xr05c11 WBL11 RBL11 WWL5 RWL5 BDC dahwell_bitcell
xr05c12 WBL12 RBL12 WWL5 RWL5 BDC dahwell_bitcell
xr05c13 WBL13 RBL13 WWL5 RWL5 BDC dahwell_bitcell
xr05c14 WBL14 RBL14 WWL5 RWL5 BDC dahwell_bitcell
xr05c15 WBL15 RBL15 WWL5 RWL5 BDC dahwell_bitcell

* word 6
xr06c00 WBL0 RBL0 WWL6 RWL6 BDC dahwell_bitcell
xr06c01 WBL1 RBL1 WWL6 RWL6 BDC dahwell_bitcell
xr06c02 WBL2 RBL2 WWL6 RWL6 BDC dahwell_bitcell
xr06c03 WBL3 RBL3 WWL6 RWL6 BDC dahwell_bitcell
xr06c04 WBL4 RBL4 WWL6 RWL6 BDC dahwell_bitcell
xr06c05 WBL5 RBL5 WWL6 RWL6 BDC dahwell_bitcell
xr06c06 WBL6 RBL6 WWL6 RWL6 BDC dahwell_bitcell
xr06c07 WBL7 RBL7 WWL6 RWL6 BDC dahwell_bitcell
xr06c08 WBL8 RBL8 WWL6 RWL6 BDC dahwell_bitcell
xr06c09 WBL9 RBL9 WWL6 RWL6 BDC dahwell_bitcell
xr06c10 WBL10 RBL10 WWL6 RWL6 BDC dahwell_bitcell
xr06c11 WBL11 RBL11 WWL6 RWL6 BDC dahwell_bitcell
xr06c12 WBL12 RBL12 WWL6 RWL6 BDC dahwell_bitcell
xr06c13 WBL13 RBL13 WWL6 RWL6 BDC dahwell_bitcell
xr06c14 WBL14 RBL14 WWL6 RWL6 BDC dahwell_bitcell
xr06c15 WBL15 RBL15 WWL6 RWL6 BDC dahwell_bitcell

* word 7
xr07c00 WBL0 RBL0 WWL7 RWL7 BDC dahwell_bitcell
xr07c01 WBL1 RBL1 WWL7 RWL7 BDC dahwell_bitcell
xr07c02 WBL2 RBL2 WWL7 RWL7 BDC dahwell_bitcell
xr07c03 WBL3 RBL3 WWL7 RWL7 BDC dahwell_bitcell
xr07c04 WBL4 RBL4 WWL7 RWL7 BDC dahwell_bitcell
xr07c05 WBL5 RBL5 WWL7 RWL7 BDC dahwell_bitcell
xr07c06 WBL6 RBL6 WWL7 RWL7 BDC dahwell_bitcell
xr07c07 WBL7 RBL7 WWL7 RWL7 BDC dahwell_bitcell
xr07c08 WBL8 RBL8 WWL7 RWL7 BDC dahwell_bitcell
xr07c09 WBL9 RBL9 WWL7 RWL7 BDC dahwell_bitcell
xr07c10 WBL10 RBL10 WWL7 RWL7 BDC dahwell_bitcell
xr07c11 WBL11 RBL11 WWL7 RWL7 BDC dahwell_bitcell
xr07c12 WBL12 RBL12 WWL7 RWL7 BDC dahwell_bitcell
xr07c13 WBL13 RBL13 WWL7 RWL7 BDC dahwell_bitcell
xr07c14 WBL14 RBL14 WWL7 RWL7 BDC dahwell_bitcell
xr07c15 WBL15 RBL15 WWL7 RWL7 BDC dahwell_bitcell

* word 8
xr08c00 WBL0 RBL0 WWL8 RWL8 BDC dahwell_bitcell
xr08c01 WBL1 RBL1 WWL8 RWL8 BDC dahwell_bitcell
xr08c02 WBL2 RBL2 WWL8 RWL8 BDC dahwell_bitcell
xr08c03 WBL3 RBL3 WWL8 RWL8 BDC dahwell_bitcell
xr08c04 WBL4 RBL4 WWL8 RWL8 BDC dahwell_bitcell
xr08c05 WBL5 RBL5 WWL8 RWL8 BDC dahwell_bitcell
xr08c06 WBL6 RBL6 WWL8 RWL8 BDC dahwell_bitcell
xr08c07 WBL7 RBL7 WWL8 RWL8 BDC dahwell_bitcell
xr08c08 WBL8 RBL8 WWL8 RWL8 BDC dahwell_bitcell
xr08c09 WBL9 RBL9 WWL8 RWL8 BDC dahwell_bitcell
xr08c10 WBL10 RBL10 WWL8 RWL8 BDC dahwell_bitcell
xr08c11 WBL11 RBL11 WWL8 RWL8 BDC dahwell_bitcell
xr08c12 WBL12 RBL12 WWL8 RWL8 BDC dahwell_bitcell
xr08c13 WBL13 RBL13 WWL8 RWL8 BDC dahwell_bitcell
xr08c14 WBL14 RBL14 WWL8 RWL8 BDC dahwell_bitcell
xr08c15 WBL15 RBL15 WWL8 RWL8 BDC dahwell_bitcell

* word 9
xr09c00 WBL0 RBL0 WWL9 RWL9 BDC dahwell_bitcell
xr09c01 WBL1 RBL1 WWL9 RWL9 BDC dahwell_bitcell
xr09c02 WBL2 RBL2 WWL9 RWL9 BDC dahwell_bitcell
xr09c03 WBL3 RBL3 WWL9 RWL9 BDC dahwell_bitcell
xr09c04 WBL4 RBL4 WWL9 RWL9 BDC dahwell_bitcell
xr09c05 WBL5 RBL5 WWL9 RWL9 BDC dahwell_bitcell
xr09c06 WBL6 RBL6 WWL9 RWL9 BDC dahwell_bitcell
xr09c07 WBL7 RBL7 WWL9 RWL9 BDC dahwell_bitcell
xr09c08 WBL8 RBL8 WWL9 RWL9 BDC dahwell_bitcell
xr09c09 WBL9 RBL9 WWL9 RWL9 BDC dahwell_bitcell
xr09c10 WBL10 RBL10 WWL9 RWL9 BDC dahwell_bitcell
xr09c11 WBL11 RBL11 WWL9 RWL9 BDC dahwell_bitcell
xr09c12 WBL12 RBL12 WWL9 RWL9 BDC dahwell_bitcell
xr09c13 WBL13 RBL13 WWL9 RWL9 BDC dahwell_bitcell
xr09c14 WBL14 RBL14 WWL9 RWL9 BDC dahwell_bitcell
xr09c15 WBL15 RBL15 WWL9 RWL9 BDC dahwell_bitcell

* word 10
xr10c00 WBL0 RBL0 WWL10 RWL10 BDC dahwell_bitcell
xr10c01 WBL1 RBL1 WWL10 RWL10 BDC dahwell_bitcell
xr10c02 WBL2 RBL2 WWL10 RWL10 BDC dahwell_bitcell
xr10c03 WBL3 RBL3 WWL10 RWL10 BDC dahwell_bitcell
xr10c04 WBL4 RBL4 WWL10 RWL10 BDC dahwell_bitcell
xr10c05 WBL5 RBL5 WWL10 RWL10 BDC dahwell_bitcell
xr10c06 WBL6 RBL6 WWL10 RWL10 BDC dahwell_bitcell
xr10c07 WBL7 RBL7 WWL10 RWL10 BDC dahwell_bitcell
xr10c08 WBL8 RBL8 WWL10 RWL10 BDC dahwell_bitcell
xr10c09 WBL9 RBL9 WWL10 RWL10 BDC dahwell_bitcell
xr10c10 WBL10 RBL10 WWL10 RWL10 BDC dahwell_bitcell
xr10c11 WBL11 RBL11 WWL10 RWL10 BDC dahwell_bitcell
xr10c12 WBL12 RBL12 WWL10 RWL10 BDC dahwell_bitcell
xr10c13 WBL13 RBL13 WWL10 RWL10 BDC dahwell_bitcell
xr10c14 WBL14 RBL14 WWL10 RWL10 BDC dahwell_bitcell
xr10c15 WBL15 RBL15 WWL10 RWL10 BDC dahwell_bitcell

* word 11
xr11c00 WBL0 RBL0 WWL11 RWL11 BDC dahwell_bitcell
xr11c01 WBL1 RBL1 WWL11 RWL11 BDC dahwell_bitcell
xr11c02 WBL2 RBL2 WWL11 RWL11 BDC dahwell_bitcell
xr11c03 WBL3 RBL3 WWL11 RWL11 BDC dahwell_bitcell
xr11c04 WBL4 RBL4 WWL11 RWL11 BDC dahwell_bitcell
xr11c05 WBL5 RBL5 WWL11 RWL11 BDC dahwell_bitcell
xr11c06 WBL6 RBL6 WWL11 RWL11 BDC dahwell_bitcell
xr11c07 WBL7 RBL7 WWL11 RWL11 BDC dahwell_bitcell
xr11c08 WBL8 RBL8 WWL11 RWL11 BDC dahwell_bitcell
xr11c09 WBL9 RBL9 WWL11 RWL11 BDC dahwell_bitcell
xr11c10 WBL10 RBL10 WWL11 RWL11 BDC dahwell_bitcell
xr11c11 WBL11 RBL11 WWL11 RWL11 BDC dahwell_bitcell
xr11c12 WBL12 RBL12 WWL11 RWL11 BDC dahwell_bitcell
xr11c13 WBL13 RBL13 WWL11 RWL11 BDC dahwell_bitcell
xr11c14 WBL14 RBL14 WWL11 RWL11 BDC dahwell_bitcell
xr11c15 WBL15 RBL15 WWL11 RWL11 BDC dahwell_bitcell

* word 12
xr12c00 WBL0 RBL0 WWL12 RWL12 BDC dahwell_bitcell
xr12c01 WBL1 RBL1 WWL12 RWL12 BDC dahwell_bitcell
xr12c02 WBL2 RBL2 WWL12 RWL12 BDC dahwell_bitcell
xr12c03 WBL3 RBL3 WWL12 RWL12 BDC dahwell_bitcell
xr12c04 WBL4 RBL4 WWL12 RWL12 BDC dahwell_bitcell
xr12c05 WBL5 RBL5 WWL12 RWL12 BDC dahwell_bitcell
xr12c06 WBL6 RBL6 WWL12 RWL12 BDC dahwell_bitcell
xr12c07 WBL7 RBL7 WWL12 RWL12 BDC dahwell_bitcell
xr12c08 WBL8 RBL8 WWL12 RWL12 BDC dahwell_bitcell
xr12c09 WBL9 RBL9 WWL12 RWL12 BDC dahwell_bitcell
xr12c10 WBL10 RBL10 WWL12 RWL12 BDC dahwell_bitcell
xr12c11 WBL11 RBL11 WWL12 RWL12 BDC dahwell_bitcell
xr12c12 WBL12 RBL12 WWL12 RWL12 BDC dahwell_bitcell
xr12c13 WBL13 RBL13 WWL12 RWL12 BDC dahwell_bitcell
xr12c14 WBL14 RBL14 WWL12 RWL12 BDC dahwell_bitcell
xr12c15 WBL15 RBL15 WWL12 RWL12 BDC dahwell_bitcell

* word 13
xr13c00 WBL0 RBL0 WWL13 RWL13 BDC dahwell_bitcell
xr13c01 WBL1 RBL1 WWL13 RWL13 BDC dahwell_bitcell
xr13c02 WBL2 RBL2 WWL13 RWL13 BDC dahwell_bitcell
xr13c03 WBL3 RBL3 WWL13 RWL13 BDC dahwell_bitcell
xr13c04 WBL4 RBL4 WWL13 RWL13 BDC dahwell_bitcell
xr13c05 WBL5 RBL5 WWL13 RWL13 BDC dahwell_bitcell
xr13c06 WBL6 RBL6 WWL13 RWL13 BDC dahwell_bitcell
xr13c07 WBL7 RBL7 WWL13 RWL13 BDC dahwell_bitcell
xr13c08 WBL8 RBL8 WWL13 RWL13 BDC dahwell_bitcell
xr13c09 WBL9 RBL9 WWL13 RWL13 BDC dahwell_bitcell
xr13c10 WBL10 RBL10 WWL13 RWL13 BDC dahwell_bitcell
xr13c11 WBL11 RBL11 WWL13 RWL13 BDC dahwell_bitcell
xr13c12 WBL12 RBL12 WWL13 RWL13 BDC dahwell_bitcell
xr13c13 WBL13 RBL13 WWL13 RWL13 BDC dahwell_bitcell
xr13c14 WBL14 RBL14 WWL13 RWL13 BDC dahwell_bitcell
xr13c15 WBL15 RBL15 WWL13 RWL13 BDC dahwell_bitcell

* word 14
xr14c00 WBL0 RBL0 WWL14 RWL14 BDC dahwell_bitcell
xr14c01 WBL1 RBL1 WWL14 RWL14 BDC dahwell_bitcell
xr14c02 WBL2 RBL2 WWL14 RWL14 BDC dahwell_bitcell
xr14c03 WBL3 RBL3 WWL14 RWL14 BDC dahwell_bitcell
xr14c04 WBL4 RBL4 WWL14 RWL14 BDC dahwell_bitcell
xr14c05 WBL5 RBL5 WWL14 RWL14 BDC dahwell_bitcell
xr14c06 WBL6 RBL6 WWL14 RWL14 BDC dahwell_bitcell
xr14c07 WBL7 RBL7 WWL14 RWL14 BDC dahwell_bitcell
xr14c08 WBL8 RBL8 WWL14 RWL14 BDC dahwell_bitcell
xr14c09 WBL9 RBL9 WWL14 RWL14 BDC dahwell_bitcell
xr14c10 WBL10 RBL10 WWL14 RWL14 BDC dahwell_bitcell
xr14c11 WBL11 RBL11 WWL14 RWL14 BDC dahwell_bitcell
xr14c12 WBL12 RBL12 WWL14 RWL14 BDC dahwell_bitcell
xr14c13 WBL13 RBL13 WWL14 RWL14 BDC dahwell_bitcell
xr14c14 WBL14 RBL14 WWL14 RWL14 BDC dahwell_bitcell
xr14c15 WBL15 RBL15 WWL14 RWL14 BDC dahwell_bitcell

* word 15
xr15c00 WBL0 RBL0 WWL15 RWL15 BDC dahwell_bitcell
xr15c01 WBL1 RBL1 WWL15 RWL15 BDC dahwell_bitcell
xr15c02 WBL2 RBL2 WWL15 RWL15 BDC dahwell_bitcell
xr15c03 WBL3 RBL3 WWL15 RWL15 BDC dahwell_bitcell
xr15c04 WBL4 RBL4 WWL15 RWL15 BDC dahwell_bitcell
xr15c05 WBL5 RBL5 WWL15 RWL15 BDC dahwell_bitcell
xr15c06 WBL6 RBL6 WWL15 RWL15 BDC dahwell_bitcell
xr15c07 WBL7 RBL7 WWL15 RWL15 BDC dahwell_bitcell
xr15c08 WBL8 RBL8 WWL15 RWL15 BDC dahwell_bitcell
xr15c09 WBL9 RBL9 WWL15 RWL15 BDC dahwell_bitcell
xr15c10 WBL10 RBL10 WWL15 RWL15 BDC dahwell_bitcell
xr15c11 WBL11 RBL11 WWL15 RWL15 BDC dahwell_bitcell
xr15c12 WBL12 RBL12 WWL15 RWL15 BDC dahwell_bitcell
xr15c13 WBL13 RBL13 WWL15 RWL15 BDC dahwell_bitcell
xr15c14 WBL14 RBL14 WWL15 RWL15 BDC dahwell_bitcell
xr15c15 WBL15 RBL15 WWL15 RWL15 BDC dahwell_bitcell
.ends dahwell_array
