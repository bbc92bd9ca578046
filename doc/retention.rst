Retention bench
===============

The retention row is judged on the extracted array at 85 C, at every corner with ten mismatch
samples. Each run is one ngspice session on one deck (``benches/retention.py``), so the trip
search and both holds share one parse and one draw of mismatch. The figure is the time from the
well's return after the last write until the first storage node reaches the level at which its own
cell would read wrong.

Trip search
-----------

Every row is cleared to '0' in one access, and then word 15 is written and read ten times in one
transient, which pauses after each read while the next levels are set. A level reaches the cell
through the column's own write driver: the driver's supply pin is on its own bench source, which is
lowered to the level for that write while the data is '1'. The storage level is taken at the read
edge, and the read's data at the end of the access.

The first round spreads 16 levels from 0 to VDD over the 16 columns and finds the band where the
data changes. Every column then bisects its own level between its highest '0' and its lowest '1',
starting from a bracket of five coarse steps around that band. A column that reads the same value
at one end of the bracket slides the bracket that way. Each column's trip is the pair of levels
(highest '0', lowest '1'), and a level that read undecided counts both ways.

After nine bisections the pair is 1 to 2 mV apart in most columns, and up to 20 mV at tt and
40 mV at ff_hot in a column whose trip lies outside the first bracket. At ss_cold and sf_cold the
write driver cannot put storage levels of about 320 to 430 mV on the cell within a write (its
output PMOS runs from the lowered supply), so a column whose trip lies there ends on a wider pair,
up to 132 mV in the clean-clone CI run that the README names. This is listed in
``signoff/pending`` as ``bench:retention:trip_resolution``. The hold always uses the edge of the
pair that comes first, so a wide pair only shortens the figure.

Holds
-----

The '0' is written into all 16 rows in one access, with the write bitlines then held at VDD. The
'1' is written one row an access, because writing every row at once puts it over 100 mV higher,
and its bitlines are then held at ground. Every storage node has its own stop condition, and the
hold runs until every node could have reached the word's median trip. Each node is then judged
against its own column's trip, less the read margin below:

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

The spread was measured before the margin was applied, with the bench's trip search of nine
bisections, in runs of about 55 minutes of CPU each.

CPU
---

A retention run takes 4.6 minutes of CPU (the median of the 50 runs of the clean-clone CI run
that the README names, 5.7 minutes the longest): about 35 s for the parse, the ramp, the clear and
the coarse round, 17 to 18 s for each bisection, about 10 s for the hold of '0' and about 90 s for
the hold of '1', almost all of it its 16 one-row writes. The trip search went from two rounds to
ten, which the single parse does not pay for, so the bench takes about twice its earlier CPU.
