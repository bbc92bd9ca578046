Dahwell datasheet
=================

Dahwell is a 16-word by 16-bit gain-cell eDRAM macro on SKY130. Each bit is an all-PMOS 2T cell
(a long write device and a small read device, both pfet_g5v0d10v5) in one common n-well, BD_C. A
write boosts the well to VBB = 1.35 VDD, pulls the selected write wordline to NVPP = -2.2 V and
back, and returns the well to VDD, which couples the written level down. The unselected cells'
write devices are held off by their wordlines at VDD. A bitline at VDD gives such a device no
gate drive whether the well is up or not, and it reaches the storage node only through
capacitance (mostly the device's overlap, since a VSS plate shields the storage pad from the
bitline's metal), which the well's level hardly changes. The write bitlines therefore move at the access edge, 2 to 3 ns
before the well is up, and in that time a cell leaks no more than in any retention hold, which
keeps the well at VDD and the bitline opposite the data (the ``disturb`` row covers the whole
sequence). Reads are non-destructive. The macro needs no refresh for at
least 100 us at 85 C after a write, and a refresh controller is left to the system.

The macro runs from a 200 MHz phase clock. An access takes four 5 ns phases, so accesses follow
each other at 50 MHz.

Ports
-----

=================  =========  ==============  ===========================================================
Port               Direction  Level           Function
=================  =========  ==============  ===========================================================
``clk``            in         VDD             200 MHz phase clock
``rst_n``          in         VDD             asynchronous reset, active low; the core goes to standby
``req``            in         VDD             access request, taken at a rising ``clk`` edge with ``ready`` high
``we``             in         VDD             write enable, taken with ``req``
``addr[3:0]``      in         VDD             word address, taken with ``req``
``wdata[15:0]``    in         VDD             write data, taken with ``req``
``rdata[15:0]``    out        VDD             read data, held until the next read
``ready``          out        VDD             high in standby and in the last phase of an access
``VDD``, ``VSS``   supply     1.62 to 1.98 V  logic, periphery, and the well in standby
``VBB``            supply     1.35 VDD        boosted well rail, used only by the well driver
``NVPP``           supply     -2.2 V          negative write-wordline rail and the shifters' p-well
``VREF``           in         0.1 V           sense reference, one value at every corner
=================  =========  ==============  ===========================================================

Operation
---------

An access starts at a rising edge of ``clk`` when ``req`` and ``ready`` are both high. ``we``,
``addr`` and ``wdata`` are registered at the same edge. The user can hold ``req`` high and wait for
``ready``, or raise it in standby and have it taken at the next edge. ``ready`` is high in the
fourth phase, so back-to-back accesses run at one every four clocks.

The phases of one access, counted from the edge that takes ``req`` (t = 0):

=========  ===========  ====================================  ======================================
Phase      Time         Read                                  Write
=========  ===========  ====================================  ======================================
P0         0 to 5 ns    RBL precharge released, RWL and RS    BD_C rises to VBB, WBL takes the data
                        rise, the bitline of a '0' charges
P1         5 to 10 ns   RS ends and the latch fires at the    WWL falls to NVPP, the cell takes WBL
                        5 ns edge, ``rdata`` valid by 8 ns
P2         10 to 15 ns  RWL falls, precharge returns          WWL returns to VDD
P3         15 to 20 ns  ``rdata`` held, ``ready`` high        BD_C returns to VDD and couples the
                                                              stored level down, ``ready`` high
=========  ===========  ====================================  ======================================

::

   t (ns)   0     5     10    15    20
   clk      /‾‾\__/‾‾\__/‾‾\__/‾‾\__/
   ready    \_________________/‾‾‾‾‾‾
   BD_C     _/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______   write, VDD to VBB
   WWL      ‾‾‾‾‾‾\_____/‾‾‾‾‾‾‾‾‾‾‾‾   write, VDD to NVPP
   RWL      _/‾‾‾‾‾‾‾‾‾‾\____________   read, ground to VDD

The core's controls follow each edge by the controller's clock-to-output delay, and the well and
wordlines settle within their phase. The plot shows one write and one read at tt (``make waves``,
schematic array).

.. image:: waves_tt.png

In standby every WWL is at VDD, every RWL, RBL and WBL at ground, and BD_C at VDD. A reset in the
middle of a write leaves that word undefined, and every other word keeps its data
(``reset_recovery``, one transistor run at tt).

Timing at the pins
~~~~~~~~~~~~~~~~~~

Read access is measured from the ``clk`` edge that starts the access, at the macro pin, to
``rdata`` crossing VDD/2 (``read`` bench, extracted array). The inputs are taken by the
controller at the ``clk`` edge that starts the access, and their setup and hold come from the
stock OpenROAD flow of the controller (``flow`` bench, sky130_fd_sc_hd, propagated clocks and a
5 % derate) at its slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners. Each
figure is the worse of the two corners, and a negative hold means that the input may change
before the edge.

============  ==========  ==========  =================================================
Pin           Setup (ns)  Hold (ns)   Notes
============  ==========  ==========  =================================================
``req``       3.58        -0.06       to the clock gates' enable latches, see below
``we``        3.53        -0.07       to the clock gates' enable latches, see below
``addr``      1.83        0.14
``wdata``     1.04        -0.19
``rst_n``     1.13        1.10        recovery and removal, from its falling clock edge
============  ==========  ==========  =================================================

``req`` and ``we`` decide which clock gates open, so they end at the gates' enable latches, which
are transparent while ``clk`` is low. The port report times a latch from its opening at the
falling edge, without the time that the latch may borrow (up to 2.25 ns at the slow corner). The
host of every macro bench, like the flow's constraints, holds the inputs valid from the falling
edge before the taking edge, 2.5 ns ahead, and there the latch borrows 1.08 ns and the check
passes at both corners.

============  ==============  ==============
Output        clk to out max  clk to out min
============  ==============  ==============
``ready``     1.68 ns         0.38 ns
``rdata``     6.76 ns         held from the previous read until the latch fires
============  ==============  ==============

The controller hands its core controls over 1.16 to 1.42 ns after ``clk`` at the slow corner.
The selects and the write data, which come through its clock gates, arrive up to 22 ps after the
1.4 ns that the benches at ss_cold allow, so the ``flow_setup_slack`` row is open. The latch clock
``sae`` comes from ``clk`` through the kit's clock gate in the core's interface, so a late select
shortens the bitline's development by the same 22 ps rather than delaying ``rdata``.

Layout
------

The 16 x 16 array is drawn by a gdstk script (``layout/dahwell_array.py``) and passes DRC in Magic
and KLayout and LVS in netgen. It measures 3,769 um2, 14.7 um2 a bit, with a 3.40 um by 3.69 um
cell. The periphery is not drawn yet. Each storage pad lies under a metal 1 plate on VSS that
shields it from the write bitline above, so a write bitline couples 8 aF into each of its cells.

.. image:: array_layout.png

Supplies
--------

The bench rails are ideal sources behind a series resistance: VDD 1 ohm, VBB and NVPP 100 ohm each,
and VREF 10 kohm. VBB feeds only the well driver, and NVPP only the WWL shifters and their p-well.
The controller runs from VDD.

=================  ===================================  ==========================================
Supply             At 50 MHz, alternating R and W, tt   Standby, after power-up
=================  ===================================  ==========================================
VDD, core          145 uW (80 uA)                       17 to 22 nA at tt, 5.4 to 6.8 uA at ff_hot
VBB                79 uW (32 uA)                        0.05 nA or less at tt, 0.8 nA at ff_hot
NVPP               14 uW (6.4 uA)                       0.07 nA at tt, 4.5 nA at ff_hot
VDD, controller    241 uW (134 uA)                      not measured
Macro              0.4784 mW
=================  ===================================  ==========================================

The core's figures come from ngspice on the extracted array with the periphery as schematics,
and the controller's from OpenROAD's report_power on its own routed result (tt Liberty, the
flow's SPEF, and a VCD of the routed gate netlist running the same traffic in Icarus). Both come
from the ``power`` bench of the clean-clone CI run that the README names. The controller's share
splits into 162 uW of flip-flops and latches, 48 uW of gates and 31 uW of gated clock nets. The
``clk`` pin's own load, about 50 fF or 32 uW at 200 MHz, is charged by the clock's driver outside
the macro and is in neither figure. doc/power_breakdown.rst splits the core by block (``make
power-breakdown``), and doc/flop_energy.rst shows that a flip-flop's clock energy in the tt
Liberty (40.3 fJ a cycle) matches a Magic extraction of the cell in ngspice (42.3 fJ), where
the kit's schematic netlist gives 17.2 fJ (``make flop-energy``). The standby figures are each
rail's mean draw 1.1 to 1.3 us after power-up, where the VDD draw has settled, over the five rail
orders of the ``powerup`` bench (doc/crossings.rst, ``benches/crossings.py --powerup``), core
only. The core's VDD draw depends on the word that ``rdata`` holds: each column's output latch
powers up either way, and the lower figure is with ``rdata`` at all ones, the higher with it at
all zeros. Budget the higher.

The rails can ramp in any order. With each of VDD, VBB and NVPP last in turn, with NVPP first, and
with all together, the core reaches standby with every WWL and the well at VDD at tt, ss_cold and
ff_hot (doc/crossings.rst).

Results
-------

Each figure is the worst over the five corners (tt, ss_cold, ff_hot, sf_cold and fs_cold, with
retention, disturb and the model at 85 C), over ten mismatch samples a corner where the row has
samples, from the clean-clone CI run that the README names. The model rows come from the Python
model, fed by block runs of the extracted array in the same run. Every other circuit figure is
the extracted array with the periphery as schematics.

==================  ================  ===========  =============  =====================
Row                 Limit             Worst        At             Bench
==================  ================  ===========  =============  =====================
read_access         at most 8 ns      6.72 ns      ss_cold        ``read``
checkerboard        0 bits            0 bits       every corner   ``checker``
written_zero        at most 150 mV    -233 mV      fs_cold        ``write``
retention           at least 100 us   3,033 us     fs_cold, 85 C  ``retention``
disturb             at most 60 mV     4.9 mV       ff_hot, 85 C   ``disturb``
power               at most 0.4 mW    0.4784 mW    tt             ``power``, not met
model_agreement     at most 20 %      3.7 %        ss_cold, 85 C  ``model``
retention_p1        at least 500 us   5,354 us     fs_cold, 85 C  ``model`` (stretch)
function_corners    0 bits            0 bits       every corner   ``march`` (MATS)
flow_setup_slack    at least 0 ns     -0.022 ns    slow Liberty   ``flow``, not met
flow_gate_bench     0 checks          0            slow and fast  ``flow``
==================  ================  ===========  =============  =====================

The power row counts the core from ngspice on the extracted array and the controller from
OpenROAD on its routed result. The march, checkerboard and reset decks count bit errors at a
looser time step than the read deck, so their printed reads come up to 250 ps after the read
bench's at tt and ss_cold (6.97 ns, checkerboard at ss_cold).

.. include:: results.rst

Disturb at ff_hot and 85 C was 31.6 mV before the storage pads were shielded from the write
bitlines and is 4.9 mV with the shield. Most of the old figure was the reversible kick of the last
write's bitline, which is still high when the bench reads the '0'.

Sense margin and noise
~~~~~~~~~~~~~~~~~~~~~~

The ``sense`` bench finds each mismatch sample's latch offset by bisection, then holds a '0'
from 150 mV and a '1' from VDD - 0.5 V for 100 us and reads both. The margin is the worse of
the two bitline levels against the reference sample plus the offset. ngspice has no periodic
noise analysis and its devices are silent in transient, so the read's noise is an estimate
from ``.noise`` at two operating points. The first gives the noise that the two sample
capacitors freeze when the read select opens (their kT/C and the bitline's devices). The
second gives the latch pair's noise at the start of a decision, with its drains held at
ground, integrated up to 10 GHz (a 50 ps integration window, where the pair takes about
120 ps at tt). Both runs include the samples' kT/C, so the sum errs high. The
``sense_noise_margin`` row keeps 7 sigma of the sum off the margin, which allows one read
error in 7.8e11 reads of a bit.

=======  ===========  ================  =========  ==========  ==========  ==================
Corner   Margin       Offset            kT/C       Latch       Noise       Margin after noise
=======  ===========  ================  =========  ==========  ==========  ==================
tt       81.7 mV      -7.0 to 6.1 mV    0.64 mV    1.08 mV     1.26 mV     72.9 mV
ss_cold  104.4 mV     -3.7 to 7.7 mV    0.56 mV    1.06 mV     1.20 mV     95.9 mV
=======  ===========  ================  =========  ==========  ==========  ==================

Each line is the worst of five mismatch samples from the ``sense`` runs of the clean-clone CI run
that the README names (schematic read column, kit buffers and copies of the bit cell with its
drawn junctions). Noise figures
are rms, and the offsets are the range over the samples.

.. image:: read_access_corners.png

Crossings
---------

Each block's shortest bench was run once at the crossings of the specification's ranges that the
CI corners leave out (doc/crossings.rst, ``make crossings``, extracted array). Every block works at
every crossing and meets every row whose bench ran there. The closest is the well's return at
ss, 1.62 V and 85 C, where BD_C is 12.6 mV above VDD at the next access edge against the 20 mV of
the ``well_return`` row.

Controller
----------

The controller (``rtl/dahwell_ctrl.sv``) is the row decoder and write-back sequencer. Six
flip-flops see every ``clk`` edge and hold the phase in the core controls themselves (``rs_en``,
``sae_en``, ``sae_clr``, ``bdc_en``, ``ws`` and a late write flag). The 16 read selects, the 16
write selects and the write data with its address are clocked only at the edges where they
change, through clock gates of kit cells on the ``clk`` pin: an enable latch that is open while
``clk`` is low, a NAND and an inverter, or a NOR alone where the enable comes from the free
flip-flops. A select is set and cleared once an access, so no other row's select ever moves.
There is no clock tree.

The ``logic`` bench checks the RTL against a behavioural core with seeded random traffic, and the
``flow`` bench runs the same checks on the routed gate netlist with the flow's SDF at the slow and
fast corners (``flow_gate_bench``). Both fail on a select that pulses on any row but the taken
one, and on a core control that moves other than within ``logic_ns`` of a ``clk`` edge.

Planted faults
--------------

Each fault is a patch applied to a copy of the project by the sign-off run.

=====================  =========================================================  ======================
Fault                  Slip                                                       Caught by
=====================  =========================================================  ======================
well_supply_vdd        the well driver fed from VDD in place of VBB               written_zero
well_supply_vdd_model  the same slip, judged on the model                         model_zero
pwell_vss              the WWL shifters' p-well tied to VSS in place of NVPP      written_zero
bitline_via            one read-bitline via left out of the array layout          LVS of the array
bdc_before_wwl         the sequencer returns BD_C at the edge that returns WWL    logic_bench
=====================  =========================================================  ======================

Charge pumps
------------

VBB and NVPP will later come from on-chip charge pumps. A write draws 1.27 pC from VBB and
0.25 pC from NVPP at tt, and a read draws under 1 fC from either (``power`` bench, ``make pumps``,
extracted array). At 25 million writes a second that is 32 uA from VBB and 6.3 uA into NVPP. With
either rail behind up to 10 kohm, the written '0' at fs_cold stays under 150 mV and the read at
ss_cold returns every bit in 6.71 to 6.73 ns. VBB is the rail that limits the written '0' (129 mV
at 10 kohm, against -243 mV at 100 ohm), so a VBB pump must keep its output impedance well under
10 kohm. doc/pumps.rst has every run.

Retention model
---------------

The retention model (doc/model.rst) takes its parameters from block runs of the extracted array
at each corner: leakage against level at 85 C and 25 C, C_DN against level, the coupling ratios,
the well's real swing, the WWL's injected charge and the trip point from real reads. Its
retention is compared with a transistor hold of the same cell in the same run. Over 2,000,000
cells with the kit's mismatch (seed 7), the plot below gives the spread of retention at 85 C, the
leakage against temperature and the written levels over mismatch at tt (``make model``).

.. image:: model_tt.png

The model scales each cell's leakage by a table of ``ln I`` against the write device's threshold
offset, from a sweep of WWL on both sides, and the bench checks its spread against 500 mismatch
draws of the one-cell fixture (``model_spread``, at most 10 %, met within 0.7 % at every corner).
The fourth panel of the plot compares the law with a real threshold shift.

The table sets the model's worst cell of a 256-cell array (the 10th, 50th and 90th percentile over
the arrays of its population) beside the retention row's ten transistor samples, each the worst
cell of one simulated array judged against its own read path (doc/retention.rst). Both come from
the clean-clone CI run that the README names, at 85 C, with the model fed by block runs of the
extracted array and the transistors on the extracted array.

=========  =========================  =========================  ==========  ==========
Corner     Model, worst of 256 (us)   Transistors, ten arrays    Model       Model
           10th / 50th / 90th         (us) lowest / median /     first       1 ppm
                                      highest                    percentile  (us)
                                                                 (us)
=========  =========================  =========================  ==========  ==========
tt         19,229 / 21,601 / 23,389   14,829 / 17,989 / 20,426   23,558      14,211
ss_cold    19,202 / 20,729 / 21,792   14,412 / 16,201 / 18,036   21,890      15,584
ff_hot     12,196 / 14,225 / 15,860   9,356 / 12,050 / 14,006    15,980      8,359
sf_cold    26,197 / 27,315 / 28,098   20,187 / 21,172 / 21,787   28,187      23,363
fs_cold    3,940 / 4,683 / 5,296      3,033 / 3,914 / 4,511      5,354       2,627
=========  =========================  =========================  ==========  ==========

The model holds each cell to its column's trip and draws the cell's own read-device offset and
its latch's offset (8 to 11 mV at the storage node) from the kit's mismatch coefficients, so it
counts the read path once. The transistor samples are judged against their column's trip less the
150 mV read margin, a bound of 3.8 sigma on a cell's trip about its column's, so they sit 15 to
23 % below the model's arrays at the median. At fs_cold, which sets the retention row, the
lowest of the ten arrays (3,033 us) lies below the model's 10th percentile, as the margin makes
it. A column's trip also moves by up to 38 mV with the levels of the other columns at the read
(``signoff/pending``), which neither figure bounds yet.

Not met
-------

Every row not met and every part not built is listed in ``signoff/pending`` with its reason, and
CI prints that list. Two rows of the specification are open, both set by the controller. The
macro draws 0.4784 mW at tt against the 0.4 mW of the ``power`` row, because the routed controller
takes 241 uW beside the core's 237 uW. Its six flip-flops on the free clock alone take 62 uW. The
gated selects and write data reach the core up to 1.42 ns after ``clk`` at the slow Liberty
corner, 22 ps past the 1.4 ns budget (``flow_setup_slack``). doc/failures.rst lists every attempt
on both with its figures.
