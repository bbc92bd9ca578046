Dahwell read path: RWL driver and read column on stand-in cells
.include "$ROOT/benches/rails.inc"

* access edges: a priming read of a '1', then '0' and '1'
.param edge=100e-12 tl={logic_ns*1e-9}
.param a1=25e-9 a2=45e-9 a3=65e-9
.param lzero=0.05 lone={vdd-0.45}

* control inputs through kit buffers
vsel sel_in 0 pwl(0 0
+ {a1+tl} 0 {a1+tl+edge} {vdd} {a1+10e-9} {vdd} {a1+10e-9+edge} 0
+ {a2+tl} 0 {a2+tl+edge} {vdd} {a2+10e-9} {vdd} {a2+10e-9+edge} 0
+ {a3+tl} 0 {a3+tl+edge} {vdd} {a3+10e-9} {vdd} {a3+10e-9+edge} 0)
vpre pre_in 0 pwl(0 0 {t_ramp} {vdd}
+ {a1+tl} {vdd} {a1+tl+edge} 0 {a1+10e-9} 0 {a1+10e-9+edge} {vdd}
+ {a2+tl} {vdd} {a2+tl+edge} 0 {a2+10e-9} 0 {a2+10e-9+edge} {vdd}
+ {a3+tl} {vdd} {a3+tl+edge} 0 {a3+10e-9} 0 {a3+10e-9+edge} {vdd})
vrs rs_in 0 pwl(0 0
+ {a1+tl} 0 {a1+tl+edge} {vdd} {a1+5.3e-9} {vdd} {a1+5.3e-9+edge} 0
+ {a2+tl} 0 {a2+tl+edge} {vdd} {a2+5.3e-9} {vdd} {a2+5.3e-9+edge} 0
+ {a3+tl} 0 {a3+tl+edge} {vdd} {a3+5.3e-9} {vdd} {a3+5.3e-9+edge} 0)
vsae sae_in 0 pwl(0 0
+ {a1+5.3e-9} 0 {a1+5.3e-9+edge} {vdd} {a1+15e-9} {vdd} {a1+15e-9+edge} 0
+ {a2+5.3e-9} 0 {a2+5.3e-9+edge} {vdd} {a2+15e-9} {vdd} {a2+15e-9+edge} 0
+ {a3+5.3e-9} 0 {a3+5.3e-9+edge} {vdd} {a3+15e-9} {vdd} {a3+15e-9+edge} 0)
xbsel sel_in vss vss vdd vdd sel sky130_fd_sc_hd__buf_4
xbpre pre_in vss vss vdd vdd pre sky130_fd_sc_hd__buf_4
xbrs rs_in vss vss vdd vdd rs sky130_fd_sc_hd__buf_4
xbsae sae_in vss vss vdd vdd sae sky130_fd_sc_hd__buf_4

* blocks under test
xdrv sel rwl vdd vss dahwell_rwl_driver
xcol rbl pre rs sae vref dout vdd vss dahwell_read_column
cdout dout vss 5f

* selected cell: its storage node is set between reads and floats during each one
vlevel level 0 pwl(0 {lone} {a2-8e-9} {lone} {a2-7e-9} {lzero} {a3-8e-9} {lzero} {a3-7e-9} {lone})
vhold hold 0 pwl(0 1 {a1-1e-9} 1 {a1-1e-9+edge} 0
+ {a2-9e-9} 0 {a2-9e-9+edge} 1 {a2-1e-9} 1 {a2-1e-9+edge} 0
+ {a3-9e-9} 0 {a3-9e-9+edge} 1 {a3-1e-9} 1 {a3-1e-9+edge} 0)
shold dn level hold 0 preset
.model preset sw vt=0.5 vh=0.1 ron=1k roff=1e15
cdn dn vdd 3f
xcell rbl dn rwl vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42

