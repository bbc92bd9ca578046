Retention bench
===============

The retention row is judged on the extracted array at 85 C, at every corner with ten mismatch
samples. Each run is one ngspice session on one deck (``benches/retention.py``), so the trip
search and both holds share one parse and one draw of mismatch. The figure is the time from the
well's return after the last write until the first storage node reaches the level at which its own
cell would read wrong.

Trip search
-----------

Every row is cleared to '0' in one access, and then word 15 is written and read in rounds of 40 ns
in one transient, which pauses after each read while the next levels are set. A level reaches the
cell through the column's own write driver, whose VDD and VSS pins are each on their own bench
source. A level of 0.45 VDD or more is written as a '1' with the VDD pin lowered to it, so the
driver's output PMOS puts it on WBL. A lower level is written as a '0' with the VSS pin raised to
it, through the driver's NMOS. Both pins come back once ``ws`` has fallen, so the standby pull-down
grounds WBL before the read. The read starts 25 ns after the level write, once the well is back and
settled. The storage level is taken at the read edge, and the read's data 14 ns after it. Only the
P1 clock pulse that fires the latch is given, since the latch's clock gate is the only load of the
clock.

Each read column samples its bitline and VREF onto two isolated nodes before its latch fires, and
the bench saves both (``xcore.xrc<bit>.sample`` and ``.reference``). Their difference as SAE rises
is continuous in the stored level and falls by about 0.8 mV a millivolt of level at tt. Each latch
fires at its own threshold on that difference, between 0 and 45 mV at tt sample 1, so the data
alone bounds the trip.

The first round spreads 16 levels from 0 to VDD over the 16 columns. Every column then reads at the
middle of the step where that round's data changed, and next where a secant of its difference
reaches 20 mV. The secant takes the first round's slope at first, and then the column's own slope
through its last two reads, or the first round's if that is steeper, since the difference flattens
where the read device is nearly off. A column that has not yet read both values aims at 20 mV
again, or at 20 mV of difference past its last read, doubled at every step, whichever is further
on. Once it has read both, it bisects between its highest '0' and its lowest '1'. A column stops
when that pair is within 5 mV of bitline level, and the search stops when every column has, after
at most nine rounds. Each column's trip is the pair of storage levels (highest '0', lowest '1')
over the reads after the first round, and a level that read undecided counts both ways. The hold
uses the edge of the pair that comes first, so a wide pair only shortens the figure.

The first round is left out of the pair because its neighbours sit at other levels. At tt sample 2
column 8 read '1' at 690.1 mV in the first round, with a difference of -1.1 mV, and '0' at 699.2 mV
later, with a difference of 42.8 mV. A column's trip also depends on where the other columns sit in
the later rounds. Versions of this search that differ only in the levels they visit put the same
column's pair up to 38 mV apart on the same draw (column 4 at tt sample 1, 771.9 / 773.4 mV against
734.0 / 735.0 mV), the worst cell's limit at 611.2 and 584.0 mV there, and at 545.7, 561.0 and
543.4 mV at fs_cold sample 2. The trip is therefore known to about 40 mV, whatever the resolution
of one search.

Every round after the first has a breakpoint every 20 ps from 5.4 to 6.6 ns after its read edge,
over the latch's firing and regeneration at every corner (SAE rises 5.5 ns after the read edge at
tt and 5.85 ns at ss_cold). Without them the steps there were about 100 ps, and the latch's
decision moved by up to 40 mV of difference and was not monotonic in the level. At tt sample 1
column 10 read '1', '0', '1' at 750, 758 and 780 mV without the breakpoints, and '0', '0', '1'
with them, and the differences themselves moved by under 0.1 mV. The breakpoints cost about 2 s
a round.

Holds
-----

The '0' is written into all 16 rows in one access, with the write bitlines then held at VDD. The
'1' is written one row at a time, because writing every row at once puts it over 100 mV higher.
The well rises once, the WWLs of rows 0 to 14 are pulsed in turn (5 ns at NVPP every 10 ns, so
each WBL serves one cell at a time), and the well returns. Row 15 then takes an access of its own
5 ns later, timed as the last of 16 separate accesses. The bitlines are then held at ground. At
fs_cold sample 1 the 256 '1' levels land within 0.11 mV of where 16 separate accesses put them
(the lowest at 1308.64 against 1308.54 mV), and those writes take 50 s of CPU against 90 s. With
row 15 pulsed under the same well, its cells landed 2.7 to 3.3 mV higher.

