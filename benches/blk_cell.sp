Dahwell cell array and well driver, one word written and read

* KLU: the array's common well and bitlines make Sparse 1.3 about 70 times slower
.option klu

.include "$ROOT/benches/rails.inc"
.include "$ROOT/benches/wire_loads.spice"

* access times, the logic's outputs arrive logic_ns after each edge
.param tw=30n tr=50n
.param tl={logic_ns*1n}
.param tedge=100p tww=300p

* bdc_en through a kit buffer
vbdcen bdc_en 0 pwl(0 0 {tw+tl} 0 {tw+tl+tedge} {vdd} {tw+15n+tl} {vdd} {tw+15n+tl+tedge} 0)
xbufen bdc_en vss vss vdd vdd en sky130_fd_sc_hd__buf_4

* well driver, its VDD pin metered
vdrv vdd vdd_drv 0
xbdc en bdc vdd_drv vbb vss dahwell_bdc_driver

* array and wire loads
xarray
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ bdc vss dahwell_array
xloads
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ bdc vss dahwell_wire_loads

* word 5: write drivers, data 1100001110100101 from bit 15 down
vwbl0 wbls0 0 pwl(0 0 {tw+tl} 0 {tw+tl+tedge} {vdd} {tw+20n+tl} {vdd} {tw+20n+tl+tedge} 0)
rwbl0 wbls0 wbl0 1k
rwbl1 vss wbl1 1k
vwbl2 wbls2 0 pwl(0 0 {tw+tl} 0 {tw+tl+tedge} {vdd} {tw+20n+tl} {vdd} {tw+20n+tl+tedge} 0)
rwbl2 wbls2 wbl2 1k
rwbl3 vss wbl3 1k
rwbl4 vss wbl4 1k
vwbl5 wbls5 0 pwl(0 0 {tw+tl} 0 {tw+tl+tedge} {vdd} {tw+20n+tl} {vdd} {tw+20n+tl+tedge} 0)
rwbl5 wbls5 wbl5 1k
rwbl6 vss wbl6 1k
vwbl7 wbls7 0 pwl(0 0 {tw+tl} 0 {tw+tl+tedge} {vdd} {tw+20n+tl} {vdd} {tw+20n+tl+tedge} 0)
rwbl7 wbls7 wbl7 1k
vwbl8 wbls8 0 pwl(0 0 {tw+tl} 0 {tw+tl+tedge} {vdd} {tw+20n+tl} {vdd} {tw+20n+tl+tedge} 0)
rwbl8 wbls8 wbl8 1k
vwbl9 wbls9 0 pwl(0 0 {tw+tl} 0 {tw+tl+tedge} {vdd} {tw+20n+tl} {vdd} {tw+20n+tl+tedge} 0)
rwbl9 wbls9 wbl9 1k
rwbl10 vss wbl10 1k
rwbl11 vss wbl11 1k
rwbl12 vss wbl12 1k
rwbl13 vss wbl13 1k
vwbl14 wbls14 0 pwl(0 0 {tw+tl} 0 {tw+tl+tedge} {vdd} {tw+20n+tl} {vdd} {tw+20n+tl+tedge} 0)
rwbl14 wbls14 wbl14 1k
vwbl15 wbls15 0 pwl(0 0 {tw+tl} 0 {tw+tl+tedge} {vdd} {tw+20n+tl} {vdd} {tw+20n+tl+tedge} 0)
rwbl15 wbls15 wbl15 1k

* word 5: write wordline to NVPP in P1, read wordline to VDD in the read's P0
vwwl5 wwls5 0 pwl(0 0 {t_ramp} {vdd} {tw+5n+tl} {vdd} {tw+5n+tl+tww} {nvpp} {tw+10n+tl} {nvpp} {tw+10n+tl+tww} {vdd})
rwwl5 wwls5 wwl5 1k
vrwl5 rwls5 0 pwl(0 0 {tr+tl} 0 {tr+tl+tedge} {vdd} {tr+10n+tl} {vdd} {tr+10n+tl+tedge} 0)
rrwl5 rwls5 rwl5 1k

