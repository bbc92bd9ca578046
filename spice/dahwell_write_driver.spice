* Dahwell write driver, DATA onto WBL while WS is high, WBL at ground otherwise
.subckt dahwell_write_driver WS DATA WBL VDD VSS

* select inverter
* drive 1 into the 3 fF of the gate and pull-down, about 50 ps (inverter table)
xpw wsb WS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xnw wsb WS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* data inverters
* Two stages keep WBL at the level of DATA. Drive 1 settles 20 fF in 160 ps (inverter table),
* far inside P0, and the smallest gates keep the switched charge down.
xpd1 datab DATA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xnd1 datab DATA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpd2 drive datab VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xnd2 drive datab VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* transmission gate
* same widths as the inverter it follows, so the pair acts as one drive-1 stage on about 12 fF of WBL
xnt WBL WS drive VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpt WBL wsb drive VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

* standby pull-down
* minimum width holds WBL against the well step of about 2 fC through the 16 cell diffusions
xnh WBL wsb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends dahwell_write_driver
