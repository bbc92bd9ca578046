* Dahwell read-wordline driver
.subckt dahwell_rwl_driver sel rwl vdd vss

* input stage
xp1 mid sel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ fanout 4 into the output stage
xn1 mid sel vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ 213 uA on (425 uA/um), balances the PMOS

* output stage
xp2 rwl mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 570 uA on (143 uA/um) for a word's read current
xn2 rwl mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds idle RWL at ground, 425 uA on
.ends dahwell_rwl_driver