* other words in standby
vwwlhold wwlhold 0 pwl(0 0 {t_ramp} {vdd})
rwwl0 wwlhold wwl0 1k
rwwl1 wwlhold wwl1 1k
rwwl2 wwlhold wwl2 1k
rwwl3 wwlhold wwl3 1k
rwwl4 wwlhold wwl4 1k
rwwl6 wwlhold wwl6 1k
rwwl7 wwlhold wwl7 1k
rwwl8 wwlhold wwl8 1k
rwwl9 wwlhold wwl9 1k
rwwl10 wwlhold wwl10 1k
rwwl11 wwlhold wwl11 1k
rwwl12 wwlhold wwl12 1k
rwwl13 wwlhold wwl13 1k
rwwl14 wwlhold wwl14 1k
rwwl15 wwlhold wwl15 1k
rrwl0 vss rwl0 1k
rrwl1 vss rwl1 1k
rrwl2 vss rwl2 1k
rrwl3 vss rwl3 1k
rrwl4 vss rwl4 1k
rrwl6 vss rwl6 1k
rrwl7 vss rwl7 1k
rrwl8 vss rwl8 1k
rrwl9 vss rwl9 1k
rrwl10 vss rwl10 1k
rrwl11 vss rwl11 1k
rrwl12 vss rwl12 1k
rrwl13 vss rwl13 1k
rrwl14 vss rwl14 1k
rrwl15 vss rwl15 1k

* read bitline precharge, released from the read's P0 to its P2
vpre pre 0 pwl(0 0 1n 1 {tr+tl} 1 {tr+tl+tedge} 0 {tr+10n+tl} 0 {tr+10n+tl+tedge} 1)
.model precharge sw vt=0.5 vh=0 ron=10k roff=1e13
spre0 rbl0 vss pre 0 precharge
spre1 rbl1 vss pre 0 precharge
spre2 rbl2 vss pre 0 precharge
spre3 rbl3 vss pre 0 precharge
spre4 rbl4 vss pre 0 precharge
spre5 rbl5 vss pre 0 precharge
spre6 rbl6 vss pre 0 precharge
spre7 rbl7 vss pre 0 precharge
spre8 rbl8 vss pre 0 precharge
spre9 rbl9 vss pre 0 precharge
spre10 rbl10 vss pre 0 precharge
spre11 rbl11 vss pre 0 precharge
spre12 rbl12 vss pre 0 precharge
spre13 rbl13 vss pre 0 precharge
spre14 rbl14 vss pre 0 precharge
spre15 rbl15 vss pre 0 precharge

* probe cell for C_DN, Cjp, alpha and leakage, on its own ideal terminals
vpdn pdn 0 dc 0 ac 1
vpwbl pwbl 0 0
vprbl prbl 0 0
vpwwl pwwl 0 {vdd}
vprwl prwl 0 0
vpbdc pbdc 0 {vdd}
xprobe pwbl prbl pwwl prwl pbdc dahwell_bitcell
rprobe pdn xprobe.dn 1m

.control
set num_threads=1
save v(xarray.xr05c00.dn) v(xarray.xr05c01.dn) v(xarray.xr05c02.dn) v(xarray.xr05c03.dn) v(xarray.xr05c04.dn) v(xarray.xr05c05.dn) v(xarray.xr05c06.dn) v(xarray.xr05c07.dn) v(xarray.xr05c08.dn) v(xarray.xr05c09.dn) v(xarray.xr05c10.dn) v(xarray.xr05c11.dn) v(xarray.xr05c12.dn) v(xarray.xr05c13.dn) v(xarray.xr05c14.dn) v(xarray.xr05c15.dn)
save v(bdc) v(vdd) v(en) v(rbl0) v(rbl1) v(rwl5) i(vvbb) i(vdrv) v(vbb) i(vpdn) i(vpbdc) i(vprwl)
tran 20p 66n
let vddv = v(vdd)[length(v(vdd)) - 1]
set vddn = "$&vddv"

* written levels just before the read
let zero = -10
let one = 10
meas tran c0 find v(xarray.xr05c00.dn) at=49n
if c0 < one
  let one = c0
end
meas tran c1 find v(xarray.xr05c01.dn) at=49n
if c1 > zero
  let zero = c1
end
meas tran c2 find v(xarray.xr05c02.dn) at=49n
if c2 < one
  let one = c2
