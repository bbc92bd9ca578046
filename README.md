# Dahwell

Dahwell is a 16-word by 16-bit gain-cell eDRAM macro on SKY130, meant as a scratchpad beside the
load/store unit of a small accelerator. Each bit is an all-PMOS 2T cell (write and read devices are
both pfet_g5v0d10v5) in one common n-well, BD_C. A write boosts the well to VBB = 1.35 VDD, pulls
the selected write wordline to NVPP = -2.2 V and back, and then returns the well to VDD, which
couples the written level down. The unselected cells' write devices are held off by their
wordlines at VDD, which leaves them no gate drive whether the well is up or not, so the write
bitlines move at the access edge, 2 to 3 ns before the well reaches VBB. This
body-toggled write-back follows "A Gain Cell Array with Retention Increment Design for Bit-Area
Efficient On-Chip Memory Applications" (Manisankar, Kim, Chung), section 2 and its Figs. 2 and 3.

The macro runs from a 200 MHz phase clock. Every access takes four 5 ns phases, so accesses follow
each other at 50 MHz. The target is worst-cell retention of 100 us or more at 85 C.

```
            clk rst_n req we addr wdata                  rdata ready
                 |                                          ^
        +--------v---------+   kit buffers, clock gate      |
        |   dahwell_ctrl   |------------------------+       |
        | decoder, phases  |                        |       |
        +--------+---------+                        |       |
                 | wwl_sel rwl_sel bdc_en ws pre rs sae     |
   +-------------v------+   +-----------------------v--+    |
   | 16 x wwl_shifter   |   |   dahwell_array 16 x 16  |    |
   |   VDD / NVPP       |-->|   2T PMOS cells in BD_C  |    |
   | 16 x rwl_driver    |-->|                          |    |
   +--------------------+   +--+--------------+--------+    |
   +--------------------+      | WBL          | RBL         |
   | bdc_driver VDD/VBB |-BD_C>|              v             |
   +--------------------+   +--+----+  +-------------------++
                            | 16 x  |  | 16 x read_column  |
                            | write |  | precharge, RS,    |
                            | driver|  | latch vs VREF     |
                            +-------+  +-------------------+
```

## Ports

| Port | Direction | Level | Meaning |
|---|---|---|---|
| `clk` | in | VDD | 200 MHz phase clock |
| `rst_n` | in | VDD | asynchronous reset, active low, puts the core in standby |
| `req`, `we` | in | VDD | access request and write enable, taken at a rising `clk` edge with `ready` high |
| `addr[3:0]`, `wdata[15:0]` | in | VDD | word address and write data, taken with `req` |
| `rdata[15:0]` | out | VDD | read data, held until the next read |
| `ready` | out | VDD | high in standby and in the last phase of an access |
| `VDD`, `VSS` | supply | 1.62 to 1.98 V | logic, periphery and the well in standby |
| `VBB` | supply | 1.35 VDD | boosted well rail |
| `NVPP` | supply | -2.2 V | negative write-wordline rail |
| `VREF` | in | 0.1 V | sense reference, one value at every corner |

An access starts at a rising edge of `clk` with `req` and `ready` both high. A user can hold `req`
high and wait for `ready`, or raise `req` in standby and have it taken at the next edge. A reset in
the middle of a write leaves that word undefined, and every other word keeps its data.

## Array layout

The 16 x 16 array is drawn by `layout/dahwell_array.py`, a short gdstk script that `make` runs
into `build/gds/dahwell_array.gds` (GDS is never committed). The bit cell is drawn once and stepped
in one orientation, so the read devices of a column and the columns against each other see the same
surroundings. WWL is the write devices' poly, contacted at the left edge, RWL runs on metal 1, and
WBL and RBL on metal 2. The storage junction is a 2.0 um by 2.0 um p+ pad (4.04 um2, 8.2 um of
edge), and the schematic carries exactly these junction sizes. An n-tap column stands beside every
group of four columns, strapped in metal 2 to n-tap stripes above and below the array, and substrate
taps for VSS run along three sides. There is no dummy ring yet.

