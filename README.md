# Dahwell

Dahwell is a 16-word by 16-bit gain-cell eDRAM macro on SKY130, meant as a scratchpad beside the
load/store unit of a small accelerator. Each bit is an all-PMOS 2T cell (write and read devices are
both pfet_g5v0d10v5) in one common n-well, BD_C. A write boosts the well to VBB = 1.35 VDD, pulls
the selected write wordline to NVPP = -2.2 V and back, and then returns the well to VDD, which
couples the written level down and holds the unselected cells off while their bitlines move. This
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

## Results

Every figure below comes from the schematic, with the estimated wire loads of
`benches/wire_loads.spice`, in CI's `.ci/run` on a clean clone of this tree. No layout is drawn yet,
so rows that the specification holds on the extracted array (read access and retention) are met
only on the schematic so far. The worst value over the five corners is given (tt, ss_cold, ff_hot,
sf_cold, fs_cold, with retention and disturb at 85 C), over ten mismatch samples a corner where the
row has samples. Figures not met yet, and parts not built, are listed in `signoff/pending`.

| Row | Limit | Worst (schematic) | Where | Range | Bench |
|---|---|---|---|---|---|
| read_access | at most 8 ns | 6.62 ns | ss_cold | 5.63 to 6.62 ns | `read` |
| checkerboard | 0 bits | 0 bits | every corner | | `checker` |
| written_zero | at most 150 mV | -265 mV | fs_cold | -346 to -265 mV | `write` |
| retention | at least 100 us | 3,344 us | fs_cold, 85 C | 3,344 to 27,560 us | `retention` |
| disturb | at most 60 mV | 0.77 mV | ff_hot, 85 C | 0.57 to 0.77 mV | `disturb` |
| power | at most 0.4 mW | 0.262 mW | tt only | | `power` |
| function_typical | 0 bits | 0 bits | tt | | `march` |
| function_corners | 0 bits | 0 bits | every corner | | `march` |
| reset_recovery (own row) | 0 bits | 0 bits | tt | | `reset` |
| gmin_leakage (own row) | at most 5 % | 1.11 % | tt, 85 C | 0.77 to 1.11 % | `retention` |
| model_agreement | at most 20 % | not measured | | | model not built |

Retention is the worst cell of the whole array, from the well's return until its storage node
crosses the read trip point found by real reads in the same run. The '0' with its write bitline at
VDD sets it everywhere, and the '1' hold only shows that no '1' crosses first. At 85 C the
storage node leaks 77 to 437 fA, and halving gmin moves that current by about 1% at tt. The
written '1' lands 0.26 to 0.36 V below VDD. The well is back within 20 mV of VDD 5 ns after
`bdc_en` falls at every corner but ss_cold, where it is still up to 36 mV above VDD. That budget
miss is left for the corner work. Power at tt is VDD 42 uW, VBB 205 uW and
NVPP 13 uW. The controller is co-simulated RTL, which draws no current in ngspice, so the figure
leaves out the logic's budgeted 80 uW.

Two planted faults are run in copies of the project: the well driver fed from VDD (the written '0'
lands at 226 mV at tt) and the WWL shifters' p-well tied to VSS (106 to 249 mV over the corners,
above the limit at tt, ss_cold and sf_cold). Both are aimed at written_zero.

![One write and one read at tt](doc/waves_tt.png)

The plot shows a write of 0x5A5A to word 15 and its read at tt (`make waves`). BD_C rises to VBB,
WWL15 falls to NVPP in the second phase, and when the well returns, the '0' on bit 0 is coupled
below ground. In the read, RBL0 of the '0' cell charges while RBL1 of the '1' cell stays near
ground, and `rdata` changes after `sae` rises.

## Using it

Two commands cover the project:

```
make sim     # builds the co-simulation and runs the march at tt, printing its figures
make test    # what CI runs: build, unit tests, signoff run on every configuration, pending list
```

`make test` needs `signoff`, the project's sign-off command, installed on the machine. Only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is in
`signoff/pending`. The other tools are ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13 with
`libvvp`, Python 3 with pytest, and the SKY130 PDK under `$PDK_ROOT`.

| Folder | Holds |
|---|---|
| `spice/` | one leaf block a file, and `dahwell_core.spice`, which instantiates them |
| `rtl/` | `dahwell_ctrl.sv`, the decoder and write-back sequencer |
| `benches/` | ngspice decks, their generators, the bench rails, loads, logic interface and the d_cosim wrapper |
| `char/` | gm/ID, capacitance and delay decks and the tables they write |
| `signoff/` | the copy of the locked limits, `dahwell.toml` and `pending` |
| `tests/` | unit tests of the measurement code, `cases/` and `faults/` |
| `doc/` | design review, failures and plots |

## Bench CPU time

Wall time a run with eight runs side by side on this machine, close to the CPU time, from a whole
`make test` run of the same benches just before CI's:

| Bench | Simulated | Runs in CI | Time a run |
|---|---|---|---|
| `read` | 235 ns | 5 | 1.6 min |
| `checker` | 395 ns | 5 | 3.2 min |
| `march` | 715 ns | 5 | 8.7 min |
| `power` | 435 ns | 1 | 4.9 min |
| `reset` | 770 ns | 1 | 9.1 min |
| `write` | 66 ns | 50, and 100 in the two faults | 0.3 min |
| `disturb` | 1,341 ns | 5 | 7.0 min |
| `retention` | trip search and two holds | 50 | 1.9 min |

CI (`.ci/run` on a clean clone, 8 cores) took 24 to 30 minutes and 168 to 220 CPU minutes over two
runs, of which the two faults took 3 minutes. The upper figure is over the 200 CPU minutes planned,
so on a 2-core machine CI could come close to two hours.
