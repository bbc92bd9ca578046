* Dahwell well driver: BD_C to VBB while EN is high, back to VDD when it falls

.subckt dahwell_bdc_driver EN BDC VDD VBB VSS

* input inverter at VDD
xinp enb EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58
xinn enb EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58

* level shifter to VBB
* Each pull-up has a series PMOS gated by the VDD-level input. With that input high its Vsg is
* only VBB - VDD (0.57 to 0.69 V), below |Vt| (0.87 V, pfet table), so the pull-downs meet
* almost no contention and the pull-ups can be sized for speed.
xlsn1 shb EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58
xlsn2 sh enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58
xlsq1 shb EN lsm1 VBB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58
xlsp1 lsm1 sh VBB VBB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58
xlsq2 sh enb lsm2 VBB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58
xlsp2 lsm2 shb VBB VBB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58

* break-before-make
* gd = NAND(shb, gu): the pull-down turns on only once EN is low and gu is back at VBB.
* gu = NAND(sh, gd): the pull-up turns on only once EN is high and gd is up at VBB.
xgdap gda shb VBB VBB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58
xgdaq gda gu VBB VBB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58
xgdan gda shb gdm VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58
xgdam gdm gu VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58
xguap gua sh VBB VBB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58
xguaq gua gd VBB VBB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58
xguan gua sh gum VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58
xguam gum gd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58

* pull-down gate drive, fanout near 5 per stage into the pull-down's 190 fF of gate
xgd1p gd1 gda VBB VBB sky130_fd_pr__pfet_g5v0d10v5 w=3.0 l=0.5 ad=0.87 pd=6.58 as=0.87 ps=6.58
xgd1n gd1 gda VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 pd=3.58 as=0.435 ps=3.58
xgd2p gd gd1 VBB VBB sky130_fd_pr__pfet_g5v0d10v5 w=12.0 l=0.5 ad=3.48 pd=24.58 as=3.48 ps=24.58
xgd2n gd gd1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6.0 l=0.5 ad=1.74 pd=12.58 as=1.74 ps=12.58

* pull-up gate drive, fanout near 5 into the pull-up's 60 fF of gate
xgu1p gu1 gua VBB VBB sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5 ad=0.58 pd=4.58 as=0.58 ps=4.58
xgu1n gu1 gua VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58
xgu2p gu gu1 VBB VBB sky130_fd_pr__pfet_g5v0d10v5 w=4.5 l=0.5 ad=1.305 pd=9.58 as=1.305 ps=9.58
xgu2n gu gu1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.25 l=0.5 ad=0.6525 pd=5.08 as=0.6525 ps=5.08

* output stage, both PMOS in the VBB well
* pull-up: 30 um lifts the extracted 0.75 pF well to VBB in 3.6 ns at ss_cold, inside the first
* phase; 40 um was 0.4 ns faster and cost 3 uW of VBB in gate charge (blk_bdc)
xup BDC gu VBB VBB sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=4 ad=9 pd=33 as=13.5 ps=49.5
* pull-down: 100 um, about 300 ohm at 0.34 V of overdrive (sf_cold), tau under 0.4 ns into 1.2 pF
* from 24 uA/um at Vsg = 1.8 V with the body 0.63 V up (pfet_g5v0d10v5.tbl), scaled to the overdrive
xdn VDD gd BDC VBB sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=30 pd=106 as=36 ps=127

.ends dahwell_bdc_driver
