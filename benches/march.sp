Dahwell march: every word written with its own data and read back at 50 MHz
.include "$ROOT/benches/rails.inc"
.include "$ROOT/benches/macro.inc"
.include "$ROOT/benches/logic_if.spice"
.include "$ROOT/benches/wire_loads.spice"
.include "$ROOT/spice/dahwell_core.spice"
.model logic d_cosim simulation="ivlng" delay={logic_ns*1e-9}
+ sim_args=["$ROOT/build/cosim/macro.vvp" "+pattern:$ROOT/benches/patterns/march.txt"]

.control
set num_threads=1
save v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6) v(rdata7) v(rdata8) v(rdata9) v(rdata10) v(rdata11) v(rdata12) v(rdata13) v(rdata14) v(rdata15)
tran 50p 730n
linearize
set wr_singlescale
set wr_vecnames
wrdata rdata.txt v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6) v(rdata7) v(rdata8) v(rdata9) v(rdata10) v(rdata11) v(rdata12) v(rdata13) v(rdata14) v(rdata15)
.endc
.end
