Dahwell datasheet
=================

Dahwell is a 16-word by 16-bit gain-cell eDRAM macro on SKY130. Each bit is an all-PMOS 2T cell
(a long write device and a small read device, both pfet_g5v0d10v5) in one common n-well, BD_C. A
write boosts the well to VBB = 1.35 VDD, pulls the selected write wordline to NVPP = -2.2 V and
back, and returns the well to VDD, which couples the written level down and holds the unselected
cells off while their bitlines move. Reads are non-destructive. The macro needs no refresh for at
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

=========  ==========  ====================================  ======================================
Phase      Time        Read                                  Write
=========  ==========  ====================================  ======================================
P0         0 to 5 ns   RBL precharge released, RWL and RS    BD_C rises to VBB, WBL takes the data
                       rise, the bitline of a '0' charges
P1         5 to 10 ns  RS ends and the latch fires at the    WWL falls to NVPP, the cell takes WBL
                       5 ns edge, ``rdata`` valid by 8 ns
P2         10 to 15 ns RWL falls, precharge returns          WWL returns to VDD
P3         15 to 20 ns ``rdata`` held, ``ready`` high        BD_C returns to VDD and couples the
                                                             stored level down, ``ready`` high
=========  ==========  ====================================  ======================================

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
``rdata`` crossing VDD/2 (``read`` bench, extracted array). The inputs are registered by the
controller's flip-flops, and their setup and hold come from the stock OpenROAD flow of the
controller (``flow`` bench, sky130_fd_sc_hd, propagated clocks and a 5 % derate), at its slow
(ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners. A negative hold means that the
input may change before the edge.

============  ==========  ==========  =================================================
Pin           Setup (ns)  Hold (ns)   Notes
============  ==========  ==========  =================================================
``req``       2.20        0.05        slow corner setup, fast corner hold
``we``        1.77        -0.08
``addr``      2.02        -0.08
``wdata``     0.86        0.16
``rst_n``     0.70        1.16        recovery and removal, from its falling clock edge
============  ==========  ==========  =================================================

============  ==============  ==============
Output        clk to out max  clk to out min
============  ==============  ==============
``ready``     2.19 ns         0.54 ns
``rdata``     6.73 ns         held from the previous read until the latch fires
============  ==============  ==============

The controller hands its core controls over 1.59 to 1.74 ns after ``clk`` at the slow corner,
later than the 1.4 ns that the benches at ss_cold allow it. The ``flow_setup_slack`` row is open
for this reason, and the extra 0.2 to 0.35 ns would move the slowest read from 6.73 ns to about
7.1 ns, still inside 8 ns.

Layout
------

The 16 x 16 array is drawn by a gdstk script (``layout/dahwell_array.py``) and passes DRC in Magic
and KLayout and LVS in netgen. It measures 3,769 um2, 14.7 um2 a bit, with a 3.40 um by 3.69 um
cell. The periphery is not drawn yet.

.. image:: array_layout.png

Supplies
--------

The bench rails are ideal sources behind a series resistance: VDD 1 ohm, VBB and NVPP 100 ohm each,
and VREF 10 kohm. VBB feeds only the well driver, and NVPP only the WWL shifters and their p-well.

=======  ===================================  ===============================
Rail     At 50 MHz, alternating R and W, tt   Standby, after power-up
=======  ===================================  ===============================
VDD      145 uW (81 uA)                       17 nA at tt, 5.4 uA at ff_hot
VBB      76 uW (31 uA)                        under 1 nA at tt and ff_hot
NVPP     14 uW (6.4 uA)                       0.07 nA at tt, 4.5 nA at ff_hot
=======  ===================================  ===============================

The active figures are from the ``power`` bench in the clean-clone CI run that the README names
(extracted array, schematic periphery). They leave out the controller, which runs as co-simulated
RTL in that bench and draws no current. As kit cells from its Yosys netlist, without a clock
tree, the controller draws 168 uW more from VDD at tt. The standby figures are each rail's settled draw in the
``powerup`` bench (``make crossings``), core only.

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
read_access         at most 8 ns      6.73 ns      ss_cold        ``read``
checkerboard        0 bits            0 bits       every corner   ``checker``
written_zero        at most 150 mV    -242 mV      fs_cold        ``write``
retention           at least 100 us   3,262 us     fs_cold, 85 C  ``retention``
disturb             at most 60 mV     31.6 mV      ff_hot, 85 C   ``disturb``
power               at most 0.4 mW    0.235 mW     tt             ``power`` (no logic)
model_agreement     at most 20 %      13.3 %       ss_cold, 85 C  ``model``
retention_p1        at least 500 us   6,042 us     fs_cold, 85 C  ``model`` (stretch)
function_corners    0 bits            0 bits       every corner   ``march`` (MATS+)
flow_setup_slack    at least 0 ns     -0.339 ns    slow Liberty   ``flow``, not met
==================  ================  ===========  =============  =====================

.. include:: results.rst

.. image:: read_access_corners.png

Crossings
---------

Each block's shortest bench was run once at the crossings of the specification's ranges that the
CI corners leave out (doc/crossings.rst, ``make crossings``, extracted array). Every block works at
every crossing and meets every row whose bench ran there. The closest is the well's return at
ss, 1.62 V and 85 C, where BD_C is 12.6 mV above VDD at the next access edge against the 20 mV of
the ``well_return`` row.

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

Not met
-------

Every row not met and every part not built is listed in ``signoff/pending`` with its reason, and
CI prints that list. Two rows are open. The controller's core controls arrive 1.59 to 1.74 ns
after ``clk`` at the slow Liberty corner against the 1.4 ns budget (``flow_setup_slack``). The
power figure leaves out the controller, which draws 168 uW at tt as kit cells and would take the
macro to 0.405 mW, over the 0.4 mW of the power row (power_logic).
