Dahwell sense: read column offset by bisection, and the VREF margin on the worst bitlines
.include "$ROOT/benches/rails.inc"

* Every transient starts from the rail ramp. The offset search fires the latch once a
* transient, with RBL forced through rforce, and moves rbl_offset between firings by alterparam.
* The margin transient holds both cells under test for 100 us, then reads the '0' at r1
* and the '1' at r2, with rforce opened. The '0' read finds VREF recovered from the ramp,
* and the '1' read finds it pulled low by the '0' read, as after any read in the macro.
.param edge=100e-12 tl={logic_ns*1e-9}
.param r1=25e-9 r2={r1+20e-9} sel=0
.param rbl_offset=0 rforce=10k
.param lone={vdd-0.5} lzero=0.15 lunsel=-0.4

* control inputs through kit buffers, the sequencer's timing
vsel_zero sel_zero_in 0 pwl(0 0 {r1+tl} 0 {r1+tl+edge} {sel*vdd} {r1+10e-9} {sel*vdd} {r1+10e-9+edge} 0)
vsel_one sel_one_in 0 pwl(0 0 {r2+tl} 0 {r2+tl+edge} {sel*vdd} {r2+10e-9} {sel*vdd} {r2+10e-9+edge} 0)
vpre pre_in 0 pwl(0 0 {t_ramp} {vdd}
+ {r1+tl} {vdd} {r1+tl+edge} 0 {r1+10e-9} 0 {r1+10e-9+edge} {vdd}
+ {r2+tl} {vdd} {r2+tl+edge} 0 {r2+10e-9} 0 {r2+10e-9+edge} {vdd})
vrs rs_in 0 pwl(0 0
+ {r1+tl} 0 {r1+tl+edge} {vdd} {r1+5.3e-9} {vdd} {r1+5.3e-9+edge} 0
+ {r2+tl} 0 {r2+tl+edge} {vdd} {r2+5.3e-9} {vdd} {r2+5.3e-9+edge} 0)
vsae sae_in 0 pwl(0 0
+ {r1+5.3e-9} 0 {r1+5.3e-9+edge} {vdd} {r1+15e-9} {vdd} {r1+15e-9+edge} 0
+ {r2+5.3e-9} 0 {r2+5.3e-9+edge} {vdd} {r2+15e-9} {vdd} {r2+15e-9+edge} 0)
xbsel_zero sel_zero_in vss vss vdd vdd sel_zero sky130_fd_sc_hd__buf_4
xbsel_one sel_one_in vss vss vdd vdd sel_one sky130_fd_sc_hd__buf_4
xbpre pre_in vss vss vdd vdd pre sky130_fd_sc_hd__buf_8
xbrs rs_in vss vss vdd vdd rs sky130_fd_sc_hd__buf_8
xbsae sae_in vss vss vdd vdd sae sky130_fd_sc_hd__buf_8

* blocks under test
xdrv_zero sel_zero rwl_zero vdd vss dahwell_rwl_driver
xdrv_one sel_one rwl_one vdd vss dahwell_rwl_driver
xcol rbl pre rs sae vref dout vdd vss dahwell_read_column
xload dout vss vss vdd vdd dout_b sky130_fd_sc_hd__inv_1

