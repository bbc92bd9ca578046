* Dahwell well driver: BD_C to VBB while EN is high, back to VDD when it falls

.subckt dahwell_bdc_driver EN BDC VDD VBB VSS

* input inverter at VDD
* enb also drives the pull-up's gate NOR, and its rise starts the return, so the PMOS is the wider one
xinp enb EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 pd=8.58 as=1.16 ps=8.58
xinn enb EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 pd=4.58 as=0.58 ps=4.58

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
* gu = NOT NOR(enb, gd1): the pull-up turns on only once EN is high and gd1 has fallen, one
* stage before gd reaches VBB. BD_C sits at VDD at that moment, so the pull-down, whose drain is
* VDD, carries no current while gd finishes its rise.
* enb is a VDD-level input at a VBB gate. Its PMOS sees only VBB - VDD (0.57 to 0.69 V) when enb
* is high, and the series PMOS on gd1 is hard off then, so the NOR draws nothing at rest.
* The NOR skips the shifter and three stages on the way to the pull-up, whose gate fell 1.75 ns
* after bdc_en at ss_cold and now falls after 1.14 ns (blk_bdc).
xgdap gda shb VBB VBB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 pd=4.58 as=0.58 ps=4.58
xgdaq gda gu VBB VBB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58
xgdan gda shb gdm VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 pd=4.58 as=0.58 ps=4.58
xgdam gdm gu VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 pd=4.58 as=0.58 ps=4.58
xgup1 gum enb VBB VBB sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 pd=8.58 as=1.16 ps=8.58
xgup2 gux gd1 gum VBB sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 pd=8.58 as=1.16 ps=8.58
xgun1 gux enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 pd=4.58 as=0.58 ps=4.58
xgun2 gux gd1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58

* pull-down gate drive, fanout near 4 per stage into the pull-down's 150 fF of gate
xgd1p gd1 gda VBB VBB sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 pd=8.58 as=1.16 ps=8.58
xgd1n gd1 gda VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 pd=6.58 as=0.87 ps=6.58
xgd2p gd gd1 VBB VBB sky130_fd_pr__pfet_g5v0d10v5 w=12.0 l=0.5 ad=3.48 pd=24.58 as=3.48 ps=24.58
xgd2n gd gd1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 pd=16.58 as=2.32 ps=16.58

* pull-up gate drive into the pull-up's 70 fF of gate
xgu2p gu gux VBB VBB sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 pd=12.58 as=1.74 ps=12.58
xgu2n gu gux VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 pd=8.58 as=1.16 ps=8.58

* output stage
* pull-up: 36 um lifts the extracted 0.75 pF well to within 20 mV of VBB 2.93 ns after bdc_en at
* ss_cold, so the well is up about 0.5 ns before the P1 edge even with bdc_en 1.4 ns late. 40 um
* was 0.08 ns faster for 1 uW more of VBB in gate charge (blk_bdc).
xup BDC gu VBB VBB sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.5 nf=4 ad=10.8 pd=39.6 as=16.2 ps=59.4
* pull-down: its own n-well on BD_C, which is always its source side, so it pulls down without
* the 0.57 V of body bias that a VBB well gives, and its drain junction is off VBB. 80 um returns
* the well to within 20 mV in 2.98 ns at ss, 1.62 V and 85 C (blk_bdc), where 100 um in the VBB
* well took 3.35 ns; 100 um with its own well was 0.18 ns faster and cost 1.3 uW more of VBB.
xdn VDD gd BDC BDC sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=24 pd=86 as=28.8 ps=102

.ends dahwell_bdc_driver
