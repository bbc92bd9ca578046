* Dahwell core: array and periphery, no logic
.subckt dahwell_core
+ wwl_sel0 wwl_sel1 wwl_sel2 wwl_sel3 wwl_sel4 wwl_sel5 wwl_sel6 wwl_sel7 wwl_sel8 wwl_sel9 wwl_sel10 wwl_sel11 wwl_sel12 wwl_sel13 wwl_sel14 wwl_sel15
+ rwl_sel0 rwl_sel1 rwl_sel2 rwl_sel3 rwl_sel4 rwl_sel5 rwl_sel6 rwl_sel7 rwl_sel8 rwl_sel9 rwl_sel10 rwl_sel11 rwl_sel12 rwl_sel13 rwl_sel14 rwl_sel15
+ wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15
+ bdc_en ws pre rs sae vref vdd vss vbb nvpp

* array
xarray
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ bdc vss dahwell_array

* well driver
xbdc bdc_en bdc vdd vbb vss dahwell_bdc_driver

* row drivers
xwwl0 wwl_sel0 wwl0 vdd nvpp vss dahwell_wwl_shifter
xwwl1 wwl_sel1 wwl1 vdd nvpp vss dahwell_wwl_shifter
xwwl2 wwl_sel2 wwl2 vdd nvpp vss dahwell_wwl_shifter
xwwl3 wwl_sel3 wwl3 vdd nvpp vss dahwell_wwl_shifter
xwwl4 wwl_sel4 wwl4 vdd nvpp vss dahwell_wwl_shifter
xwwl5 wwl_sel5 wwl5 vdd nvpp vss dahwell_wwl_shifter
xwwl6 wwl_sel6 wwl6 vdd nvpp vss dahwell_wwl_shifter
xwwl7 wwl_sel7 wwl7 vdd nvpp vss dahwell_wwl_shifter
xwwl8 wwl_sel8 wwl8 vdd nvpp vss dahwell_wwl_shifter
xwwl9 wwl_sel9 wwl9 vdd nvpp vss dahwell_wwl_shifter
xwwl10 wwl_sel10 wwl10 vdd nvpp vss dahwell_wwl_shifter
xwwl11 wwl_sel11 wwl11 vdd nvpp vss dahwell_wwl_shifter
xwwl12 wwl_sel12 wwl12 vdd nvpp vss dahwell_wwl_shifter
xwwl13 wwl_sel13 wwl13 vdd nvpp vss dahwell_wwl_shifter
xwwl14 wwl_sel14 wwl14 vdd nvpp vss dahwell_wwl_shifter
xwwl15 wwl_sel15 wwl15 vdd nvpp vss dahwell_wwl_shifter
xrwl0 rwl_sel0 rwl0 vdd vss dahwell_rwl_driver
xrwl1 rwl_sel1 rwl1 vdd vss dahwell_rwl_driver
xrwl2 rwl_sel2 rwl2 vdd vss dahwell_rwl_driver
xrwl3 rwl_sel3 rwl3 vdd vss dahwell_rwl_driver
xrwl4 rwl_sel4 rwl4 vdd vss dahwell_rwl_driver
xrwl5 rwl_sel5 rwl5 vdd vss dahwell_rwl_driver
xrwl6 rwl_sel6 rwl6 vdd vss dahwell_rwl_driver
xrwl7 rwl_sel7 rwl7 vdd vss dahwell_rwl_driver
xrwl8 rwl_sel8 rwl8 vdd vss dahwell_rwl_driver
xrwl9 rwl_sel9 rwl9 vdd vss dahwell_rwl_driver
xrwl10 rwl_sel10 rwl10 vdd vss dahwell_rwl_driver
xrwl11 rwl_sel11 rwl11 vdd vss dahwell_rwl_driver
xrwl12 rwl_sel12 rwl12 vdd vss dahwell_rwl_driver
xrwl13 rwl_sel13 rwl13 vdd vss dahwell_rwl_driver
xrwl14 rwl_sel14 rwl14 vdd vss dahwell_rwl_driver
xrwl15 rwl_sel15 rwl15 vdd vss dahwell_rwl_driver

* columns
xwd0 ws wdata0 wbl0 vdd vss dahwell_write_driver
xwd1 ws wdata1 wbl1 vdd vss dahwell_write_driver
xwd2 ws wdata2 wbl2 vdd vss dahwell_write_driver
xwd3 ws wdata3 wbl3 vdd vss dahwell_write_driver
xwd4 ws wdata4 wbl4 vdd vss dahwell_write_driver
xwd5 ws wdata5 wbl5 vdd vss dahwell_write_driver
xwd6 ws wdata6 wbl6 vdd vss dahwell_write_driver
xwd7 ws wdata7 wbl7 vdd vss dahwell_write_driver
xwd8 ws wdata8 wbl8 vdd vss dahwell_write_driver
xwd9 ws wdata9 wbl9 vdd vss dahwell_write_driver
xwd10 ws wdata10 wbl10 vdd vss dahwell_write_driver
xwd11 ws wdata11 wbl11 vdd vss dahwell_write_driver
xwd12 ws wdata12 wbl12 vdd vss dahwell_write_driver
xwd13 ws wdata13 wbl13 vdd vss dahwell_write_driver
xwd14 ws wdata14 wbl14 vdd vss dahwell_write_driver
xwd15 ws wdata15 wbl15 vdd vss dahwell_write_driver
xrc0 rbl0 pre rs sae vref rdata0 vdd vss dahwell_read_column
xrc1 rbl1 pre rs sae vref rdata1 vdd vss dahwell_read_column
xrc2 rbl2 pre rs sae vref rdata2 vdd vss dahwell_read_column
xrc3 rbl3 pre rs sae vref rdata3 vdd vss dahwell_read_column
xrc4 rbl4 pre rs sae vref rdata4 vdd vss dahwell_read_column
xrc5 rbl5 pre rs sae vref rdata5 vdd vss dahwell_read_column
xrc6 rbl6 pre rs sae vref rdata6 vdd vss dahwell_read_column
xrc7 rbl7 pre rs sae vref rdata7 vdd vss dahwell_read_column
xrc8 rbl8 pre rs sae vref rdata8 vdd vss dahwell_read_column
xrc9 rbl9 pre rs sae vref rdata9 vdd vss dahwell_read_column
xrc10 rbl10 pre rs sae vref rdata10 vdd vss dahwell_read_column
xrc11 rbl11 pre rs sae vref rdata11 vdd vss dahwell_read_column
xrc12 rbl12 pre rs sae vref rdata12 vdd vss dahwell_read_column
xrc13 rbl13 pre rs sae vref rdata13 vdd vss dahwell_read_column
xrc14 rbl14 pre rs sae vref rdata14 vdd vss dahwell_read_column
xrc15 rbl15 pre rs sae vref rdata15 vdd vss dahwell_read_column
* estimated wiring, schematic runs
xwire
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ bdc vss dahwell_wire_loads

* rail decoupling, MIM over the periphery
xdvbb0 vbb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdvbb1 vbb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdvbb2 vbb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdvbb3 vbb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdvbb4 vbb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdvbb5 vbb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdvbb6 vbb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdvbb7 vbb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdvbb8 vbb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdvbb9 vbb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdnvpp0 vss nvpp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdnvpp1 vss nvpp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdnvpp2 vss nvpp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdnvpp3 vss nvpp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdnvpp4 vss nvpp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdnvpp5 vss nvpp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdnvpp6 vss nvpp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdnvpp7 vss nvpp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdnvpp8 vss nvpp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdnvpp9 vss nvpp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends dahwell_core