* The other 15 columns of the macro, each on its own precharged bitline. They fire on
* every read, so VREF takes the whole macro's kick through the reference samples.
xcol1 rbl1 pre rs sae vref dout1 vdd vss dahwell_read_column
crbl1 rbl1 vss 10f
xcol2 rbl2 pre rs sae vref dout2 vdd vss dahwell_read_column
crbl2 rbl2 vss 10f
xcol3 rbl3 pre rs sae vref dout3 vdd vss dahwell_read_column
crbl3 rbl3 vss 10f
xcol4 rbl4 pre rs sae vref dout4 vdd vss dahwell_read_column
crbl4 rbl4 vss 10f
xcol5 rbl5 pre rs sae vref dout5 vdd vss dahwell_read_column
crbl5 rbl5 vss 10f
xcol6 rbl6 pre rs sae vref dout6 vdd vss dahwell_read_column
crbl6 rbl6 vss 10f
xcol7 rbl7 pre rs sae vref dout7 vdd vss dahwell_read_column
crbl7 rbl7 vss 10f
xcol8 rbl8 pre rs sae vref dout8 vdd vss dahwell_read_column
crbl8 rbl8 vss 10f
xcol9 rbl9 pre rs sae vref dout9 vdd vss dahwell_read_column
crbl9 rbl9 vss 10f
xcol10 rbl10 pre rs sae vref dout10 vdd vss dahwell_read_column
crbl10 rbl10 vss 10f
xcol11 rbl11 pre rs sae vref dout11 vdd vss dahwell_read_column
crbl11 rbl11 vss 10f
xcol12 rbl12 pre rs sae vref dout12 vdd vss dahwell_read_column
crbl12 rbl12 vss 10f
xcol13 rbl13 pre rs sae vref dout13 vdd vss dahwell_read_column
crbl13 rbl13 vss 10f
xcol14 rbl14 pre rs sae vref dout14 vdd vss dahwell_read_column
crbl14 rbl14 vss 10f
xcol15 rbl15 pre rs sae vref dout15 vdd vss dahwell_read_column
crbl15 rbl15 vss 10f

* RBL forced for the offset search
vforce force 0 pwl(0 0 {t_ramp} {0.1+rbl_offset})
rforce force rbl {rforce}

* Cells under test, copies of the array's bit cell with the well at VDD and WWL idle.
* The presets set each storage node during the ramp and open before the hold. The '1'
* starts at VDD - 0.5 V, the lowest written '1' that the write budget allows, and leaks
* toward its write bitline at ground. The '0' starts at the written_zero limit of 150 mV
* and leaks toward its write bitline at VDD.
vpreset preset 0 pwl(0 1 22e-9 1 {22e-9+edge} 0)
vlone lone_src 0 pwl(0 0 {t_ramp} {lone})
vlzero lzero_src 0 pwl(0 0 {t_ramp} {lzero})
sone dn_one lone_src preset 0 presw
szero dn_zero lzero_src preset 0 presw
.model presw sw vt=0.5 vh=0.1 ron=1k roff=1e15
xwrite_one dn_one vdd vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.0 ad=4.0 pd=8.4 as=0.25 ps=1.6
xread_one rbl dn_one rwl_one vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xwrite_zero dn_zero vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.0 ad=4.0 pd=8.4 as=0.25 ps=1.6
xread_zero rbl dn_zero rwl_zero vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6

* The other 14 cells of the bitline, RWL idle. Their storage nodes are held at -0.4 V,
* below every written '0' so far, where they sink the most RBL current, for the '0' read,
* and then at a '1' (off) for the '1' read.
vunsel unsel 0 pwl(0 0 {t_ramp} {lunsel} {r1+12e-9} {lunsel} {r1+12e-9+edge} {lone})
xu3 rbl unsel vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xu4 rbl unsel vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xu5 rbl unsel vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xu6 rbl unsel vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xu7 rbl unsel vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xu8 rbl unsel vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xu9 rbl unsel vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xu10 rbl unsel vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xu11 rbl unsel vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xu12 rbl unsel vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xu13 rbl unsel vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xu14 rbl unsel vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xu15 rbl unsel vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xu16 rbl unsel vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
crbl rbl vss 5f

* Rest of each word, with its bitlines at ground. The '0' word is all '0' so that
* its RWL rises slowest, and the '1' word all '1' so that its RWL rises fastest.
vwone wone 0 pwl(0 0 {t_ramp} {lone})
vwzero wzero 0 pwl(0 0 {t_ramp} {lzero})
xa1 vss wzero rwl_zero vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xa2 vss wzero rwl_zero vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xa3 vss wzero rwl_zero vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xa4 vss wzero rwl_zero vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xa5 vss wzero rwl_zero vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xa6 vss wzero rwl_zero vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xa7 vss wzero rwl_zero vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xa8 vss wzero rwl_zero vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xa9 vss wzero rwl_zero vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xa10 vss wzero rwl_zero vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xa11 vss wzero rwl_zero vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xa12 vss wzero rwl_zero vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xa13 vss wzero rwl_zero vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xa14 vss wzero rwl_zero vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xa15 vss wzero rwl_zero vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xb1 vss wone rwl_one vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xb2 vss wone rwl_one vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xb3 vss wone rwl_one vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xb4 vss wone rwl_one vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xb5 vss wone rwl_one vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xb6 vss wone rwl_one vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xb7 vss wone rwl_one vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xb8 vss wone rwl_one vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xb9 vss wone rwl_one vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xb10 vss wone rwl_one vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xb11 vss wone rwl_one vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xb12 vss wone rwl_one vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xb13 vss wone rwl_one vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xb14 vss wone rwl_one vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
xb15 vss wone rwl_one vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 pd=1.6 as=0.25 ps=1.6
crwl_zero rwl_zero vss 7f
crwl_one rwl_one vss 7f

