* Dahwell estimated wire loads
* The array's own wiring comes from its extraction. What is left is each line's short feed from
* the periphery to the array's edge, which is not drawn: about 5 um of metal 1 or 2 at
* 0.12 fF/um with fringe, plus the driver's or read column's landing, 1 fF a line.
.subckt dahwell_wire_loads
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ bdc vss
cwbl0 wbl0 vss 1f
cwbl1 wbl1 vss 1f
cwbl2 wbl2 vss 1f
cwbl3 wbl3 vss 1f
cwbl4 wbl4 vss 1f
cwbl5 wbl5 vss 1f
cwbl6 wbl6 vss 1f
cwbl7 wbl7 vss 1f
cwbl8 wbl8 vss 1f
cwbl9 wbl9 vss 1f
cwbl10 wbl10 vss 1f
cwbl11 wbl11 vss 1f
cwbl12 wbl12 vss 1f
cwbl13 wbl13 vss 1f
cwbl14 wbl14 vss 1f
cwbl15 wbl15 vss 1f
crbl0 rbl0 vss 1f
crbl1 rbl1 vss 1f
crbl2 rbl2 vss 1f
crbl3 rbl3 vss 1f
crbl4 rbl4 vss 1f
crbl5 rbl5 vss 1f
crbl6 rbl6 vss 1f
crbl7 rbl7 vss 1f
crbl8 rbl8 vss 1f
crbl9 rbl9 vss 1f
crbl10 rbl10 vss 1f
crbl11 rbl11 vss 1f
crbl12 rbl12 vss 1f
crbl13 rbl13 vss 1f
crbl14 rbl14 vss 1f
crbl15 rbl15 vss 1f
cwwl0 wwl0 vss 1f
cwwl1 wwl1 vss 1f
cwwl2 wwl2 vss 1f
cwwl3 wwl3 vss 1f
cwwl4 wwl4 vss 1f
cwwl5 wwl5 vss 1f
cwwl6 wwl6 vss 1f
cwwl7 wwl7 vss 1f
cwwl8 wwl8 vss 1f
cwwl9 wwl9 vss 1f
cwwl10 wwl10 vss 1f
cwwl11 wwl11 vss 1f
cwwl12 wwl12 vss 1f
cwwl13 wwl13 vss 1f
cwwl14 wwl14 vss 1f
cwwl15 wwl15 vss 1f
crwl0 rwl0 vss 1f
crwl1 rwl1 vss 1f
crwl2 rwl2 vss 1f
crwl3 rwl3 vss 1f
crwl4 rwl4 vss 1f
crwl5 rwl5 vss 1f
crwl6 rwl6 vss 1f
crwl7 rwl7 vss 1f
crwl8 rwl8 vss 1f
crwl9 rwl9 vss 1f
crwl10 rwl10 vss 1f
crwl11 rwl11 vss 1f
crwl12 rwl12 vss 1f
crwl13 rwl13 vss 1f
crwl14 rwl14 vss 1f
crwl15 rwl15 vss 1f
* well feed from the driver in the lower left corner, about 20 um of wide metal 1
cbdc bdc vss 5f
.ends dahwell_wire_loads
