Retention model
===============

The model predicts how long a written cell keeps its data at 85 C, from a handful of parameters
that the model bench (``benches/model_bench.py``) takes from its own block runs at each corner.
The equations are in ``model/retention.py``. The bench also holds the nominal array on
transistors in the same run, so each corner prints the model beside the transistors.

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
brought out as a port. That cell is the first to cross its own column's trip point in the
transistor hold (below), so the model and the transistors describe the same cell with its drawn
parasitics.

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
V_trip, one a column        the retention bench's trip search on row 15, in the bench's own session
read current against level  DC sweep of the one-cell fixture's read device, RBL held at VREF
kT/C, latch offset          computed (kT/C from C_DN at V_hold), not simulated
==========================  ====================================================================

Transistor hold
---------------

The transistor figure comes from one ngspice session on the retention bench's deck (the whole
core with the extracted array). The session runs the retention bench's trip search on row 15,
which gives each column's trip, and then one hold of each value:

- the '0' is written into all 16 rows in one access, as in the retention bench, and every cell is
  held with its write bitline at VDD,
- the '1' is written into row 15 alone in one access and its 16 cells are held with their write
  bitlines at ground. That access is the last of the retention bench's 16 one-row writes, with the
  same WWL and BD_C edges.

In the nominal array every cell is alike but for its parasitics, so row 15 stands for the '1'
of the whole array. Each cell is judged against its own column's trip without the read margin,
because the nominal array has no read-device spread for the margin to cover. The model's cell is
held to the same trip, and ``model.retention_error_pct`` compares the two. The '1' hold stops once
it has outlived the '0'. The block runs take the last write's WWL and BD_C from these holds.

The bench also prints both figures with the 150 mV margin taken off each trip
(``retention_margin_us``, ``transistor_margin_us`` and ``margin_error_pct``), which is how the
retention bench judges its holds and how ``model_agreement`` was judged before.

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
'0' leaks 310 fA at -176 mV, and ``ln I`` moves by 16 per volt from 0 to -100 mV against 10 per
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
+40 mV     1.643        1.654
+100 mV    2.758        2.783
=========  ===========  ==================  ==================

These are retention ratios at fs_cold, 85 C, from the fs_cold run under Results (``model_step_fs``).

Population
----------

Over a population each cell draws a threshold offset for its write and read devices from the
kit's mismatch coefficient for pfet_g5v0d10v5 (``sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5`` =
1.2e-2 V um in ``continuous/models_global.spice``, so delvto = sw_mm_vth0 / sqrt(L W) is 18.5 mV
for the 0.42 um by 1.0 um write device and 26.2 mV for the 0.42 um by 0.5 um read device), and
an offset for its column's latch. kT/C is added to the written level.

The write offset scales the leakage through the law and moves the written level by a slope that
comes from two floating writes with the target row's WWL nudged by -50 mV and +50 mV. A WWL
raised by dV acts on the write device's channel as a ``|Vt|`` raised by dV, and the two-sided
difference keeps the slope's curvature out of it. The slope is -0.067 to -0.068 V/V at tt and
fs_cold, against -0.069 and -0.073 V/V from the single +50 mV nudge used before.

Each cell is held to its own column's trip from the trip search, without the retention bench's
150 mV read margin, and the cells take the 16 columns in turn. The margin stands for the spread of
the read device across a column, and the population draws that spread itself, so keeping both
would count the read device twice. The read offset moves the trip by -1 V/V, since the read
flips at a fixed ``Vsg - |Vt|``.

The latch's offset is that of its input pair (``xpin`` and ``xpref`` in
``spice/dahwell_read_column.spice``, pfet_01v8 of 5.6 um by 0.5 um). With the kit's
``sw_mm_vth0_sky130_fd_pr__pfet_01v8`` of 5.856e-3 V um, the pair's difference has a sigma of
4.95 mV at the bitline, which agrees with the -7.2 to 5.7 mV that the sense bench finds over five
samples at tt. The bitline charges from ground in proportion to the read current, so an offset
of dV against VREF (0.1 V) moves the decision by a relative current of dV / VREF. The bench
sweeps the fixture's read device around the trip with RBL held at VREF, RWL and the well at VDD,
and divides by its d ln I / dV. At tt and fs_cold the read device carries 3.0 uA at the trip with
d ln I / dV of -4.7 per volt, so the latch adds 10.6 mV of sigma at the storage node. Every cell
draws its own latch offset. One cell's percentiles are the same as with a shared latch, but the
worst of 256 below treats the 16 cells of a column as independent where they share one latch.

The bench draws 2,000,000 cells with seed 7 (the write, read and kT/C draws come first, so they
are the same as before) and prints the first percentile as ``model.retention_p1_us`` and the
1 ppm point (the second shortest cell) as ``model.retention_ppm_us``.

The same cells, taken 256 at a time, make 7,812 arrays. The bench prints the 10th, 50th and 90th
percentile of each array's worst cell (``model.array_worst_p10_us`` and so on), which is the
figure to hold against the retention bench's worst of ten mismatch samples. The transistor samples
are judged with the margin, so the model's array figures now run longer than theirs.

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

