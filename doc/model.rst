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

``Q_inject`` is the charge that the WWL rise puts on DN. ``swing`` is BD_C's real drop at the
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
Q_inject                    floating storage net, WWL and BD_C from the hold's own last write
swing                       BD_C in the hold, before the well's return and 10 ns after it
ratio_well                  floating storage net, ideal BD_C step from VBB to VDD
ratio_wbl, WWL, RWL         charge into the held storage net for a step on each line
V_trip                      real reads of one word at 16 levels, two rounds (retention bench)
kT/C                        computed from C_DN at V_hold, not simulated
==========================  ====================================================================

Population
----------

Over a population each cell draws a threshold offset for its write and read devices from the
kit's mismatch coefficient for pfet_g5v0d10v5 (``sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5`` =
1.2e-2 V um in ``continuous/models_global.spice``, so delvto = sw_mm_vth0 / sqrt(L W) is 18.5 mV
for the 0.42 um by 1.0 um write device and 26.2 mV for the 0.42 um by 0.5 um read device). The
write offset scales the leakage by exp(slope dVt) and moves the written level, both taken from
block runs with WWL nudged by 50 mV. The read offset moves the trip point by -1 V/V, since the
read flips at a fixed Vsg - |Vt|. kT/C is added to the written level. The bench draws 2,000,000
cells with seed 7, prints the first percentile as ``model.retention_p1_us`` and the 1 ppm point
(the second shortest cell) as ``model.retention_ppm_us``.

Results
-------

These figures come from ``signoff sim signoff/dahwell.toml model`` at the five corners (what
``make model`` runs), at 85 C, on the extracted array with the periphery as schematics. The
transistor column is the nominal array's hold, the same two holds as the retention bench's.

=======  ==========  =========  ==============  =============  ===========  =========  ========
Corner   Model '0'   '0' holds  Hold on         Model          Transistors  Error      Model p1
         written     from       transistors                                            (ppm)
=======  ==========  =========  ==============  =============  ===========  =========  ========
tt       -320.9 mV   -285.4 mV  -220.8 mV       32,245 us      30,102 us    7.1 %      25,923 us (20,902 us)
ss_cold  -280.6 mV   -250.6 mV  -173.9 mV       27,693 us      24,426 us    13.4 %     24,018 us (20,761 us)
ff_hot   -342.0 mV   -300.2 mV  -252.6 mV       24,326 us      23,273 us    4.5 %      16,759 us (11,456 us)
sf_cold  -286.6 mV   -257.2 mV  -198.4 mV       31,601 us      28,701 us    10.1 %     28,333 us (24,828 us)
fs_cold  -265.4 mV   -231.9 mV  -141.2 mV       10,221 us      9,209 us     11.0 %     6,044 us (3,541 us)
=======  ==========  =========  ==============  =============  ===========  =========  ========

The model's written '0' is a one-row write, and at tt it lands within 13 mV of the write bench's
``write.zero_mv`` (-308.7 mV, one run at tt). The transistor hold writes its '0' into all 16 rows in
one access, which lands it 60 to 90 mV higher, and that difference is most of the model's error.
The model is longer than the transistors at every corner. The '0' with its bitline at VDD sets
the retention everywhere, and its leakage at 85 C is mostly the storage junction, so the write
device's offset moves it little (the slope is -2 to -5 per volt at tt and ss_cold).

.. image:: model_tt.png
.. image:: model_fs_cold.png

Fault
-----

With the well driver fed from VDD (``tests/faults/well_supply_vdd.patch``, the fault entry
``well_supply_vdd_model``) the well hardly moves (a 14 mV swing at tt), the '0' keeps the WWL
rise's injection, and ``model.zero_mv`` passes the 150 mV limit.