.control
set num_threads=1
save v(dout) v(rbl) v(vref) v(xcol.reference) v(sae) v(dn_one) v(dn_zero) v(vdd)

* Offset search. Each tran makes a new plot, so the search state lives in variables.
* A firing reads '0' (dout low at 40 ns) when RBL is above the reference sample.
set low = -0.06
set high = 0.06
set decided = 0
set step = 0
while $step < 12
  if $step = 0
    set level = $low
  else
    if $step = 1
      set level = $high
    else
      let middle = 0.5*($low + $high)
      set level = "$&middle"
    end
  end
  alterparam rbl_offset = $level
  reset
  tran 100p 42n
  let half = 0.5*v(vdd)[length(v(vdd))-1]
  meas tran fire when v(sae)=half rise=1
  meas tran fire_rbl find v(rbl) at=fire
  meas tran fire_reference find v(xcol.reference) at=fire
  meas tran fire_dout find v(dout) at=40n
  let difference = fire_rbl - fire_reference
  let read_one = fire_dout gt half
  if $step = 0
    set below = "$&difference"
    let good = read_one
    set decided = "$&good"
  else
    if $step = 1
      set above = "$&difference"
      let good = $decided * (1 - read_one)
      set decided = "$&good"
    else
      if read_one
        set low = $level
        set below = "$&difference"
      else
        set high = $level
        set above = "$&difference"
      end
    end
  end
  let next = $step + 1
  set step = "$&next"
end

* margin: the 100 us hold, then the '0' read and the '1' read
alterparam rbl_offset = 0
alterparam rforce = 1e15
alterparam sel = 1
alterparam r1 = 100.025e-6
reset
tran 1n 100.061u 0 500n
let half = 0.5*v(vdd)[length(v(vdd))-1]
meas tran sae_zero when v(sae)=half rise=1 from=100u
meas tran sae_one when v(sae)=half rise=2 from=100u
meas tran zero_rbl find v(rbl) at=sae_zero
meas tran one_rbl find v(rbl) at=sae_one
meas tran zero_reference find v(xcol.reference) at=sae_zero
meas tran one_reference find v(xcol.reference) at=sae_one
meas tran zero_level find v(dn_zero) at=100.025u
meas tran one_level find v(dn_one) at=100.045u
meas tran zero_dout find v(dout) at=100.040u
meas tran one_dout find v(dout) at=100.060u

* Each read's trip point is its own reference sample at SAE plus the offset, so the
* droop of VREF after a read counts against the '1'.
if $decided = 1
  let offset_mv = 500*($below + $above)
  let zero_level_mv = 1000*zero_level
  let one_level_mv = 1000*one_level
  let zero_rbl_mv = 1000*zero_rbl
  let one_rbl_mv = 1000*one_rbl
  let zero_reference_mv = 1000*zero_reference
  let one_reference_mv = 1000*one_reference
  let zero_margin_mv = zero_rbl_mv - zero_reference_mv - offset_mv
  let one_margin_mv = one_reference_mv + offset_mv - one_rbl_mv
  let margin_mv = 0.5*(zero_margin_mv + one_margin_mv - abs(zero_margin_mv - one_margin_mv))
  print offset_mv zero_level_mv one_level_mv zero_rbl_mv one_rbl_mv zero_reference_mv one_reference_mv
  print zero_margin_mv one_margin_mv margin_mv
else
  echo "sense: the offset search did not read '1' at RBL = VREF - 60 mV and '0' at VREF + 60 mV"
end
.endc
.end
