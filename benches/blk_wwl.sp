Dahwell write-wordline shifter and write driver block bench
.include "$ROOT/benches/rails.inc"

* access starts after the rails have settled
.param t0=40n
.param tl={t0+logic_ns*1n}
.param tedge=100p

* rail decoupling as placed in the core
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

* corner levels for the measures
vkvdd kvdd 0 {vdd}
vknvpp knvpp 0 {nvpp}

* supply probes for the shifters, the selected one alone, and the two write drivers
vpv vdd vdd_wwl 0
vpn nvpp nvpp_wwl 0
vpv0 vdd vdd_sel 0
vpn0 nvpp nvpp_sel 0
vpd0 vdd vdd_wd0 0
vpd1 vdd vdd_wd1 0

* control inputs through kit buffers
vsel sel_in 0 pwl(0 0 {tl+5n} 0 {tl+5n+tedge} {vdd} {tl+10n} {vdd} {tl+10n+tedge} 0)
vws ws_in 0 pwl(0 0 {tl} 0 {tl+tedge} {vdd} {tl+20n} {vdd} {tl+20n+tedge} 0)
vdata data_in 0 pwl(0 0 {tl} 0 {tl+tedge} {vdd} {tl+20n} {vdd} {tl+20n+tedge} 0)
xbsel sel_in vss vss vdd vdd sel0 sky130_fd_sc_hd__buf_4
xbws ws_in vss vss vdd vdd ws sky130_fd_sc_hd__buf_4
xbd1 data_in vss vss vdd vdd data1 sky130_fd_sc_hd__buf_4
xbd0 vss vss vss vdd vdd data0 sky130_fd_sc_hd__buf_4

* array well, VDD to VBB over the write
vbdc bdc_src 0 pwl(0 0 {t_ramp} {vdd} {tl} {vdd} {tl+0.5n} {vbb} {tl+15n} {vbb} {tl+15.5n} {vdd})
rbdc bdc_src bdc 100

* sixteen shifters on the shared wells, row 0 selected
xwwl0 sel0 wwl0 vdd_sel nvpp_sel vss dahwell_wwl_shifter
xwwl1 vss wwl1 vdd_wwl nvpp_wwl vss dahwell_wwl_shifter
xwwl2 vss wwl2 vdd_wwl nvpp_wwl vss dahwell_wwl_shifter
xwwl3 vss wwl3 vdd_wwl nvpp_wwl vss dahwell_wwl_shifter
xwwl4 vss wwl4 vdd_wwl nvpp_wwl vss dahwell_wwl_shifter
xwwl5 vss wwl5 vdd_wwl nvpp_wwl vss dahwell_wwl_shifter
xwwl6 vss wwl6 vdd_wwl nvpp_wwl vss dahwell_wwl_shifter
xwwl7 vss wwl7 vdd_wwl nvpp_wwl vss dahwell_wwl_shifter
xwwl8 vss wwl8 vdd_wwl nvpp_wwl vss dahwell_wwl_shifter
xwwl9 vss wwl9 vdd_wwl nvpp_wwl vss dahwell_wwl_shifter
xwwl10 vss wwl10 vdd_wwl nvpp_wwl vss dahwell_wwl_shifter
xwwl11 vss wwl11 vdd_wwl nvpp_wwl vss dahwell_wwl_shifter
xwwl12 vss wwl12 vdd_wwl nvpp_wwl vss dahwell_wwl_shifter
xwwl13 vss wwl13 vdd_wwl nvpp_wwl vss dahwell_wwl_shifter
xwwl14 vss wwl14 vdd_wwl nvpp_wwl vss dahwell_wwl_shifter
xwwl15 vss wwl15 vdd_wwl nvpp_wwl vss dahwell_wwl_shifter
cwwl0 wwl0 vss 7f
cwwl1 wwl1 vss 7f
cwwl2 wwl2 vss 7f
cwwl3 wwl3 vss 7f
cwwl4 wwl4 vss 7f
cwwl5 wwl5 vss 7f
cwwl6 wwl6 vss 7f
cwwl7 wwl7 vss 7f
cwwl8 wwl8 vss 7f
cwwl9 wwl9 vss 7f
cwwl10 wwl10 vss 7f
cwwl11 wwl11 vss 7f
cwwl12 wwl12 vss 7f
cwwl13 wwl13 vss 7f
cwwl14 wwl14 vss 7f
cwwl15 wwl15 vss 7f

