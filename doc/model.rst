Retention model
===============

The model predicts how long a written cell keeps its data at 85 C, from a handful of parameters
that the model bench (``benches/model_bench.py``) takes from its own block runs at each corner.
The equations are in ``model/retention.py``. The bench also runs the array's hold on transistors
in the same run, so each corner prints the model beside the transistors.

Written level and hold start
----------------------------

A write leaves the storage node DN at the bitline's level while WWL is at NVPP. Two steps then
move it, and the model adds them as a charge balance on C_DN:

.. code-block:: text

   V_written = V_bitline + Q_inject / C_DN - ratio_well * swing
   V_hold    = V_written + ratio_wbl * (V_wbl,hold - V_bitline)

``Q_inject`` is the charge that the WWL rise puts on DN. It is taken from a write like the hold's
own: a '0' goes into all 16 rows in one access, so every row's WWL rises together, and a '1' goes
in one row an access. The write bitlines are driven by 16 copies of the write driver in that run,
since the 16 WWLs rising together kick the bitline through the write devices, and the cell
follows it until its write device turns off. Both are needed: at fs_cold the '0' lands at -260 mV
from one row on an ideal bitline, -247 mV from every row on an ideal bitline, -251 mV from one
row through the drivers and -175 mV from every row through the drivers (floating runs of the
bench's deck on the files of the fs_cold run below). ``swing`` is BD_C's real drop at the
well's return, through the real well driver. ``ratio_well`` is C(DN, BD_C) / C_DN for a step from
the corner's VBB to VDD. In the retention hold the write bitline then moves to the level opposite
the data, and DN follows it through ``ratio_wbl``. ``model.zero_mv`` is V_written of a '0', which
the ``model_zero`` row holds to the specification's written_zero limit of 150 mV.

Retention
---------

Retention is the time that the leakage takes to carry DN from V_hold to the read trip point:

.. code-block:: text

   t_ret = integral from V_hold to V_trip of C_DN(V) dV / I_leak(V, T)

The leakage is signed, so a '1' whose node is pulled up by its junction (as at tt) never trips.
The shorter of '0' and '1' is the model's retention. The current at another temperature comes
from an Arrhenius fit per level between the two temperatures that the bench simulates.

Block runs
----------

Every block run simulates the extracted array (``$SIGNOFF_NETLIST``) with one storage net
brought out as a port. That cell is the first to cross its trip point in the transistor hold, so
the model and the transistors describe the same cell with its drawn parasitics.

==========================  ====================================================================
Parameter                   Block run
==========================  ====================================================================
I_leak(V) at 85 C and 25 C  DC sweep of the held storage net, hold bias, gmin 1e-15
C_DN(V), each data value    charging current of a 20 ns ramp on the held storage net
Q_inject                    floating storage net, WWL and BD_C from the hold's own last write,
                            every row's WWL for a '0', bitlines through 16 write drivers
law of ln I against dVt     DC sweep of the target row's WWL, 10 mV steps over +-120 mV
swing                       BD_C in the hold, before the well's return and 10 ns after it
ratio_well                  floating storage net, ideal BD_C step from VBB to VDD
ratio_wbl, WWL, RWL         charge into the held storage net for a step on each line
V_trip                      real reads of one word at 16 levels, two rounds (retention bench)
kT/C                        computed from C_DN at V_hold, not simulated
==========================  ====================================================================

Mismatch law
------------

A threshold offset of the write device moves only the part of the leakage that flows through its
channel, from the write bitline into DN. The storage junction and the read device's gate are left
as they are. The model takes that dependence as a table: the bench sweeps the target row's WWL by
+-120 mV in 10 mV steps with DN held at its hold level, and a gate raised by dV acts on the
channel as a ``|Vt|`` raised by dV. ``ln I`` is interpolated between the points, and carried on at
the end slopes beyond them:

.. code-block:: text

   scale(dVt) = I(dVt) / I(0)        (table, interpolated in ln I)
   I_leak(V, dVt) = scale(dVt) * I_leak(V)

The scale is taken at the hold's start level and applied over the whole hold. Because the
junction part stays, the law is steeper for a lower ``|Vt|`` than for a higher one. At fs_cold the
'0' leaks 309 fA at -142 mV, and ``ln I`` moves by 16 per volt from 0 to -100 mV against 10 per
volt from 0 to +100 mV. An earlier model took one slope from a +50 mV nudge (11.9 per volt there)
and so read the low-``|Vt|`` tail long.

The law is checked against a real threshold shift. The one-cell leakage fixture of the
retention bench (the schematic bit cell with its storage node held) is copied once for each
offset, and the write device's ``delvto`` is moved by that offset with ``alter``. The bench
writes the table to ``model_fixture.txt``. ``tests/cases/model_fixture_fs_cold.txt`` is that table
from the fs_cold run below, and ``tests/test_model.py`` fails if a law built from the fixture's
own WWL sweep misses the shifted device's retention ratio by more than 10 % at -100 mV.

=========  ===========  ==================  ==================
Offset     Law (WWL)    Fixture, shifted    Miss
=========  ===========  ==================  ==================
-100 mV    0.208        0.202               2.6 %
-60 mV     0.404        0.398
+40 mV     1.642        1.653
+100 mV    2.753        2.779
=========  ===========  ==================  ==================

These are retention ratios at fs_cold, 85 C, from the model run below (``model_fs``).

Population
----------

Over a population each cell draws a threshold offset for its write and read devices from the
kit's mismatch coefficient for pfet_g5v0d10v5 (``sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5`` =
1.2e-2 V um in ``continuous/models_global.spice``, so delvto = sw_mm_vth0 / sqrt(L W) is 18.5 mV
for the 0.42 um by 1.0 um write device and 26.2 mV for the 0.42 um by 0.5 um read device). The
write offset scales the leakage through the law and moves the written level by a slope from a
run with WWL nudged by 50 mV. The read offset moves the trip point by -1 V/V, since the read flips
at a fixed ``Vsg - |Vt|``. kT/C is added to the written level. The bench draws 2,000,000 cells with
seed 7 and prints the first percentile as ``model.retention_p1_us`` and the 1 ppm point (the
second shortest cell) as ``model.retention_ppm_us``.