| | Size | Area |
|---|---|---|
| Bit cell | 3.40 um x 3.69 um | 12.55 um2 |
| Array (`dahwell_array.area_um2` from lvs) | | 3,768.9 um2, 14.72 um2 a bit |

![The drawn array](doc/array_layout.png) ![One bit cell](doc/array_cell.png)

`signoff/dahwell_array.toml` checks the array alone: DRC in Magic and KLayout, LVS in netgen against
`spice/dahwell_array.spice`, extraction of capacitance, and the `read_signal` row on the extracted
array (`benches/array_read.sp`, the far word's bitline signal when the latch fires, at least 50 mV
on each side of VREF). The planted `bitline_via` fault drops one RBL via and is caught by LVS. Every
bench of `signoff/dahwell.toml` simulates the array as extracted by Magic, with the periphery as
schematics and 1 fF of estimated wire on each line between the periphery and the array's edge.

The extraction compares with the schematic's estimates as follows (Magic, capacitance only, and an
AC run at tt in standby for C_DN):

| Net | Extracted | Schematic estimate |
|---|---|---|
| RBL | 8.7 to 10.9 fF | 5 fF |
| WBL | 8.5 to 12.0 fF | 5 fF |
| WWL | 14.2 to 16.0 fF, 10.4 fF of it poly over the well | 7 fF |
| RWL | 8.3 to 13.7 fF | 7 fF |
| BD_C | 754 fF, 431 fF of it well to substrate | 0.29 pF diode and 20 fF |
| C_DN with a '0' | 3.39 fF before the shield plate, which adds about 0.24 fF to VSS | 2.90 fF |

The well-to-substrate diode of the first schematic is gone, because Magic extracts the n-well's
capacitance to substrate and no drawn device matches a parasitic diode model. A metal 1 plate on
VSS covers each storage pad under its write bitline, so WBL reaches its storage node through 8 aF
in place of the 51 to 64 aF of the unshielded pad. The plate and its straps load the lines of the
middle rows and columns most, which sets the upper ends of the ranges above.

## Results

The figures below come from one `.ci/run` on a clean clone of this tree at commit f2969d0, with
an empty HOME and an empty venv's python3 first on PATH, pinned to six of the machine's eight
cores while a second clean clone ran on the other two (doc/ci_time.rst). Every bench simulates the
array as extracted by Magic from the drawn layout (capacitance only), with the periphery as
schematics and the short feeds from the periphery to the array's edge estimated. The controller's
power comes from OpenROAD on its routed result. The worst value over the five corners is given
(tt, ss_cold, ff_hot, sf_cold, fs_cold, with retention and disturb at 85 C), over ten mismatch
samples a corner where the row has samples. Figures not met yet, and parts not built, are listed
in `signoff/pending`.

