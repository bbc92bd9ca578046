* Dahwell bench rails
* Every rail ramps up from zero over t_ramp, so latches and shifters reach standby
* from a real power-up and not from an operating point.
.param t_ramp=20n

* supplies with source impedance
vvdd vdd_src 0 pwl(0 0 {t_ramp} {vdd})
rvdd vdd_src vdd 1
vvbb vbb_src 0 pwl(0 0 {t_ramp} {vbb})
rvbb vbb_src vbb 100
vnvpp nvpp_src 0 pwl(0 0 {t_ramp} {nvpp})
rnvpp nvpp_src nvpp 100
vvss vss 0 0

* sense reference, one value at every corner
vvref vref_src 0 pwl(0 0 {t_ramp} 0.1)
rvref vref_src vref 10k