The same cells, taken 256 at a time, make 7,812 arrays. The bench prints the 10th, 50th and 90th
percentile of each array's worst cell (``model.array_worst_p10_us`` and so on), which is the
figure to hold against the retention bench's worst of ten mismatch samples.

Mismatch against transistors
----------------------------

The bench also builds 500 copies of the one-cell fixture in one deck with the kit's mismatch
switched on (``MC_MM_SWITCH=1``, seed 11), so that every copy draws its own devices in one parse.
Each storage node is held at the model's hold level with the hold's bias, and one operating point
gives 500 leakage currents. Their standard deviation of ``ln I`` is compared with the law's over
the population's offsets, and the ``model_spread`` row holds the difference to 10 %. A spread from
500 draws carries a standard error of 1/sqrt(2 x 499), or 3.2 %, so 10 % is three of them.

Results
-------

These figures come from ``signoff sim signoff/dahwell.toml model`` at tt (``--out
build/signoff/model_tt``) and at fs_cold (``--at temp=85 --out build/signoff/model_fs``), at
85 C, on the extracted array with the periphery as schematics. The transistor column is the
nominal array's hold, the same two holds as the retention bench's.

=======  ==========  =========  ==============  =============  ===========  =========
Corner   Model '0'   '0' holds  Hold on         Model          Transistors  Error
         written     from       transistors
=======  ==========  =========  ==============  =============  ===========  =========
tt       -262.8 mV   -227.4 mV  -220.7 mV       30,693 us      30,241 us    1.5 %
fs_cold  -175.3 mV   -142.0 mV  -130.5 mV       8,574 us       8,375 us     2.4 %
=======  ==========  =========  ==============  =============  ===========  =========

=======  ==========  ==========  ================================  ==========================
Corner   p1          1 ppm       Worst of 256 cells (p10, p50,     Spread of ln I, model
                                 p90)                              against 500 draws
=======  ==========  ==========  ================================  ==========================
tt       21,416 us   12,887 us   17,468, 19,635, 21,256 us         0.122 against 0.123 (0.7 %)
fs_cold  4,491 us    2,185 us    3,303, 3,925, 4,440 us            0.252 against 0.254 (0.6 %)
=======  ==========  ==========  ================================  ==========================

The same runs with the earlier model (one slope from a +50 mV nudge, a one-row write for the
'0') gave 7.1 % and 12.6 % error, a '0' holding from -285.5 mV and -226.6 mV, and 1 ppm points of
20,993 us and 3,256 us (``model_tt_before`` and ``model_fs_before``). Writing the '0' into every
row moved the model's level by some 60 to 85 mV, to within 12 mV of the transistor hold, and
removed most of the error. The model is still a little longer than the transistors at both
corners. The 1 ppm point at fs_cold fell by a third, from the steeper law and the higher level
together. The corners ss_cold, ff_hot and sf_cold have not been run with this model yet.

The bench takes about 160 s of CPU at fs_cold on an idle machine, and 220 to 265 s at either
corner with another run beside it, most of it in the retention bench's own holds. The floating
runs with their 16 write drivers cost some 45 to 55 s of that, and the fixture decks under 5 s.

.. image:: model_tt.png
.. image:: model_fs_cold.png

Fault
-----

With the well driver fed from VDD (``tests/faults/well_supply_vdd.patch``, the fault entry
``well_supply_vdd_model``) the well hardly moves (a 14 mV swing at tt), the '0' keeps the WWL
rise's injection, and ``model.zero_mv`` passes the 150 mV limit. With the '0' written into every row through the
drivers, the patched copy gives ``model.zero_mv`` = 295.9 mV at tt against 328.5 mV on transistors
(one ``signoff sim`` run of the model bench, extracted array), so ``model_zero_typical`` still
catches it.