| Row | Limit | Worst | Where | Range over corners | Bench |
|---|---|---|---|---|---|
| read_access | at most 8 ns | 6.72 ns | ss_cold | 5.63 to 6.72 ns | `read` |
| checkerboard | 0 bits | 0 bits | every corner | | `checker` |
| written_zero | at most 150 mV | -233 mV | fs_cold | -304 to -233 mV | `write` |
| retention | at least 100 us | 3,033 us | fs_cold, 85 C | 3,033 to 20,187 us | `retention` |
| disturb | at most 60 mV | 4.9 mV | ff_hot, 85 C | 3.8 to 4.9 mV | `disturb` |
| power | at most 0.4 mW | 0.4784 mW | tt only | not met | `power` |
| model_agreement | at most 20 % | 3.7 % | ss_cold, 85 C | 0.5 to 3.7 % | `model` |
| retention_p1 (stretch) | at least 500 us | 5,354 us | fs_cold, 85 C | 5,354 to 28,187 us | `model` |
| function_typical | 0 bits | 0 bits | tt | | `march` |
| function_corners | 0 bits | 0 bits | every corner | | `march` |
| logic_bench | 0 checks | 0 | once | | `logic` |
| logic_reset | 0 bits | 0 | once | | `logic` |
| flow_violations | 0 markers | 0 | once | | `flow` |
| flow_setup_slack | at least 0 ns | -0.022 ns | slow Liberty corner | not met | `flow` |
| flow_hold_slack | at least 0 ns | 0.161 ns | slow Liberty corner | | `flow` |
| flow_gate_bench (own row) | 0 checks | 0 | slow and fast SDF | | `flow` |
| reset_recovery (own row) | 0 bits | 0 bits | tt | | `reset` |
| gmin_leakage (own row) | at most 5 % | 1.08 % | tt, 85 C | | `retention` |
| well_return (own row) | at most 20 mV | 5.3 mV | ss_cold | 0.01 to 5.3 mV | `write` |
| well_up_at_wwl (own row) | at most 20 mV | 14.9 mV | ff_hot | 9.3 to 14.9 mV | `write` |
| vbb_power (own row) | at most 80 uW | 78.7 uW | tt only | | `power` |
| device_stress (own row) | at most 5.0 V | 4.87 V | ff_hot | 4.39 to 4.87 V | `stress` |
| written_zero_typical (own row) | at most 150 mV | -301 mV | tt, nominal | | `write` |
| model_zero (own row) | at most 150 mV | -176 mV | fs_cold, 85 C | -285 to -176 mV | `model` |
| model_zero_typical (own row) | at most 150 mV | -261 mV | tt, 85 C | | `model` |
| model_spread (own row) | at most 10 % | 0.68 % | tt, 85 C | 0.57 to 0.68 % | `model` |
| sense_margin (own row) | at least 0 mV | 81.7 mV | tt | 81.7 to 104.4 mV | `sense` |
| sense_noise_margin (own row) | at least 0 mV | 72.9 mV | tt | 72.9 to 96.0 mV | `sense` |
| read_signal (array, own row) | at least 50 mV | 102.6 mV | ss_cold | 102.6 to 104.6 mV | `array_read` |

doc/results.rst gives every row at every corner, and doc/read_access_corners.png plots read access.

Retention is the worst cell of the whole array, from the well's return until its storage node
crosses its own column's read trip point, found by real reads in the same ngspice session, less a
150 mV margin for its own read device (doc/retention.rst). The trip search writes levels into
row 15 through the real write drivers (low levels through the driver's NMOS with its VSS pin
raised) and closes each column's pair of reads to 3 to 10 mV. A column's trip also moves by up to
38 mV with the levels that the other columns hold at the read, which is still open
(`signoff/pending`). The '0' with its write bitline at VDD sets retention at every corner. Halving gmin moves the storage node's leakage at 85 C by about 1 % at
tt. The model rows come from the Python model with its parameters from block runs of the extracted
array in the same run; every other row is the extracted array with the periphery as schematics.

The read bench reads word f right after its own write and after another read, and word e after
a write to word f. The '0' read of all 16 bits after its own write was the slowest read at ss_cold,
and a '1' read after a read, with VREF not yet recovered from the last read's latch reset, the
slowest at tt and ff_hot (doc/failures.rst). The read deck runs at trtol 3 with a 1 ns maximum
step and breakpoints around every read, which brings its reads within 8 ps of a 20 ps-step
reference at tt and ss_cold (doc/ci_time.rst). The march, checkerboard and reset decks count bit
errors and run at trtol 7, so their printed reads come 90 to 250 ps after the read bench's at tt
and ss_cold (checkerboard 6.969 ns at ss_cold), so read_access is not the slowest printed read of
every bench (`signoff/pending`).

