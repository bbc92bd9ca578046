* Dahwell write-wordline level shifter, VDD in standby and NVPP when selected
.subckt dahwell_wwl_shifter SEL WWL VDD NVPP VSS

* select inverter
* W 1 charges the 2.5 um^2 gate of xp1 in under 0.2 ns at sf_cold
xpi selb SEL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* minimum width, 63 uA/um at 1.62 V and -40 C discharges the same gate
xni selb SEL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42

* late copy of the select for the clamp on b
* The weak L 1 pull-up delays its rise until node a is near VDD, and its fall is prompt.
xpd seld selb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xnd seld selb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42

* latch pull-ups
* W 5 outdrives the 13 uA triode hold of xn1 (nfet table, L 4) and flips the latch by 1.4 ns at sf_cold
xp1 a selb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
* mirror of xp1, on as soon as SEL falls
xp2 b SEL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
* Holds b at VDD until a has risen. Left floating once xp2 is off, b was lifted 0.85 V above
* VDD through the gate of xn1 as a rose, 5.03 V to NVPP at ff_hot.
xp3 b seld VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58

* cross-coupled pull-downs in the isolated p-well
* L 4 gives 30 uA/um in triode at 3.82 V (nfet table), a quarter of L 1, so the pull-ups win on VDD drive
xn1 a b NVPP NVPP sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
* mirror of xn1
xn2 b a NVPP NVPP sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42

* wordline driver
* W 0.6 returns WWL to VDD in 2.3 ns at sf_cold, and its small gate on node a limits crowbar charge
xpo WWL a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=0.5 as=0.174 ad=0.174 ps=1.78 pd=1.78
* W 0.6 at 410 uA/um for 3.82 V (nfet table, L 0.5) moves the 61 fC of a loaded WWL in about 0.25 ns
xno WWL a NVPP NVPP sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 as=0.174 ad=0.174 ps=1.78 pd=1.78

* Shared wells, one sixteenth each. The p-well strip is 14 um by 38.4 um (16 rows at 2.4 um)
* and the deep n-well reaches 3 um past it for its n-well ring, 20 um by 44.4 um.
* The p-well to deep n-well junction is left out: the kit's pw2dn card (rs = 900e-12/area) draws
* a false 15 to 25 uA a copy from NVPP in transient through rounding at its -2.2 V anode.
* About 8 fF a copy at 4 V, 0.13 pF in all, is small beside the 2 pF of NVPP decoupling.
xdnw VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=55.5 perim=8.05
.ends dahwell_wwl_shifter
