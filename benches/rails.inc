* Dahwell bench rails
* Every rail ramps up from zero over t_ramp, so latches and shifters reach standby
* from a real power-up and not from an operating point.
.param t_ramp=20n

* VBB and NVPP source impedance, swept to size the charge pumps that will replace these rails
.param rvbb=100 rnvpp=100

* supplies with source impedance
vvdd vdd_src 0 pwl(0 0 {t_ramp} {vdd})
rvdd vdd_src vdd 1
vvbb vbb_src 0 pwl(0 0 {t_ramp} {vbb})
rvbb vbb_src vbb {rvbb}
vnvpp nvpp_src 0 pwl(0 0 {t_ramp} {nvpp})
rnvpp nvpp_src nvpp {rnvpp}
vvss vss 0 0

* sense reference, one value at every corner
vvref vref_src 0 pwl(0 0 {t_ramp} 0.1)
rvref vref_src vref 10k