Power at tt is 237 uW from the core (VDD 145 uW, VBB 79 uW and NVPP 14 uW, ngspice on the
extracted array) and 241 uW from the routed controller (OpenROAD's report_power on its own flow
run with a VCD of the same traffic), 0.4784 mW in all against the 0.4 mW of the power row (see
Controller below). doc/power_breakdown.rst splits the core by block, from a run before the storage
pads were shielded and the well driver sped up: the read columns take 76 uW, the well driver 48 uW
and the RWL drivers 38 uW. The shield plate loads RWL, WBL and RBL, and the core has drawn 7 uW
more since (VBB 2.5 uW of it).

The disturb figure is taken while the last write's bitline is still high, so it includes the
reversible kick of WBL through its coupling to the storage node. With the storage pad shielded
that coupling is 8 aF, and the figure fell from 31.6 to 4.9 mV at ff_hot (disturb bench, 85 C,
before and after the plate).

Five faults are planted in copies of the project: the well driver fed from VDD, caught by
written_zero_typical on transistors and by model_zero_typical on the model; the WWL shifters'
p-well tied to VSS, caught by written_zero_typical; a bitline via dropped from the layout, caught by LVS; and the sequencer
returning the well with the wordline, caught by the logic bench.

![One write and one read at tt](doc/waves_tt.png)

The plot shows a write of 0x5A5A to word 15 and its read at tt (`make waves`), from the schematic
array before it was drawn. BD_C rises to VBB, WWL15 falls to NVPP in the second phase, and when
the well returns, the '0' on bit 0 is coupled below ground. In the read, RBL0 of the '0' cell
charges while RBL1 of the '1' cell stays near ground, and `rdata` changes after `sae` rises.

## Crossings

`make crossings` runs each block's shortest bench once at the crossings of the specification's
ranges (slow process at -40 C and 85 C with 1.62 V, fast process at 85 C with 1.62 V and at -40 C
with 1.98 V, and the kit's resistors and capacitors high and low at tt) and powers the core up
with its rails in five orders. The results are in doc/crossings.rst. Every block works at every
crossing, and every rail order reaches standby with every WWL and the well at VDD, and every row
whose bench ran there is met. The well's return at ss, 1.62 V and 85 C was the last miss (29.4 mV
against 20 mV) until the well driver's break-before-make stages were skewed toward the return and
its pull-down was given its own n-well on BD_C; it is now 12.6 mV.

March C- on a word background (`make march-c`, 3,275 ns of accesses) ran at tt and ss_cold with
no bit error and a slowest read of 5.89 ns and 6.74 ns. That run used the well driver as it was
before the change above.

## Controller

`rtl/dahwell_ctrl.sv` is the row decoder and write-back sequencer. A flip-flop on a free-running
200 MHz clock costs about 8 uW at tt, so only six see every edge, and they hold the phase in the
core controls themselves. The word line selects, the write data and the write address are
clocked only at the edges where they change, through clock gates built from kit cells on the
`clk` pin (an enable latch open while `clk` is low with a NAND and an inverter, or a NOR where the
enable comes from the free flip-flops). Each select is set and cleared once an access, so no
other row's select moves while the address changes. The flow builds no clock tree
(`flow/pre_cts.tcl`), because the stock tree balanced every register to the gated ones and put
them past the 1.4 ns budget.

The `logic` bench runs its self-checking testbench in Icarus (`benches/logic/`) at each corner's
logic_ns: seeded random traffic with back-to-back reads and writes, held requests, a first request
that waits for `ready`, and resets in the middle of reads and writes, against a behavioural model
of the core. Every read is checked 8 ns after its edge, and outside reset the bench asserts the
order rules (BD_C up before a WWL falls, every WWL back before BD_C returns, never a WWL and an RWL
together, `sae` only after `rs` has been up for a phase less logic_ns), that no select but the
taken row's rises, and that no core control moves other than within logic_ns of a `clk` edge. A
separate reset test fails on any unknown output bit. The `flow` bench runs the stock OpenROAD
flow on sky130_fd_sc_hd (`flow/`) at 5 ns with the slow and fast Liberty corners, propagated
clocks and a 5 % derate, holds every core control to the slow corner's logic_ns from the `clk`
pin, and runs the same self-checking bench on the routed netlist with the flow's SDF at both
corners (`flow_gate_bench`). The planted `bdc_before_wwl` fault returns the well at the same edge
as the WWL and is caught by the logic bench.