* row 0 gates: the two written cells, and fourteen more on bitlines at ground or VDD
xcell1 wbl1 wwl0 dn1 bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xcell0 wbl0 wwl0 dn0 bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
cdn1 dn1 vss 2.5f
cdn0 dn0 vss 2.5f
xrow2 vss wwl0 vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xrow3 vss wwl0 vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xrow4 vss wwl0 vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xrow5 vss wwl0 vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xrow6 vss wwl0 vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xrow7 vss wwl0 vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xrow8 vss wwl0 vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xrow9 vdd wwl0 vdd bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xrow10 vdd wwl0 vdd bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xrow11 vdd wwl0 vdd bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xrow12 vdd wwl0 vdd bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xrow13 vdd wwl0 vdd bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xrow14 vdd wwl0 vdd bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xrow15 vdd wwl0 vdd bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

* write drivers, column 1 writes a 1 and column 0 a 0
xwd1 ws data1 wbl1 vdd_wd1 vss dahwell_write_driver
xwd0 ws data0 wbl0 vdd_wd0 vss dahwell_write_driver
cwbl1 wbl1 vss 5f
cwbl0 wbl0 vss 5f
* fifteen unselected cells on each bitline
xb1c1 wbl1 vdd vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xb1c2 wbl1 vdd vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xb1c3 wbl1 vdd vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xb1c4 wbl1 vdd vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xb1c5 wbl1 vdd vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xb1c6 wbl1 vdd vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xb1c7 wbl1 vdd vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xb1c8 wbl1 vdd vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xb1c9 wbl1 vdd vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xb1c10 wbl1 vdd vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xb1c11 wbl1 vdd vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xb1c12 wbl1 vdd vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xb1c13 wbl1 vdd vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xb1c14 wbl1 vdd vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xb1c15 wbl1 vdd vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xb0c1 wbl0 vdd vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xb0c2 wbl0 vdd vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xb0c3 wbl0 vdd vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xb0c4 wbl0 vdd vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xb0c5 wbl0 vdd vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xb0c6 wbl0 vdd vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xb0c7 wbl0 vdd vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xb0c8 wbl0 vdd vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xb0c9 wbl0 vdd vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xb0c10 wbl0 vdd vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xb0c11 wbl0 vdd vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xb0c12 wbl0 vdd vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xb0c13 wbl0 vdd vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xb0c14 wbl0 vdd vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xb0c15 wbl0 vdd vss bdc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

.save v(kvdd) v(knvpp) v(sel0) v(ws) v(wwl0) v(wwl15) v(wbl0) v(wbl1) v(vdd) v(nvpp) v(bdc)
.save vpv#branch vpn#branch vpv0#branch vpn0#branch vpd0#branch vpd1#branch

.control
set num_threads=1
tran 10p 70n 0 20p

let t0 = 40e-9
let vdd_level = v(kvdd)[0]
let vmid = vdd_level/2
let vlow = v(knvpp)[0] + 0.1
let vhigh = vdd_level - 0.1
meas tran tsel_on when v(sel0)=$&vmid rise=1
meas tran tsel_off when v(sel0)=$&vmid fall=1
meas tran tws when v(ws)=$&vmid rise=1 td=$&t0

* wordline timing
meas tran twwl_low when v(wwl0)=$&vlow fall=1 td=$&tsel_on
meas tran twwl_high when v(wwl0)=$&vhigh rise=1 td=$&tsel_off
let wwl_fall_ns = (twwl_low - tsel_on)*1e9
let wwl_rise_ns = (twwl_high - tsel_off)*1e9
meas tran wwl_min_v min v(wwl0)
meas tran wwl_idle_min_v min v(wwl15) from=$&t0 to=70n

