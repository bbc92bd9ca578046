* Dahwell well driver: BD_C to VBB while EN is high, back to VDD when it falls

.subckt dahwell_bdc_driver EN BDC VDD VBB VSS

* input inverter at VDD
xinp enb EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 ad=0.6 pd=3.2 as=0.6 ps=3.2
xinn enb EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 ad=0.6 pd=3.2 as=0.6 ps=3.2

* level shifter to VBB
* pull-downs 8x the cross-coupled PMOS in W/L, so they win at sf_cold with only VDD on their gates
xlsn1 shb EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.0 l=0.5 ad=2.4 pd=9.2 as=2.4 ps=9.2
xlsn2 sh enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.0 l=0.5 ad=2.4 pd=9.2 as=2.4 ps=9.2
xlsp1 shb sh VBB VBB sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1.0 ad=0.3 pd=2.2 as=0.3 ps=2.2
xlsp2 sh shb VBB VBB sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1.0 ad=0.3 pd=2.2 as=0.3 ps=2.2

* pull-down gate drive, gd high while EN is high
* fanout near 6 per stage into the pull-down's 190 fF of gate
xgd1p gd1 sh VBB VBB sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5 ad=1.2 pd=5.2 as=1.2 ps=5.2
xgd1n gd1 sh VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 ad=0.6 pd=3.2 as=0.6 ps=3.2
xgd2p gd gd1 VBB VBB sky130_fd_pr__pfet_g5v0d10v5 w=12.0 l=0.5 ad=7.2 pd=25.2 as=7.2 ps=25.2
xgd2n gd gd1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6.0 l=0.5 ad=3.6 pd=13.2 as=3.6 ps=13.2

* pull-up gate drive, gu low while EN is high
xgu1p gu1 shb VBB VBB sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5 ad=1.2 pd=5.2 as=1.2 ps=5.2
xgu1n gu1 shb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 ad=0.6 pd=3.2 as=0.6 ps=3.2
xgu2p gu gu1 VBB VBB sky130_fd_pr__pfet_g5v0d10v5 w=6.0 l=0.5 ad=3.6 pd=13.2 as=3.6 ps=13.2
xgu2n gu gu1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.0 l=0.5 ad=1.8 pd=7.2 as=1.8 ps=7.2

* output stage, both PMOS in the VBB well
* pull-up: 40 um at 2.19 V of gate drive (sf_cold) lifts the 1.2 pF well in under 2 ns
xup BDC gu VBB VBB sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=12 pd=42.4 as=18 ps=63.6
* pull-down: 100 um, about 300 ohm at 0.34 V of overdrive (sf_cold), tau under 0.4 ns into 1.2 pF
* from 24 uA/um at Vsg = 1.8 V with the body 0.63 V up (pfet_g5v0d10v5.tbl), scaled to the overdrive
xdn VDD gd BDC VBB sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=30 pd=106 as=36 ps=127

.ends dahwell_bdc_driver