The routed controller meets hold and has no routing violation. Its gated selects and write data
arrive up to 1.42 ns after `clk` at the slow corner, 22 ps past the budget, so `flow_setup_slack`
is open. The macro benches run the controller as co-simulated RTL delayed by logic_ns. The
`power` bench adds the routed controller to the core's rails: it runs the flow itself, plays the
same host pattern into the gate netlist in Icarus with the kit's functional cell models, and reads
that VCD into OpenROAD's report_power with the tt Liberty and the flow's SPEF. The controller
draws 241 uW at tt (the six free flip-flops 62 uW, the 16 RWL flip-flops 34 uW, the clock gates
31 uW, the write data and address 30 uW), so the macro draws 0.478 mW against the 0.4 mW of the
power row, which is open. doc/failures.rst lists every attempt on both rows, from 1.196 mW and
-0.339 ns for the first controller. `make flop-energy` shows that the tt Liberty's clock energy
of a flip-flop (40.3 fJ a cycle) matches a Magic extraction of the cell in ngspice (42.3 fJ);
the kit's schematic netlists, with no parasitics, give 17.2 fJ.

## Retention model

`model/retention.py` predicts retention from a charge balance and a leakage integral, with every
parameter taken from block runs of the extracted array at the same corner (doc/model.rst). The
`model` bench prints the model's retention beside a transistor hold of the nominal array at each
column's trip (`model_agreement`, at most 20 %), the modelled written '0' (`model_zero`, held to the
written_zero limit), and the first percentile and 1 ppm retention over 2,000,000 cells (seed 7).
Each cell of that population draws write-device, read-device and latch offsets from the kit's
mismatch coefficients and is held to its column's trip. The planted `well_supply_vdd` fault
has a second entry that the model's written '0' catches.

![Model at tt](doc/model_tt.png)

## Charge pumps

VBB and NVPP are bench rails today. doc/pumps.rst (`make pumps`) gives the charge each write and
read draws from each, and the written '0' and read access with each rail's source impedance swept
from 100 ohm to 10 kohm.

## Using it

Two commands cover the project:

```
make sim     # builds everything and runs the march at tt, printing its bit errors (about 12 minutes)
make test    # what CI runs: build, unit tests, signoff run on every configuration, pending list
```

`make test` needs `signoff`, the project's sign-off command, installed on the machine. Only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is in
`signoff/pending`. The other tools are ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13 with
`libvvp`, Magic, netgen and KLayout (run by `signoff`), Python 3 with pytest and gdstk, and the
SKY130 PDK under `$PDK_ROOT`.

Runs outside CI:

| Target | What it does |
|---|---|
| `make crossings` | each block's shortest bench at the crossings and the power-up orders, writes doc/crossings.rst (about 100 CPU minutes) |
| `make march-c` | March C- on a word background at tt and ss_cold (about 50 CPU minutes a corner; 0 bit errors) |
| `make sense` | the read column's offset and VREF margin over 20 mismatch samples at tt and ss_cold |
| `make model` | the model bench at every corner at 85 C, and the model plots in doc/ (about 3.5 CPU minutes a corner) |
| `make retention-words` | the retention bench's trip search on every word at tt and ss_cold, for its read margin (about 35 CPU minutes a run by one row's time, four runs) |
| `make logic` | the controller's testbench and reset test in Icarus |
| `make flow` | the stock OpenROAD flow of the controller into build/flow |
| `make pumps` | the charge per access and the VBB and NVPP impedance sweeps, writes doc/pumps.rst |
| `make power-breakdown` | the power bench's macro deck at tt with each block of the core on its own VDD branch, writes doc/power_breakdown.rst (about 11 CPU minutes) |
| `make corners-plot` | read access by corner from the last sign-off run, doc/read_access_corners.png |
| `make char` | the gm/ID, capacitance and delay tables in char/ |
| `make layout-plots` | the array and bit-cell pictures in doc/, through KLayout |
| `make waves` | the write and read waveforms in doc/ (needs matplotlib) |
| `make flop-energy` | one dfxtp_1 extracted by Magic and clocked at 200 MHz against the tt Liberty, writes doc/flop_energy.rst (under a minute) |