These figures come from ``signoff sim signoff/dahwell.toml model --corner CORNER --at temp=85
--samples 0``, on the extracted array with the periphery as schematics. "Before" is the bench as
it was, with the retention bench's whole hold on transistors and the population held at the trip
less the margin. "After" is this bench (``build/signoff/model_step_tt``, ``model_step_fs``,
``model_after_ss``, ``model_after_ff`` and ``model_after_sf``). At tt and fs_cold the bench as it
was ran again on the same machine (``model_before_tt`` and ``model_before_fs``) and gave the
clean-clone CI run's figures to the last digit, so the other corners' before figures are that CI
run's (doc/results.rst and the datasheet).

.. list-table:: Model against transistors, 85 C
   :header-rows: 1

   * - Corner
     - Model, column trip (us)
     - Transistors, column trip (us)
     - ``model_agreement`` after
     - Model, trip less margin (us)
     - Transistors, trip less margin (us)
     - ``margin_error_pct`` after
     - ``model_agreement`` before
   * - tt
     - 30,697.2
     - 30,351.4
     - 1.14 %
     - 25,522.9
     - 25,212.9
     - 1.23 %
     - 1.21 %
   * - ss_cold
     - 26,548.5
     - 25,567.1
     - 3.84 %
     - 19,946.5
     - 19,014.7
     - 4.90 %
     - 4.91 %
   * - ff_hot
     - 25,622.8
     - 25,505.1
     - 0.46 %
     - 22,272.9
     - 22,184.4
     - 0.40 %
     - 0.36 %
   * - sf_cold
     - 29,487.6
     - 29,059.3
     - 1.47 %
     - 21,999.2
     - 21,632.5
     - 1.69 %
     - 1.66 %
   * - fs_cold
     - 9,475.9
     - 9,241.4
     - 2.54 %
     - 7,617.0
     - 7,399.2
     - 2.94 %
     - 2.81 %

``model_agreement`` now compares the two at the column's trip, which is a correction: the nominal
array has no read-device spread, and the margin only shortened both figures. Held to the trip
less the margin, as before, the cheaper hold gives the old comparison within 0.13 points at every
corner. At tt it gives 25,212.9 us and at fs_cold 7,399.2 us, against 25,218.6 and 7,408.7 us from
the retention bench's whole hold, with the same cell (``xr04c08_dn``, a '0') setting both. With
the retention bench's 50 us step ceiling it gave them to the last digit (``model_after_tt`` and
``model_after_fs``), so what is left is the 200 us ceiling of the holds.

.. list-table:: Population, 2,000,000 cells, 85 C
   :header-rows: 1

   * - Corner
     - ``retention_p1`` before
     - ``retention_p1`` after
     - ``retention_ppm_us`` before
     - ``retention_ppm_us`` after
     - Worst of 256 after (p10, p50, p90)
   * - tt
     - 17,743 us
     - 23,180 us
     - 10,614 us
     - 14,154 us
     - 18,900, 21,224, 23,014 us
   * - ss_cold
     - 15,669 us
     - 21,630 us
     - 11,239 us
     - 15,391 us
     - 18,956, 20,446, 21,540 us
   * - ff_hot
     - 13,143 us
     - 15,324 us
     - 6,946 us
     - 8,103 us
     - 11,702, 13,651, 15,186 us
   * - sf_cold
     - 18,501 us
     - 26,484 us
     - 15,013 us
     - 21,403 us
     - 24,388, 25,519, 26,375 us
   * - fs_cold
     - 3,981 us
     - 5,268 us
     - 1,929 us
     - 2,621 us
     - 3,875, 4,603, 5,216 us

The population moves up by 17 to 43 %, which is a correction of the double count: each cell now
starts 150 mV further from its trip, and its read device and latch spread the trip by 28 to 29 mV
of sigma in all (26.2 mV and 8.9 to 11.4 mV together) where the margin took a fixed 150 mV off
every cell. The written level's slope against the write device's ``|Vt|`` is -0.044 to -0.091 V/V
over the corners (-0.067 and -0.068 V/V at tt and fs_cold, against -0.069 and -0.073 V/V from the
single +50 mV nudge). The other model rows do not move (``model_zero`` and ``model_spread``),
since they come from the same block runs.

The lowest '1' at the hold's start (``transistor_one_mv``) is now row 15's, 1439.3 mV at tt and
1324.7 mV at fs_cold against 1438.0 and 1323.3 mV for the whole array. It is printed and judged
by no row.

A run takes 307 s of CPU at tt and 294 s at fs_cold (``cpu_s``, with seven other runs on the
machine), against 465 and 493 s before, and 305 to 333 s at the other corners. At tt and fs_cold
the ten trip rounds take 205 to 207 s of it, the two holds 23 to 26 s (154 and 134 s before,
most of it the 16 one-row writes of the '1'), the floating writes 36 to 40 s, the held block runs
18 to 23 s, and the fixture decks and the read sweep under 5 s. doc/ci_time.rst gives the split.

The plots below come from the same tt and fs_cold runs.

.. image:: model_tt.png
.. image:: model_fs_cold.png

Fault
-----

With the well driver fed from VDD (``tests/faults/well_supply_vdd.patch``, the fault entry
``well_supply_vdd_model``) the well hardly moves, the '0' keeps the WWL rise's injection, and
``model.zero_mv`` passes the 150 mV limit. A copy of this tree with the patch applied gives
``model.zero_mv`` = 267.2 mV at tt, with the transistor hold's '0' starting at 272.1 mV in the
same run (one ``signoff sim`` run of the model bench at tt, extracted array), so
``model_zero_typical`` still catches it.
