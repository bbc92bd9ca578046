* two cells of an extracted array, for the model bench's port rewrite
.subckt dahwell_array WBL0 RBL0 WWL0 WWL1 RWL0 RWL1
+ BDC VSS
X0 WBL0 WWL0 xr00c00_dn BDC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
X1 RBL0 xr00c00_dn RWL0 BDC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X2 WBL0 WWL1 xr01c00_dn BDC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
X3 RBL0 xr01c00_dn RWL1 BDC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
C0 BDC xr00c00_dn 2.6e-16
.ends