end
meas tran c3 find v(xarray.xr05c03.dn) at=49n
if c3 > zero
  let zero = c3
end
meas tran c4 find v(xarray.xr05c04.dn) at=49n
if c4 > zero
  let zero = c4
end
meas tran c5 find v(xarray.xr05c05.dn) at=49n
if c5 < one
  let one = c5
end
meas tran c6 find v(xarray.xr05c06.dn) at=49n
if c6 > zero
  let zero = c6
end
meas tran c7 find v(xarray.xr05c07.dn) at=49n
if c7 < one
  let one = c7
end
meas tran c8 find v(xarray.xr05c08.dn) at=49n
if c8 < one
  let one = c8
end
meas tran c9 find v(xarray.xr05c09.dn) at=49n
if c9 < one
  let one = c9
end
meas tran c10 find v(xarray.xr05c10.dn) at=49n
if c10 > zero
  let zero = c10
end
meas tran c11 find v(xarray.xr05c11.dn) at=49n
if c11 > zero
  let zero = c11
end
meas tran c12 find v(xarray.xr05c12.dn) at=49n
if c12 > zero
  let zero = c12
end
meas tran c13 find v(xarray.xr05c13.dn) at=49n
if c13 > zero
  let zero = c13
end
meas tran c14 find v(xarray.xr05c14.dn) at=49n
if c14 < one
  let one = c14
end
meas tran c15 find v(xarray.xr05c15.dn) at=49n
if c15 < one
  let one = c15
end
let zero_mv = zero * 1000
let one_v = one
let one_drop_v = vddv - one
echo "zero_mv = $&zero_mv"
echo "one_v = $&one_v"
echo "one_drop_v = $&one_drop_v"

* well return, bdc_en fall to BD_C within 20 mV of VDD
let bdc_high = v(bdc) - v(vdd)
meas tran ten when v(en)=0.9 fall=1
meas tran tret when bdc_high=0.02 td=45n fall=1
meas tran bdc_boost find bdc_high at=44n
let well_return_ns = (tret - ten) * 1e9
echo "well_return_ns = $&well_return_ns"
echo "bdc_boost_v = $&bdc_boost"

* read bitlines 3 ns after RWL rises
meas tran trwl when v(rwl5)=0.9 rise=1
let tsense = trwl + 3n
meas tran rbz find v(rbl1) at=tsense
meas tran rbo find v(rbl0) at=tsense
let rbl_zero_mv = rbz * 1000
let rbl_one_mv = rbo * 1000
echo "rbl_zero_mv = $&rbl_zero_mv"
echo "rbl_one_mv = $&rbl_one_mv"

* well driver energy over the write, from VBB and its VDD pin
let pvbb = -v(vbb) * i(vvbb)
let pdrv = v(vdd) * i(vdrv)
meas tran evbb integ pvbb from=29n to=49n
meas tran edrv integ pdrv from=29n to=49n
let driver_pj = (evbb + edrv) * 1e12
echo "driver_pj = $&driver_pj"

* probe cell capacitance at the corner, rails at zero in the operating point
ac lin 1 1e6 1e6
let w = 2 * pi * 1e6
let cdn_zero_ff = abs(imag(i(vpdn))) / w * 1e15
let cjp_ff = abs(imag(i(vpbdc))) / w * 1e15
echo "cdn_zero_ff = $&cdn_zero_ff"
echo "cjp_ff = $&cjp_ff"
alter vpdn dc = $vddn
ac lin 1 1e6 1e6
let cdn_one_ff = abs(imag(i(vpdn))) / (2 * pi * 1e6) * 1e15
echo "cdn_one_ff = $&cdn_one_ff"
alter vpdn dc = 0
alter vprwl dc = $vddn
ac lin 1 1e6 1e6
let alpha = abs(imag(i(vprwl))) / abs(imag(i(vpdn)))
echo "alpha = $&alpha"

* leakage into a stored 0 at 85 C, write bitline at VDD
alter vprwl dc = 0
alter vpwbl dc = $vddn
option temp = 85
op
let leak_pa = i(vpdn) * 1e12
echo "leak_pa = $&leak_pa"
.endc
.end