Every storage node has its own stop condition, and the hold runs until every node could have
reached the word's median trip. Each node is then judged against its own column's trip, less the
read margin below:

- a '0' fails when it rises past its column's highest '0' level less 150 mV,
- a '1' fails when it falls past its column's lowest '1' level plus 150 mV.

The bench prints three figures from the same hold. ``worst_us`` (the row) uses each column's trip
and the margin, ``column_us`` the column's trip alone, and ``median_trip_us`` the word's median
trip for every cell. ``read_share_pct`` is the part of ``median_trip_us`` that the read side takes
(the columns' own trips and the margin together).

Read margin
-----------

The trip search reads word 15 only, so each column's trip carries the latch's offset and the read
device of one cell. Every other cell of the column has its own read device (26 mV of threshold
sigma), and its trip differs from the measured one. We measured that spread once, outside CI, by
running the same trip search on every word (``make retention-words``, bench ``retention_words``)
of four arrays with mismatch at 85 C, on the extracted array with the periphery as schematics.
The table gives each cell's trip less that of word 15's cell in the same column, over the 240
cells of words 0 to 14.

=====================  =========  =========  ========  =========  ================  ==========
Run                    Mean (mV)  Sigma      Lowest    Highest    Pair width,       Mean trip
                                  (mV)       (mV)      (mV)       median / max      (mV)
=====================  =========  =========  ========  =========  ================  ==========
tt, sample 1           -3.4       33.5       -109.9    86.1       1.0 / 18.1 mV     750.3
tt, sample 2           16.7       41.7       -103.6    148.7      1.0 / 21.8 mV     752.6
ss_cold, sample 1      -7.3       29.5       -101.4    73.2       1.4 / 56.9 mV     459.9
ss_cold, sample 2      11.6       44.5       -109.4    135.2      1.2 / 27.9 mV     489.6
All 960 cells                     39.0       -109.9    148.7
=====================  =========  =========  ========  =========  ================  ==========

A '0' is at risk from a cell whose trip is lower than its column's, and a '1' from one whose trip
is higher. The largest move either way was 148.7 mV, 3.8 sigma of the whole set, so the bench
takes 150 mV off every column's trip on the side that shortens the hold. Because the move of a
cell's trip is set by its read device and the hold's leakage by its write device and junction, the
two are drawn apart, and a margin that holds every measured cell bounds the worst cell unless one
of its 256 cells lies past 3.8 sigma, which a normal spread gives in about one array in 50. The
spread is a property of the read path and was measured at the two corners that bound the trip
(750 and 460 to 490 mV). The kit's threshold mismatch does not change with the corner.

The spread was measured before the margin was applied, with the bench's earlier trip search of
nine bisections and without the breakpoints over the latch, in runs of about 55 minutes of CPU
each. It has not been measured again since.

CPU
---

A retention run took 4.6 minutes of CPU in the clean-clone CI run of c9518a9 (the median of its
50 runs), ten trip rounds of 17 to 18 s and the '1' hold's 16 one-row writes being most of it. In
the clean-clone CI run of f2969d0 it took 3.6 minutes (180 minutes over the 50 runs), on a machine
that ran the unchanged read deck about an eighth slower. The table gives runs of this tree and of the one before (commit 8e6c1b3) on the same
corners and samples, made side by side on this machine while other jobs ran (load 6 to 10), so
both columns read about a third above CI's figures. CPU is in seconds, from the session logs.

.. list-table:: CPU a run, seconds, before / after
   :header-rows: 1

   * - Run
     - Parse, ramp, clear and first round
     - Later trip rounds (how many)
     - Hold of '0'
     - Hold of '1'
     - Whole run
   * - tt, sample 1
     - 46 / 34
     - 201 (9) / 98 (7)
     - 30 / 32
     - 131 / 73
     - 410 / 239
   * - tt, sample 2
     - 46 / 30
     - 200 (9) / 95 (7)
     - 28 / 28
     - 126 / 65
     - 402 / 220
   * - fs_cold, sample 1
     - 38 / 32
     - 196 (9) / 78 (6)
     - 17 / 19
     - 93 / 52
     - 345 / 183
   * - fs_cold, sample 2
     - 40 / 34
     - 203 (9) / 104 (8)
     - 16 / 15
     - 101 / 48
     - 362 / 202
   * - ss_cold, sample 1
     - 35 / 23
     - 179 (9) / 90 (8)
     - 27 / 32
     - 101 / 68
     - 344 / 215
   * - ss_cold, sample 2
     - 35 / 24
     - 172 (9) / 94 (8)
     - 26 / 26
     - 109 / 68
     - 345 / 214
   * - sf_cold, sample 1
     - 34 / 32
     - 179 (9) / 76 (6)
     - 31 / 30
     - 120 / 60
     - 366 / 199
   * - sf_cold, sample 2
     - 37 / 24
     - 186 (9) / 81 (8)
     - 28 / 24
     - 101 / 58
     - 353 / 189

A later trip round takes 10 to 14 s against 19 to 23 s, because the round is 40 ns long with one
clock pulse where it was 80 ns with five, and the breakpoints over the latch add about 2 s back.
The search takes six to eight rounds after the first where the bisection took nine. The hold of
'1' takes about half its CPU, from its one raised well for rows 0 to 14. The aim of 80 s a run is
not met: a run still takes 183 to 239 s here, about 130 to 175 s at CI's load.

The same runs give these figures, before / after. The written levels are unchanged, the
resolution is now set by the search's tolerance and its last round, and the bands at ss_cold and
sf_cold are gone, which lifts the worst cell's limit there by up to 60 mV. The other moves follow
the trip's dependence on the other columns' levels (Trip search, above).

.. list-table:: Figures before / after, 85 C
   :header-rows: 1

   * - Run
     - ``worst_us``
     - ``zero_limit_mv``
     - ``trip_resolution_mv``
     - ``zero_start_mv``, ``one_start_mv``
   * - tt, sample 1
     - 18,512.3 / 17,677.4
     - 620.8 / 584.0
     - 1.6 / 3.3
     - -259.5, 1431.2 / -259.5, 1431.2
   * - tt, sample 2
     - 16,947.3 / 17,254.1
     - 580.1 / 594.1
     - 2.4 / 3.7
     - -257.4, 1424.1 / -257.4, 1424.1
   * - fs_cold, sample 1
     - 3,919.2 / 3,898.6
     - 562.5 / 558.9
     - 1.1 / 3.2
     - -167.9, 1308.2 / -167.9, 1308.3
   * - fs_cold, sample 2
     - 3,617.9 / 3,606.2
     - 545.5 / 543.4
     - 6.9 / 7.3
     - -162.1, 1307.9 / -162.1, 1307.9
   * - ss_cold, sample 1
     - 17,543.1 / 17,615.4
     - 326.1 / 328.1
     - 33.1 / 3.0
     - -195.0, 1287.9 / -195.0, 1287.8
   * - ss_cold, sample 2
     - 16,891.8 / 17,514.2
     - 340.9 / 346.8
     - 33.9 / 7.2
     - -187.9, 1286.0 / -187.9, 1286.0
   * - sf_cold, sample 1
     - 20,079.7 / 21,787.3
     - 228.8 / 279.8
     - 74.0 / 10.1
     - -226.4, 1307.6 / -226.4, 1307.6
   * - sf_cold, sample 2
     - 16,794.6 / 21,255.6
     - 183.6 / 243.1
     - 113.4 / 4.3
     - -227.6, 1312.5 / -227.6, 1312.5

At ff_hot, which has no run from before, samples 1 and 2 give ``worst_us`` of 12,057 and
11,973 us with pairs of at most 4.2 and 4.3 mV, in 216 and 208 s. The model bench at tt, which
takes its transistor hold from the same session, gives ``model_agreement`` 1.19 %.

Device bypass and the cost of a round
-------------------------------------

Device bypass (``.option bypass=1``) lets ngspice skip the model evaluation of a device whose
terminal voltages have not moved since the last iteration. It was measured here and is not used:
on the disturb deck it let the victim '0' fall by 319 mV over 64 writes at ff_hot and 85 C,
against 4.86 mV without it, because a slow node whose devices are bypassed keeps a stale current,
and the retention holds integrate exactly such currents. The table compares runs of
``signoff sim signoff/dahwell.toml retention --corner C --at temp=85 --samples 2`` before and
after, on the extracted array, made side by side while other runs took the rest of the machine
(load 4 to 6). The tt sample 1, ss_cold and sf_cold runs before are those of the table above,
which gives no median trip and whose CPU was taken under another load. CPU is ``cpu_s``, in
seconds.

.. list-table:: Without / with device bypass, 85 C
   :header-rows: 1

   * - Run
     - ``worst_us``
     - ``zero_limit_mv``
     - ``trip_mv``
     - ``trip_resolution_mv``
     - ``zero_start_mv``, ``one_start_mv``
     - CPU (s)
   * - fs_cold, sample 1
     - 3,898.6 / 3,897.7
     - 558.9 / 558.7
     - 712.7 / 712.8
     - 3.2 / 3.4
     - -167.9, 1308.3 / -168.5, 1308.9
     - 194 / 135
   * - fs_cold, sample 2
     - 3,606.2 / 3,596.4
     - 543.4 / 541.8
     - 702.6 / 696.0
     - 7.3 / 7.2
     - -162.1, 1307.9 / -162.7, 1306.4
     - 211 / 158
   * - tt, sample 1
     - 17,677.4 / 17,764.3
     - 584.0 / 587.6
     - 750.5 (after)
     - 3.3 / 3.9
     - -259.5, 1431.2 / -259.8, 1431.0
     - 162 (after)
   * - tt, sample 2
     - 17,254.1 / 17,218.8
     - 594.1 / 592.4
     - 742.8 / 742.2
     - 3.7 / 3.8
     - -257.4, 1424.1 / -257.8, 1424.0
     - 211 / 165
   * - ss_cold, sample 1
     - 17,615.4 / 17,593.2
     - 328.1 / 327.4
     - 476.1 (after)
     - 3.0 / 4.0
     - -195.0, 1287.8 / -195.0, 1287.1
     - 182 (after)
   * - ss_cold, sample 2
     - 17,514.2 / 17,510.0
     - 346.8 / 346.8
     - 490.1 (after)
     - 7.2 / 7.5
     - -187.9, 1286.0 / -188.1, 1286.5
     - 194 (after)
   * - sf_cold, sample 1
     - 21,787.3 / 21,752.7
     - 279.8 / 278.9
     - 445.3 (after)
     - 10.1 / 4.6
     - -226.4, 1307.6 / -226.6, 1307.4
     - 180 (after)
   * - sf_cold, sample 2
     - 21,255.6 / 21,110.7
     - 243.1 / 239.9
     - 450.6 (after)
     - 4.3 / 5.3
     - -227.6, 1312.5 / -227.8, 1312.3
     - 202 (after)

Bypass moves the start levels by up to 1.5 mV and the worst cell's limit by up to 3.6 mV, and
``worst_us`` by under 0.7 % at every run, for 25 to 30 % less CPU. The bench still runs without it,
for the reason above. At ss_cold and sf_cold every column closes its pair to 7.5 mV or less in
both settings, so no band returns.

A later trip round at fs_cold sample 1 takes about 141 time points in its level write, among them
the well's rise and return, and about 100 in its read, 60 of which are the breakpoints over the
latch. We tried a level write with the well left at VDD and the WWL pulse alone, which the search
allows because it measures the stored level at the read. The write then takes 107 points, and (with
bypass) a round takes 6.5 to 7.5 s at fs_cold and 9 to 10 s at tt in place of 12 to 15 s, so a run
takes 112 to 139 s at fs_cold against 194 to 211 s. The trips move, however. The median trip
rises by 19 and 15 mV at tt (750.5 to 769.7 mV and 742.8 to 757.9 mV), ``zero_limit_mv`` by
28 mV at tt sample 1 (``worst_us`` 17,764 to 18,397 us) and by 20 mV at fs_cold sample 2
(3,606 to 3,716 us), 3.6 and 3.0 % of the figure. The rise at tt is in both samples, so it is not
the pattern dependence alone. It is not the well's settling either, because reading 20 ns later
after the usual level write gives 750.2 and 741.4 mV at tt and limits of 586.1 and 593.0 mV. Until we know
which write gives the trip of a held cell, the level write keeps its well toggle.

The pattern dependence also bounds what the search's tolerance can mean. A column's pair moves by
up to 38 mV with the other columns' levels, and by 20 to 28 mV between the two level writes above,
so a pair of 5 mV, whether in bitline or in storage level, is not a trip known to 5 mV, and rounds
past about 20 mV of resolution add no accuracy. They are kept all the same, since a search that
stops earlier visits other levels, and that alone can move the worst column by as much on the same
draw.

The '1' hold was tried with the WWL pulses 7 and 6 ns apart in place of 10 ns, at fs_cold without
mismatch. Its 16 pulses take 936 of its 1,155 time points, but the pulses themselves cost the
time, so the hold took 40.8 and 45.1 s against 45.5 s. The written '1' levels moved by up to 6.5
and 8.1 mV (224 of the 256 cells by more than 0.1 mV, the lowest from 1319.1 to 1322.7 mV), so
the pitch stays at 10 ns.