* stress
let dnw_stress_v = vecmax(v(vdd) - v(nvpp))
let gate_well_v = vecmax(v(bdc) - v(wwl0))

* static current from NVPP, standby before and after the write, and selected
let inv = i(vpn) + i(vpn0)
meas tran ipre avg inv from=32n to=39n
meas tran ipost avg inv from=66n to=70n
let tsel0 = tsel_on + 3e-9
let tsel1 = tsel_off - 0.1e-9
meas tran isel avg inv from=$&tsel0 to=$&tsel1
let nvpp_standby_ua = max(abs(ipre), abs(ipost))*1e6
let nvpp_selected_ua = abs(isel)*1e6

* one write cycle at 50 MHz, energy up to 25 ns to take in the ws fall
let tend = t0 + 25e-9
let pwv = v(vdd)*(i(vpv) + i(vpv0))
let pwn = v(nvpp)*(i(vpn) + i(vpn0))
let pd1 = v(vdd)*i(vpd1)
let pd0 = v(vdd)*i(vpd0)
meas tran ewv integ pwv from=$&t0 to=$&tend
meas tran ewn integ pwn from=$&t0 to=$&tend
meas tran ed1 integ pd1 from=$&t0 to=$&tend
meas tran ed0 integ pd0 from=$&t0 to=$&tend
let wwl_vdd_uw = ewv/20e-9*1e6
let wwl_nvpp_uw = ewn/20e-9*1e6
let wwl_total_uw = wwl_vdd_uw + wwl_nvpp_uw

* charge of the selected shifter from each rail, per select and per deselect, in fC
let tsel_a = tsel_on - 0.3e-9
let tsel_b = tsel_on + 4.5e-9
let tdes_a = tsel_off - 0.3e-9
let tdes_b = tsel_off + 4.5e-9
meas tran qsv integ vpv0#branch from=$&tsel_a to=$&tsel_b
meas tran qsn integ vpn0#branch from=$&tsel_a to=$&tsel_b
meas tran qdv integ vpv0#branch from=$&tdes_a to=$&tdes_b
meas tran qdn integ vpn0#branch from=$&tdes_a to=$&tdes_b
let select_vdd_fc = qsv*1e15
let select_nvpp_fc = -qsn*1e15
let deselect_vdd_fc = qdv*1e15
let deselect_nvpp_fc = -qdn*1e15
* one shifter cycle per write, a write every 40 ns with alternating reads and writes
let shifter_alt_uw = ((qsv + qdv)*vdd_level + (qsn + qdn)*v(knvpp)[0])/40e-9*1e6
* sixteen columns, half of them writing a 1
let wd_vdd_uw = 8*(ed1 + ed0)/20e-9*1e6
let wd_ones_uw = 16*ed1/20e-9*1e6

* bitline settling: last time outside 50 mV of the target before WWL opens
let twin = tsel_on
let inwin = (time ge tws) * (time le twin)
let off1 = abs(v(wbl1) - v(vdd)) gt 0.05
let off0 = abs(v(wbl0)) gt 0.05
let wbl_settle_one_ns = (vecmax(time*off1*inwin) - tws)*1e9
let wbl_settle_zero_ns = (vecmax(time*off0*inwin) - tws)*1e9
if wbl_settle_zero_ns < 0
  let wbl_settle_zero_ns = 0
end
meas tran wbl0_peak max v(wbl0) from=$&tws to=$&twin
let wbl_zero_peak_mv = wbl0_peak*1e3

print wwl_fall_ns wwl_rise_ns wwl_min_v wwl_idle_min_v
print dnw_stress_v gate_well_v
print nvpp_standby_ua nvpp_selected_ua
print wwl_vdd_uw wwl_nvpp_uw wwl_total_uw wd_vdd_uw wd_ones_uw
print select_vdd_fc select_nvpp_fc deselect_vdd_fc deselect_nvpp_fc shifter_alt_uw
print wbl_settle_one_ns wbl_settle_zero_ns wbl_zero_peak_mv
.endc
.end