| Folder | Holds |
|---|---|
| `spice/` | one leaf block a file, and `dahwell_core.spice`, which instantiates them |
| `rtl/` | `dahwell_ctrl.sv`, the decoder and write-back sequencer |
| `layout/` | the gdstk script of the array and its picture script |
| `benches/` | ngspice decks, their generators, the bench rails, loads, logic interface and the d_cosim wrapper |
| `char/` | gm/ID, capacitance and delay decks and the tables they write |
| `signoff/` | the copy of the locked limits, `dahwell.toml`, `dahwell_array.toml` and `pending` |
| `tests/` | unit tests of the measurement code, `cases/` and `faults/` |
| `doc/` | design review, failures, crossings and plots |

## Bench CPU time

`.ci/run` prints the time of every bench run (from its command line to its last file,
`doc/cpu_table.py`) and its own wall time and CPU at its end. In the run named under Results it
took 70.3 minutes of wall time and 394 minutes of CPU on six cores, against 69.5 and 483 minutes
on eight cores in the run of c9518a9. Every run is single-threaded, so a run's time is close to
its CPU. The read deck, which did not change, took 6.9 minutes a run against 6.1 in the older run,
so this run's machine was about an eighth slower.

| Bench | Simulated | Runs in CI | Time a run | Sum | Before (c9518a9) |
|---|---|---|---|---|---|
| `retention` | a coarse round and six to eight trip rounds, two holds | 50 | 3.6 min | 180 min | 235 min |
| `march` | MATS, 1,355 ns | 5 | 12.2 min | 62 min | 78 min |
| `read` | 515 ns | 5 | 6.9 min | 34 min | 30 min |
| `disturb` | 1,341 ns | 5 | 6.5 min | 33 min | 28 min |
| `write` | 51 ns | 51 | 0.5 min | 24 min | 26 min |
| `sense` | 100 us hold, a bisection of seven halvings and two `.noise` runs | 25 | 0.7 min | 18 min | 20 min |
| `checker` | 395 ns | 5 | 3.5 min | 17 min | 18 min |
| `model` | block runs, the trip search, two short holds, 500 fixture draws, 2,000,000-cell population | 5 | 3.4 min | 17 min | 26 min |
| `reset` | 695 ns | 1 | 5.9 min | 6 min | 6 min |
| `power` | 413 ns, and the controller's flow, gate-level run and report_power | 1 | 4.9 min | 5 min | 4 min |
| `stress` | 51 ns | 5 | 0.6 min | 3 min | 3 min |
| `flow` | stock OpenROAD flow and the logic bench on its routed netlist | 1 | 1.4 min | 1 min | 1 min |
| `array_read` | one write and a read | 3 | 0.3 min | 1 min | 1 min |
| `logic` | Icarus testbench and reset test | 1 | under 0.1 min | | |
| four faults | one write, one write, one model run, one logic run | 4 | | 4 min | 6 min |

CI is still far over the 30 minutes aimed at and over the 180 CPU-minutes that a two-core
machine needs to finish in its two hours (`signoff/pending`, ci:time). The 50 retention runs are
almost half of it, and doc/ci_time.rst gives what sets each bench's floor.
