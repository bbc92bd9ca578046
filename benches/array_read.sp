Dahwell array alone: the top word read into floating bitlines after a body-toggled write

* Every word is written at once, '0' in odd columns and '1' in even ones, so each '0'
* bitline also carries fifteen unselected '0' cells. Word 15 is then read from the
* far end. Each RBL sees the read column's precharge device, its sample (18 fF through RS)
* and its 1 fF feed.

* rails and the well, VDD to VBB and back through the driver's 100 ohm
vvdd vdd 0 {vdd}
vlogic logic_delay 0 {logic_ns}
vbdc bdc_src 0 pwl(0 {vdd} 1n {vdd} 1.3n {vbb} 9n {vbb} 9.3n {vdd})
rbdc bdc_src bdc 100

* every WWL to NVPP and back, through the shifter's 1 kohm
vwwl wwl_src 0 pwl(0 {vdd} 3n {vdd} 3.3n {nvpp} 6n {nvpp} 6.3n {vdd})
rwwl0 wwl_src wwl0 1k
rwwl1 wwl_src wwl1 1k
rwwl2 wwl_src wwl2 1k
rwwl3 wwl_src wwl3 1k
rwwl4 wwl_src wwl4 1k
rwwl5 wwl_src wwl5 1k
rwwl6 wwl_src wwl6 1k
rwwl7 wwl_src wwl7 1k
rwwl8 wwl_src wwl8 1k
rwwl9 wwl_src wwl9 1k
rwwl10 wwl_src wwl10 1k
rwwl11 wwl_src wwl11 1k
rwwl12 wwl_src wwl12 1k
rwwl13 wwl_src wwl13 1k
rwwl14 wwl_src wwl14 1k
rwwl15 wwl_src wwl15 1k

* write data, back to ground after the write
vdata data 0 pwl(0 0 0.5n 0 0.6n {vdd} 10n {vdd} 10.1n 0)
rwbl0 data wbl0 1k
rwbl1 0 wbl1 1k
rwbl2 data wbl2 1k
rwbl3 0 wbl3 1k
rwbl4 data wbl4 1k
rwbl5 0 wbl5 1k
rwbl6 data wbl6 1k
rwbl7 0 wbl7 1k
rwbl8 data wbl8 1k
rwbl9 0 wbl9 1k
rwbl10 data wbl10 1k
rwbl11 0 wbl11 1k
rwbl12 data wbl12 1k
rwbl13 0 wbl13 1k
rwbl14 data wbl14 1k
rwbl15 0 wbl15 1k

* Word 15's RWL rises at 12 ns through the driver's 2 kohm. The others stay grounded.
vread read 0 pwl(0 0 12n 0 12.1n {vdd})
rrwl15 read rwl15 2k
rrwl0 0 rwl0 2k
rrwl1 0 rwl1 2k
rrwl2 0 rwl2 2k
rrwl3 0 rwl3 2k
rrwl4 0 rwl4 2k
rrwl5 0 rwl5 2k
rrwl6 0 rwl6 2k
rrwl7 0 rwl7 2k
rrwl8 0 rwl8 2k
rrwl9 0 rwl9 2k
rrwl10 0 rwl10 2k
rrwl11 0 rwl11 2k
rrwl12 0 rwl12 2k
rrwl13 0 rwl13 2k
rrwl14 0 rwl14 2k

* bitline loads, precharged to ground until the read starts
vpre pre 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)
xpre0 rbl0 pre 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
crbl0 rbl0 0 19f
xpre1 rbl1 pre 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
crbl1 rbl1 0 19f
xpre2 rbl2 pre 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
crbl2 rbl2 0 19f
xpre3 rbl3 pre 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
crbl3 rbl3 0 19f
xpre4 rbl4 pre 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
crbl4 rbl4 0 19f
xpre5 rbl5 pre 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
crbl5 rbl5 0 19f
xpre6 rbl6 pre 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
crbl6 rbl6 0 19f
xpre7 rbl7 pre 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
crbl7 rbl7 0 19f
xpre8 rbl8 pre 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
crbl8 rbl8 0 19f
xpre9 rbl9 pre 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
crbl9 rbl9 0 19f
xpre10 rbl10 pre 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
crbl10 rbl10 0 19f
xpre11 rbl11 pre 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
crbl11 rbl11 0 19f
xpre12 rbl12 pre 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
crbl12 rbl12 0 19f
xpre13 rbl13 pre 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
crbl13 rbl13 0 19f
xpre14 rbl14 pre 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
crbl14 rbl14 0 19f
xpre15 rbl15 pre 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
crbl15 rbl15 0 19f

xarray
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ bdc 0 dahwell_array

.control
set num_threads=1
save v(xarray.xr15c15.dn) v(logic_delay) v(rbl0) v(rbl1) v(rbl3) v(rbl14) v(rbl15)
tran 20p 18n
* The latch fires 5.5 ns after the access edge, and the row select leaves the logic
* logic_ns after that edge.
let sample = 12n + 5.5n - v(logic_delay)[0]*1n
meas tran one0 find v(rbl0) at=$&sample
meas tran zero1 find v(rbl1) at=$&sample
meas tran zero3 find v(rbl3) at=$&sample
meas tran one14 find v(rbl14) at=$&sample
meas tran zero15 find v(rbl15) at=$&sample
let zeros = vector(3)
let zeros[0] = zero1
let zeros[1] = zero3
let zeros[2] = zero15
let ones = vector(2)
let ones[0] = one0
let ones[1] = one14
let zero_mv = 1000*vecmin(zeros)
let one_mv = 1000*vecmax(ones)
* distance of the worse level from the 100 mV reference
let margins = vector(2)
let margins[0] = zero_mv - 100
let margins[1] = 100 - one_mv
let signal_mv = vecmin(margins)
meas tran stored_zero find v(xarray.xr15c15.dn) at=11n
let stored_zero_mv = 1000*stored_zero
print stored_zero_mv zero_mv one_mv signal_mv
.endc
.end
