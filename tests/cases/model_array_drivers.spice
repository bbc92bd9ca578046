* two cells of an extracted array and a write driver, for the model bench's floating deck
.subckt dahwell_array WBL0 RBL0 WWL0 WWL1 RWL0 RWL1
+ BDC VSS
X0 WBL0 WWL0 xr00c00_dn BDC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
X1 RBL0 xr00c00_dn RWL0 BDC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X2 WBL0 WWL1 xr01c00_dn BDC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
X3 RBL0 xr01c00_dn RWL1 BDC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
C0 BDC xr00c00_dn 2.6e-16
.ends
.subckt dahwell_write_driver WS DATA WBL VDD VSS
xnt WBL WS DATA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends dahwell_write_driver
