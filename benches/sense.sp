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

* Holds on the latch pair's drains for the noise operating point, open in every transient.
* Each hold's current is read through a 1 kohm transresistance.
rhold_left xcol.left hold_left 1e15
vhold_left hold_left 0 0
rhold_right xcol.right hold_right 1e15
vhold_right hold_right 0 0
hsense_left sense_left 0 vhold_left 1k
hsense_right sense_right 0 vhold_right 1k

* levels for the noise operating points
.csparam vdd_level={vdd}
.csparam one_set={lone}
.csparam zero_set={lzero}
.csparam unselected_set={lunsel}

* Cells under test, copies of the array's bit cell with its drawn junction sizes, the well
* at VDD and WWL idle.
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
xwrite_one dn_one vdd vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.0 ad=4.042 pd=8.2 as=0.1218 ps=1.42
xread_one rbl dn_one rwl_one vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xwrite_zero dn_zero vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.0 ad=4.042 pd=8.2 as=0.1218 ps=1.42
xread_zero rbl dn_zero rwl_zero vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42

* The other 14 cells of the bitline, RWL idle. Their storage nodes are held at -0.4 V,
* below every written '0' so far, where they sink the most RBL current, for the '0' read,
* and then at a '1' (off) for the '1' read.
vunsel unsel 0 pwl(0 0 {t_ramp} {lunsel} {r1+12e-9} {lunsel} {r1+12e-9+edge} {lone})
xu3 rbl unsel vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xu4 rbl unsel vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xu5 rbl unsel vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xu6 rbl unsel vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xu7 rbl unsel vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xu8 rbl unsel vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xu9 rbl unsel vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xu10 rbl unsel vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xu11 rbl unsel vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xu12 rbl unsel vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xu13 rbl unsel vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xu14 rbl unsel vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xu15 rbl unsel vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xu16 rbl unsel vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
crbl rbl vss 5f

* Rest of each word, with its bitlines at ground. The '0' word is all '0' so that
* its RWL rises slowest, and the '1' word all '1' so that its RWL rises fastest.
vwone wone 0 pwl(0 0 {t_ramp} {lone})
vwzero wzero 0 pwl(0 0 {t_ramp} {lzero})
xa1 vss wzero rwl_zero vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xa2 vss wzero rwl_zero vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xa3 vss wzero rwl_zero vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xa4 vss wzero rwl_zero vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xa5 vss wzero rwl_zero vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xa6 vss wzero rwl_zero vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xa7 vss wzero rwl_zero vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xa8 vss wzero rwl_zero vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xa9 vss wzero rwl_zero vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xa10 vss wzero rwl_zero vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xa11 vss wzero rwl_zero vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xa12 vss wzero rwl_zero vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xa13 vss wzero rwl_zero vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xa14 vss wzero rwl_zero vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xa15 vss wzero rwl_zero vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xb1 vss wone rwl_one vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xb2 vss wone rwl_one vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xb3 vss wone rwl_one vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xb4 vss wone rwl_one vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xb5 vss wone rwl_one vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xb6 vss wone rwl_one vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xb7 vss wone rwl_one vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xb8 vss wone rwl_one vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xb9 vss wone rwl_one vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xb10 vss wone rwl_one vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xb11 vss wone rwl_one vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xb12 vss wone rwl_one vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xb13 vss wone rwl_one vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xb14 vss wone rwl_one vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xb15 vss wone rwl_one vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
crwl_zero rwl_zero vss 7f
crwl_one rwl_one vss 7f

.control
set num_threads=1
save v(dout) v(rbl) v(vref) v(xcol.reference) v(sae) v(dn_one) v(dn_zero) v(vdd)

* Offset search. Each tran makes a new plot, so the search state lives in variables.
* A firing reads '0' (dout low at 40 ns) when RBL is above the reference sample.
* Seven halvings of the 120 mV bracket leave 0.94 mV, so the offset, the middle of the
* bracket's two differences, is known to 0.47 mV.
set low = -0.06
set high = 0.06
set decided = 0
set step = 0
while $step < 9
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
  set margin_text = "$&margin_mv"
else
  echo "sense: the offset search did not read '1' at RBL = VREF - 60 mV and '0' at VREF + 60 mV"
end

* Noise estimate. ngspice has no periodic noise analysis and its devices are silent in
* transient, so the read's noise is estimated by .noise at two operating points with every
* rail settled. The first tracks RBL forced to VREF through the read select and gives the
* noise that the two sample capacitors freeze (their kT/C and the bitline's devices). The
* second fires the latch with the pair's drains held at ground, as when a decision starts,
* and refers the pair's output current noise up to 10 GHz to its input through the
* transresistance at 1 kHz. 10 GHz is the noise bandwidth of a 50 ps integration window,
* and the pair takes about 120 ps at tt to lift a drain by 0.45 V. The samples stay
* connected in the second run, so their kT/C is counted twice and the sum errs high. The
* margin after noise keeps 7 sigma of the sum, one read error in 7.8e11 reads of a bit.
alter vvdd dc = $&vdd_level
alter vvref dc = 0.1
alter vforce dc = 0.1
alter vforce ac = 1
alter rforce = 10e3
alter vrs dc = $&vdd_level
alter vlone dc = $&one_set
alter vwone dc = $&one_set
alter vlzero dc = $&zero_set
alter vwzero dc = $&zero_set
alter vunsel dc = $&unselected_set
noise v(xcol.sample, xcol.reference) vforce dec 10 1k 100G
let sample_noise = onoise_total
set sample_text = "$&sample_noise"

* latch firing, drains held
alter vsae dc = $&vdd_level
alter rhold_left = 1
alter rhold_right = 1
op
let firing = (v(xcol.tail) gt 0.5*vdd_level) * (abs(v(xcol.left)) lt 0.01) * (abs(v(xcol.right)) lt 0.01)
set firing_text = "$&firing"
noise v(sense_left, sense_right) vforce dec 10 1k 10G
let pair_noise = onoise_total
set pair_text = "$&pair_noise"
ac lin 1 1k 1k
let transresistance = abs(v(sense_left) - v(sense_right))
set transresistance_text = "$&transresistance"

if $decided = 1
  if $firing_text = 1
    let ktc_mv = 1000*$sample_text
    let latch_noise_mv = 1000*$pair_text/$transresistance_text
    let noise_mv = sqrt(ktc_mv^2 + latch_noise_mv^2)
    let margin_noise_mv = $margin_text - 7*noise_mv
    print ktc_mv latch_noise_mv noise_mv margin_noise_mv
  else
    echo "sense: the latch's noise operating point is not firing with its drains held"
  end
end
.endc
.end
