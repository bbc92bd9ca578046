Dahwell well driver block bench: one write into the array's well
.include "$ROOT/benches/rails.inc"

.param t0=40n
.param tl={t0+logic_ns*1n}
.param tedge=100p

* VBB decoupling as placed in the core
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

* corner levels for the measures
vkvdd kvdd 0 {vdd}
vkvbb kvbb 0 {vbb}

* supply probes for the driver
vpv vdd vdd_drv 0
vpb vbb vbb_drv 0

* bdc_en through the kit buffer that feeds it in the core, high for 15 ns as in a write
ven en_in 0 pwl(0 0 {tl} 0 {tl+tedge} {vdd} {tl+15n} {vdd} {tl+15n+tedge} 0)
xben en_in vss vss vdd vdd bdc_en sky130_fd_sc_hd__buf_4

xdrv bdc_en bdc vdd_drv vbb_drv vss dahwell_bdc_driver

* real load: the whole array in standby and the well strap
xarray
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ bdc vss dahwell_array
cstrap bdc vss 20f

.save v(kvdd) v(kvbb) v(bdc_en) v(bdc) v(vdd) v(vbb) vpv#branch vpb#branch

.control
set num_threads=1
tran 20p 70n

let t0 = 40e-9
let tend = t0 + 40e-9
let vdd_level = v(kvdd)[0]
let vbb_level = v(kvbb)[0]
let half = vdd_level/2
let top = vbb_level - 0.02
let near = vdd_level + 0.02

* rise to within 20 mV of VBB, and return to within 20 mV of VDD
meas tran ten_rise when v(bdc_en)=$&half rise=1 td=$&t0
meas tran ten_fall when v(bdc_en)=$&half fall=1 td=$&t0
meas tran tbdc_top when v(bdc)=$&top rise=1 td=$&ten_rise
meas tran tbdc_back when v(bdc)=$&near fall=1 td=$&ten_fall
let rise_ns = (tbdc_top - ten_rise)*1e9
let return_ns = (tbdc_back - ten_fall)*1e9
let t5 = ten_fall + 5e-9
meas tran bdc_late find v(bdc) at=$&t5
meas tran vdd_late find v(vdd) at=$&t5
let residual_mv = 1000*(bdc_late - vdd_late)
meas tran bdc_high find v(bdc) at=$&ten_fall
let swing_v = bdc_high - vdd_level

* charge a write from each rail, and the power at one write every 40 ns
meas tran qvbb integ vpb#branch from=$&t0 to=$&tend
meas tran qvdd integ vpv#branch from=$&t0 to=$&tend
let vbb_pc = qvbb*1e12
let vdd_pc = qvdd*1e12
let well_pc = 1.0*swing_v
let vbb_uw = qvbb*vbb_level/40e-9*1e6

* static current from VBB, in standby and with the well held up
let thold0 = ten_rise + 6e-9
let thold1 = ten_fall - 1e-9
meas tran istandby avg vpb#branch from=30n to=39n
meas tran ihold avg vpb#branch from=$&thold0 to=$&thold1
let vbb_standby_na = istandby*1e9
let vbb_hold_na = ihold*1e9

print rise_ns return_ns residual_mv swing_v
print vbb_standby_na vbb_hold_na
print vbb_pc vdd_pc vbb_uw
.endc
.end