* unselected '0' cells on the bitline, RWL grounded
xu1 rbl vss vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xu2 rbl vss vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xu3 rbl vss vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xu4 rbl vss vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xu5 rbl vss vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xu6 rbl vss vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xu7 rbl vss vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xu8 rbl vss vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xu9 rbl vss vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xu10 rbl vss vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xu11 rbl vss vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xu12 rbl vss vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xu13 rbl vss vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xu14 rbl vss vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xu15 rbl vss vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
crbl rbl vss 5f

* rest of the word, every cell a '0' with its bitline at ground
vword wordzero 0 {lzero}
xw1 vss wordzero rwl vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xw2 vss wordzero rwl vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xw3 vss wordzero rwl vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xw4 vss wordzero rwl vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xw5 vss wordzero rwl vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xw6 vss wordzero rwl vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xw7 vss wordzero rwl vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xw8 vss wordzero rwl vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xw9 vss wordzero rwl vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xw10 vss wordzero rwl vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xw11 vss wordzero rwl vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xw12 vss wordzero rwl vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xw13 vss wordzero rwl vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xw14 vss wordzero rwl vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xw15 vss wordzero rwl vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
crwl rwl vss 7f

.control
set num_threads=1
save v(vdd) v(sel_in) v(sae) v(rwl) v(rbl) v(vref) v(dout) v(dn) v(xcol.sample) v(xcol.reference)
tran 5p 85n
let vdd_end = v(vdd)[length(v(vdd))-1]
let half = vdd_end/2
let rwl_ok = 0.9*vdd_end

* read of a '0'
meas tran sae_zero when v(sae)=half rise=2
meas tran rbl_zero find v(rbl) at=sae_zero
meas tran sample_zero find v(xcol.sample) at=sae_zero
meas tran vref_zero find v(vref) at=sae_zero
meas tran sel_zero when v(sel_in)=half rise=2
meas tran rwl_zero when v(rwl)=rwl_ok rise=2
meas tran dout_zero when v(dout)=half fall=1 from=45e-9
meas tran rwl_low min v(rwl) from=50e-9 to=55e-9
meas tran dn_zero max v(dn) from=45e-9 to=50.3e-9

* read of a '1'
meas tran sae_one when v(sae)=half rise=3
meas tran rbl_one find v(rbl) at=sae_one
meas tran sample_one find v(xcol.sample) at=sae_one
meas tran vref_one find v(vref) at=sae_one
meas tran sel_one when v(sel_in)=half rise=3
meas tran rwl_one when v(rwl)=rwl_ok rise=3
meas tran dout_one when v(dout)=half rise=1 from=65e-9
meas tran vref_high max v(vref) from=45e-9 to=85e-9
meas tran vref_low min v(vref) from=45e-9 to=85e-9

let rbl_zero_mv = rbl_zero*1000
let rbl_one_mv = rbl_one*1000
let sample_zero_mv = sample_zero*1000
let sample_one_mv = sample_one*1000
let zero_margin_mv = (sample_zero - vref_zero)*1000
let one_margin_mv = (vref_one - sample_one)*1000
let access_zero = (dout_zero - 45e-9)*1e9
let access_one = (dout_one - 65e-9)*1e9
let access_ns = max(access_zero, access_one)
let latch_ns = max(dout_zero - sae_zero, dout_one - sae_one)*1e9
let rwl_rise_ns = max(rwl_zero - sel_zero, rwl_one - sel_one)*1e9
let rwl_up_ns = max(rwl_zero - 45e-9, rwl_one - 65e-9)*1e9
let rwl_droop_mv = (vdd_end - rwl_low)*1000
let dn_boost_mv = (dn_zero - 0.05)*1000
let vref_kick_mv = max(vref_high - 0.1, 0.1 - vref_low)*1000
print rbl_zero_mv rbl_one_mv sample_zero_mv sample_one_mv zero_margin_mv one_margin_mv
print access_zero access_one access_ns latch_ns rwl_rise_ns rwl_up_ns rwl_droop_mv dn_boost_mv vref_kick_mv
.endc
.end
