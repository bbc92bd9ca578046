* Dahwell read column
.subckt dahwell_read_column rbl pre rs sae vref dout vdd vss

* bitline precharge and read select
xpre rbl pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ clears 20 fF in 0.1 ns at 425 uA/um
xrs sample rs rbl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, little charge into the sample at turn-off
xclr sample pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ min size

* reference sample
* VREF is sampled through a copy of the read select, so the latch's turn-on lifts both
* inputs alike and VREF itself is off the latch while it fires.
* The reference sample also follows VREF whenever PRE is high. Left floating between
* reads, it rose with VDD at power-up and the first read at ss_cold could not bring it
* back to VREF through the rail's 10 kohm before SAE.
xrsr reference rs vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ copy of the read select
xsetr reference pre vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ copy of the sample clear

* sample capacitors
* The input pair's channel forms under both floating gates when the latch fires and lifts
* them together. A fixed capacitance on each sample keeps that common lift small and the
* pair in strong inversion. Both are PMOS capacitors, inverted at the levels being compared.
xcsam vdd sample vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about 17 fF at 8.5 fF/um2, six times the sample's junctions
xcref vdd reference vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches

* latch clocks
* The tail trails SAE by two inverters, so both samples are isolated before the input
* pair turns on, because RS falls together with SAE.
xpsb saeb sae vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ fanout 4 into the tail driver
xnsb saeb sae vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ 213 uA on, balances the PMOS
xptail tail saeb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 570 uA on, twice the pair's on current
xntail tail saeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ holds the tail low in reset

* input pair
xpin left sample tail vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.5 as=1.62 ad=1.62 ps=11.78 pd=11.78 $ WL 2.8 um2: 5.856 mV um x sqrt(2/2.8) = 4.9 mV sigma
xpref right reference tail vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.5 as=1.62 ad=1.62 ps=11.78 pd=11.78 $ matches the input device

* regeneration
xpla outa outb left vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 286 uA on, passes the pair current
xplb outb outa right vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches
xnla outa outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 425 uA on for fast regeneration
xnlb outb outa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches

* reset to ground while SAE is low
xrla left saeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ min size
xrlb right saeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ min size
xroa outa saeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ min size
xrob outb saeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ min size

* output driver and keeper
* outb pulls DOUT down directly and outa pulls it up through one inverter. Both are off
* while SAE is low, and the keeper holds DOUT until the next read.
xpna na outa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ fanout 2 into the pull-up
xnna na outa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ 213 uA on, balances the PMOS
xpnb nb outb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ dummy load, keeps outb like outa
xnnb nb outb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ dummy load
xpup dout na vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 286 uA on for the data wire
xndn dout outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 425 uA on
xpdk doutb dout vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ keeper sense, min size
xndk doutb dout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ keeper sense, min size
xpkp dout doutb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ weak keeper, 9 uA on (22 uA/um at L = 1)
xnkp dout doutb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ weak keeper, 49 uA on (117 uA/um at L = 1)
.ends dahwell_read_column
