CI time
=======

CI builds everything, runs pytest and then ``signoff run`` on both configurations. Nearly all of
its time is the ngspice runs of the macro's sign-off, each on one thread and up to eight at a
time. ``.ci/run`` prints, at its end, the time of every bench run from its command line to the
last file it wrote (``doc/cpu_table.py`` over the output folders) and then its own wall time and
the CPU of every process it waited for. The README's CPU table is copied from that print.

The clean-clone run of commit 68408c8 took 48.6 minutes of wall time and 351 minutes of CPU on 8
cores, against 78 and 533 minutes before. The retention bench then gained a trip search that
bisects every column in ten rounds (doc/retention.rst), and the clean-clone run of commit c9518a9
took 69.5 minutes of wall time and 483 minutes of CPU. The same tree took 133 minutes and 964
CPU-minutes on a slower machine of the same kind, past CI's 120 minutes, and a machine with two
cores would need four to eight hours.

Run of f2969d0
--------------

The clean-clone run of commit f2969d0, with an empty HOME and an empty venv's python3 first on
PATH, was pinned to cores 2 to 7 (``taskset -c 2-7 bash .ci/run``) while a second clean clone of
the same benches ran pinned to cores 0 and 1. It passed (``SIGNOFF PASS`` for the array, ``SIGNOFF
OPEN`` for the macro with only the two pending rows failing, every fault caught) in 70.3 minutes of
wall time and 394 minutes of CPU. The read deck did not change and took 6.9 minutes a run against
6.1 in the run of c9518a9, so the machine ran about an eighth slower than then, and the runs
below carry that.

.. list-table:: CPU by bench, minutes (``doc/cpu_table.py``)
   :header-rows: 1

   * - Bench
     - Runs
     - c9518a9
     - f2969d0
     - What changed
   * - retention
     - 50
     - 235
     - 180
     - trip search on the sample difference in 40 ns rounds, one raised well for rows 0 to 14 of
       the '1' hold
   * - march
     - 5
     - 78
     - 62
     - MATS in place of MATS+, trtol 7
   * - read
     - 5
     - 30
     - 34
     - unchanged
   * - disturb
     - 5
     - 28
     - 33
     - breakpoints after the victim's own write only
   * - write
     - 55 / 51
     - 26
     - 24
     - write 15 ns after the ramp, no nominal runs but at tt
   * - sense
     - 25
     - 20
     - 18
     - seven halvings in place of ten
   * - checker
     - 5
     - 18
     - 17
     - trtol 7
   * - model
     - 5
     - 26
     - 17
     - its own trip search and two short holds in place of the retention session
   * - reset, power, stress, flow, array_read
     - 11
     - 15
     - 16
     - reset one write shorter, power 22 ns shorter
   * - faults
     - 4
     - 6
     - 4
     - the model fault's run is cheaper
   * - total of the runs
     -
     - 482
     - 403
     -

The run is far from the 180 CPU-minutes that a two-core machine needs, and from 40 minutes on
eight cores. The second clone, pinned to two cores, had not finished after 110 minutes, and its
progress then is given below. Device bypass would take 12 to 30 % off most decks, but it froze a
slow storage node on the disturb deck (319 mV against 4.86 mV at ff_hot), so no deck uses it
(doc/failures.rst).

Two cores
~~~~~~~~~

The second clean clone ran the benches of f2969d0 (commit 3be878c, which differs from it only in
documents, ``signoff/pending``, one line of a test and comments of the sign-off configuration)
with ``taskset -c 0,1 bash .ci/run``, an empty HOME and an empty venv's python3 first on PATH,
while the six-core run and other simulations took the other six cores. ``signoff`` then
runs two benches at a time. After 110 minutes it had started 106 of the 164 runs and finished
104: the five reads, the five checkerboards, the 50 writes and 44 of the 50 retention runs, 222
minutes of runs (retention 3.4 minutes a run against 3.6 on six cores). The 58 runs left take
about 185 minutes of the six-core run's 403, so the two-core run would end near 200 minutes, past
the 110 aimed at and past CI's 120. It was stopped there.

Floors
~~~~~~

A time point of the whole core costs 30 to 60 ms, two thirds of it device load (1,858 MOSFETs
and 3,977 capacitors in the write deck with the extracted array), so only time points and
simulated time can go.

.. list-table::
   :header-rows: 1

   * - Bench
     - Points a run
     - What sets them
   * - retention
     - about 250 a trip round (141 in the level write, 100 in the read, 60 of those breakpoints
       over the latch), 1,155 in the hold of '1'
     - Six to eight rounds close each column's pair, and a search that stops earlier visits other
       levels and moves the worst column by up to 38 mV through the latches' pattern dependence. A
       level write without the well toggle halves a round but moves the trip by 15 to 28 mV. The
       16 word line pulses of the '1' hold take 936 of its points, and a shorter pitch moves the
       written '1' by up to 8 mV.
   * - march
     - about 12,400 at tt
     - The phase clock: 32 to 35 points a quiet period and about 190 an access at trtol 7, and
       MATS needs 64 accesses to write and read every cell with both values.
   * - read
     - 8,715 at tt
     - 4,100 in the 16 set-up writes that put 15 unselected '0' cells on the odd bitlines, 3,900 in
       the five reads, 2,900 of them in the breakpoint windows that hold read access within a few
       picoseconds at trtol 3.
   * - disturb
     - 8,307 at ff_hot (4.0 Newton iterations a point)
     - The 64 write cycles of the row, about 130 points each. Trtol 14 takes 13 % off and moves
       the figure by 0.05 mV, which is not taken yet.
   * - write
     - 574 at tt (724 before)
     - The 100 ps ceiling that holds the well's return within 1 mV, over the ramp and the write.
       Parse and operating point are 7 s of a 20 s run.
   * - sense
     - about 420 a firing, ten firings and the 100 us hold
     - The 100 ps ceiling, with which the offset is not yet converged (signoff/pending).
   * - model
     - the retention bench's trip search and two holds
     - The trip search, as in the retention bench.

Transient decks
---------------

The macro decks (march, read, checker, reset and the power bench's own deck) simulate the whole
core on the extracted array with the controller co-simulated, and the core decks (write, disturb,
stress) drive the same core from PWL controls. Each of them is one ngspice run on one thread, so
its CPU time is its wall time. Parsing the core costs about 6 s and the operating point about 1 s,
so nearly all of a run is its transient.

Where the time goes
~~~~~~~~~~~~~~~~~~~

The table gives one run at tt of each bench, with ngspice's ``rusage all`` where we had it, on
this machine while others were running beside it (load 2 to 12). Time points include the rejected
ones. The march, checker and reset decks have the read deck's netlist, so their parse and
operating point are the read deck's, and their transient is the run's wall time less those.

.. list-table::
   :header-rows: 1

   * - Bench
     - Parse (s)
     - Operating point (s)
     - Transient before (s)
     - Points before
     - Transient after (s)
     - Points after
   * - march
     - 7
     - 1
     - 1,573 (CI run)
     - 30,113 accepted
     - 887
     - 20,049 accepted
   * - read
     - 6.9
     - 1.0
     - 424
     - 11,150
     - 336
     - 9,633
   * - checker
     - 7
     - 1
     - 331 (CI run)
     - 6,617 accepted
     - 338
     - 4,404 accepted
   * - reset
     - 7
     - 1
     - 696 (CI run)
     - 13,050 accepted
     - 328
     - 8,248 accepted
   * - disturb
     - 6.4
     - 1.3
     - 446
     - 15,768
     - 338
     - 10,800
   * - power (ngspice part)
     - 7
     - 1
     - 305
     -
     - 243
     -
   * - write
     - 6.2
     - 1.0
     - 18.8
     - 712 accepted
     - unchanged
     -
   * - stress
     - 5.6
     - 1.0
     - 32.3
     - 1,363 accepted
     - unchanged
     -
   * - sense (13 transients)
     - 0.8 each
     - 0.1 each
     - 2.3 each
     - 479 each
     - unchanged
     -

The checker's run after the change met the heaviest load of the day (its ss_cold run took 173 s),
so its points are the better measure. Over the CI run the benches add up as follows, from the wall
time of each run folder of the clean-clone CI run (8 runs at a time) and, after, that time scaled
by the bench's own ratio of time points.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes before
     - CPU minutes after (estimate)
   * - march
     - 5
     - 129.0
     - 85
   * - disturb
     - 5
     - 46.9
     - 32
   * - read
     - 5
     - 35.4
     - 30
   * - checker
     - 5
     - 26.8
     - 18
   * - write
     - 55
     - 23.3
     - 23.3
   * - sense
     - 25
     - 19.8
     - 19.8
   * - reset
     - 1
     - 11.7
     - 7.4
   * - power (whole bench)
     - 1
     - 6.8
     - 5.5
   * - stress
     - 5
     - 3.6
     - 3.6
   * - total
     -
     - 303
     - 225

The longest single run is still a march corner, about 15 minutes against 26 before.

What sets the time step
~~~~~~~~~~~~~~~~~~~~~~~

In the macro decks the clock sets it. Of the 30,113 points of the CI run's march at tt, 36 % lie
in the nanosecond after a rising clock edge and another 17 % in the half nanosecond after a
falling one: the phase clock's kit inverters, the clock gates, the bridges' events and the controls
that follow the edge by ``logic_ns``. The median step is 29 ps. Between edges the step grows until
it meets its ceiling, which is the 200 ps print step when no maximum is given. 12 % of the steps sit
there, and they cover 43 % of the simulated time. The read, reset and checker decks look the same.

The XSPICE bridges and ``d_cosim`` make ngspice cut trtol from 7 to 1 for the whole circuit
("Reducing trtol to 1 for xspice 'A' devices" in every macro log), which is what makes the steps
after each edge short. The core decks have no XSPICE device and run at trtol 7, but their 100 ps
print step is also their ceiling, so the disturb bench's 64 writes need at least 13,400 points.

Settings
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Deck
     - Setting
   * - march, checker, reset (and March C-, outside CI and not run)
     - ``set xtrtol=3`` and a 1 ns maximum step
   * - read
     - the same, with a breakpoint every 10 ps over 0.2 ns around each read's access edge and
       every 20 ps from 5.0 to 7.2 ns after it (SAE's rise to the output edge at every corner)
   * - reset
     - ends at 715 ns, 2.5 ns after its last access, instead of 770 ns
   * - disturb
     - a 1 ns maximum step, with a breakpoint every 200 ps over the 2 ns after each WWL fall
   * - power (benches/power.py)
     - ``set xtrtol=3`` and a 1 ns maximum step
   * - write, stress, sense
     - unchanged

The breakpoints come from PWL sources of no load (``vstep*`` in read.sp, ``v_steps`` in
disturb.sp). The saved nodes were already only the measured ones.

Some settings were tried and dropped:

- A 1 ns maximum in the disturb bench without breakpoints moves the written '0' before the
  disturbance (``zero_before_mv``) by 3.7 to 4.2 mV. The level depends on the steps in the 2 ns
  after WWL returns, where the write PMOS turns off. On the first 61 ns at tt the '0' lands at
  -311.52 mV with a 10 ps maximum, -311.38 mV with 100 ps (as in CI), -310.47 mV with 200 ps,
  -307.60 mV with 300 ps and -307.66 mV with 1 ns, and at -311.79 mV with 1 ns and the breakpoints.
- A 1 ns maximum with those breakpoints in the write bench moves ``well_residual_mv`` at ss_cold from 4.896 to 6.341 mV
  and the well's rise at tt by 46 ps, so the write bench keeps its 100 ps ceiling.
- The same in the stress bench moves its peaks by up to 55 mV (``cell_v`` at ss_cold
  4.3888 V in CI, 4.4435 V), so the stress bench keeps its 50 ps ceiling.
- A 200 ps maximum with those breakpoints in the write bench saves 38 % of its points, but moves
  ``one_v`` at tt by 0.95 mV and the well's return by 12 to 20 ps, too near the 1 mV bound for
  a bench with 55 runs.
- The sense bench's offset search is not converged in its time step. On tt sample 1 the offset
  is +1.06 mV with a 20 ps maximum, +3.10 mV with 50 ps, -3.54 mV with the 100 ps ceiling (as in
  CI), -11.93 mV with 200 ps and -11.42 mV with 1 ns, and the margin 88.80, 90.84, 84.20, 75.81
  and 76.32 mV. A larger step would lower the margin, so the sense bench is unchanged.
- Without the breakpoints, trtol 3 makes the ss_cold '0' reads of the read deck about 75 ps slow
  (next section). A 40 ps grid over SAE's window alone gave 6.7154 ns at ss_cold, 8 ps fast.

Figures before and after
~~~~~~~~~~~~~~~~~~~~~~~~

Identical reads spread by tens of picoseconds with the time step, and the CI figure is one draw of
that spread. The reference is the read deck as in CI (trtol 1) with a 20 ps maximum step, about
28,000 points. Read access in ns, worst of the bench:

.. list-table::
   :header-rows: 1

   * - Read deck
     - tt
     - ss_cold
     - Points at tt
   * - reference, trtol 1 and 20 ps maximum
     - 5.8788
     - 6.7233
     - 28,390
   * - CI (trtol 1, 200 ps ceiling)
     - 5.8905
     - 6.7310
     - 11,150
   * - trtol 3, 1 ns maximum
     - 5.8773
     - 6.7968
     - 6,906
   * - trtol 3, 500 ps maximum
     -
     - 6.8059
     -
   * - trtol 3, 200 ps ceiling
     -
     - 6.7983
     -
   * - trtol 3, 1 ns maximum and read breakpoints (kept)
     - 5.8712
     - 6.7203
     - 9,633

No setting is within 5 ps of both the reference and the CI figure at tt, since the two are
11.7 ps apart. The kept setting is 7.6 ps from the reference at tt and 3.0 ps at ss_cold, closer
than the CI setting at both corners (11.7 and 7.7 ps), for about 14 % fewer points. Trtol 3 with no
breakpoints saves 38 % but is 74 ps slow at ss_cold. With the breakpoints every read's logged start
lies at the same point of its slot (0.513 ns past it at tt and 0.536 ns at ss_cold). The host
logs the start at the time point where the clock crosses VDD/2, and in the CI run's march at tt
those starts spread over 11 ps.

At tt the first read of word e finds rdata already low at trtol 3, because the output latches
come out of the power-up ramp in another state, so that read adds no output edge (32 edges against
48 in CI). The same '0' is read again two accesses later, and its edges are measured there.

At the other corners the read bench gives 6.7049 ns at sf_cold, 6.2368 ns at fs_cold and
5.6342 ns at ff_hot, against 6.6992, 6.2322 and 5.6406 ns in CI, with no bit errors. The march at
sf_cold has no bit errors and reads 6.8329 ns against 6.7368 ns in CI.

The other benches, before (CI) and after:

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - tt before
     - tt after
     - ss_cold before
     - ss_cold after
   * - march bit errors
     - 0
     - 0
     - 0
     - 0
   * - march access_ns
     - 5.8805
     - 5.9125
     - 6.7597
     - 6.8057
   * - checker bit errors
     - 0
     - 0
     - 0
     - 0
   * - checker access_ns
     - 5.8885
     - 5.8795
     - 6.6798
     - 6.7506
   * - reset bit errors
     - 0
     - 0
     -
     -
   * - reset access_ns
     - 5.8881
     - 5.8781
     -
     -
   * - disturb zero_shift_mv (85 C)
     - 26.984
     - 26.938
     - 23.399
     - 23.497
   * - disturb zero_before_mv (85 C)
     - -311.38
     - -311.79
     - -277.72
     - -278.47
   * - power vdd_uw, vbb_uw, nvpp_uw
     - 140.08, 76.07, 13.72
     - 140.41, 76.16, 13.76
     -
     -

The march, checker and reset rows are bit errors, which do not move. Their printed access times
are not rows. At ss_cold they run 46 to 71 ps slower than before, which is the trtol 3 error that
the read deck's breakpoints remove, so they now read slower than the read deck at ss_cold. Giving
their 32, 8 and 15 reads the same breakpoints would cost about 550 points a read and take back most
of the saving. The disturb levels move by at most 0.75 mV, and the power by at most 0.3 %.

Runs
~~~~

Every run is of the extracted array (build/gds/dahwell_array.gds through signoff), with the
schematics of the other blocks. The "before" figures are the clean-clone CI run's folders under
build/signoff/dahwell/spec/BENCH/CORNER/. The "after" runs are ``signoff sim signoff/dahwell.toml
BENCH --corner CORNER`` of this branch: march at tt, ss_cold and sf_cold, read at every corner, checker at
tt and ss_cold, reset at tt, disturb at tt and ss_cold and the whole power bench at tt (total
0.4713 mW against 0.4708 mW in CI, in 166 s of wall time). The studies
(the references, the rejected settings and the rusage runs) are the CI run's own ``run.sp`` or
``power.sp`` with the control lines above changed, run with ngspice under signoff's start-up
settings.

Macro decks, second round
-------------------------

The macro decks' time points follow the 200 MHz phase clock more than the accesses. In a quiet
clock period the tt checkerboard run takes 35 points, because each of the clock source's four
corners is a breakpoint, after which ngspice cuts the step to a tenth of the gap and then at most
doubles it. An access adds 15 to 30 points to each of its four periods. A point costs about
4.9 Newton iterations, and two thirds of an iteration is the device load.

What changed
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Deck
     - Change
   * - march
     - MATS in place of MATS+, 64 accesses and 1,355 ns in place of 80 and 1,675 ns (below)
   * - march, checker, reset
     - ngspice's own trtol of 7 in place of 3, since their rows count bit errors
   * - reset
     - word 5 is written only by the write that reset interrupts, 31 accesses and 695 ns
   * - power (benches/power.py)
     - the deck stops at 413 ns, just after the 412.5 ns end of its window, in place of 435 ns

MATS+ ends with down(r ~D, w D), and no later read looks at those 16 writes. The march keeps
every cell written and read back with both values, and the words read in both orders. A write of
one word that also lands in a lower word is still caught, because the second element writes the
higher word after the lower one and the third element reads the lower word with a value unique
to it. The 16 set-up writes of the read deck stay, since they put 15 unselected '0' cells on each
odd bitline, and so do its five reads. The second read of word e gives the '0' edges where the
first finds rdata already low (ff_hot), and the second '1' read of word f was the slowest at
ff_hot.

Trtol 7 in place of 3 takes the checkerboard at tt from 4,408 to 3,459 points and from 21,390
to 17,300 Newton iterations, and prints its reads about 70 ps later. Those printed reads are not
a row.

Bypass, which lets ngspice keep a device's last evaluation while its terminal voltages stay within
tolerance, was tried and dropped. On the checkerboard deck at tt it took the device load from 170
to 126 s with the same points and iterations, and moved the reads by under 1 ps. On the disturb
deck, though, the victim '0' fell by 319 mV over the 64 writes at ff_hot and 85 C (4.86 mV without
bypass) and by 11.6 mV at tt (4.20 mV), and the written '0' of the write bench moved by 1.5 mV at
tt. A slow node whose devices are bypassed keeps a stale current, so no deck of the macro uses it.

Some settings were tried at tt and dropped:

- Gear integration on the checkerboard deck took 24 % more points and twice the rejected ones.
- A phase clock from a behavioural source, which sets no breakpoints, halved the checkerboard's
  points, but the steps then crossed the clock edges unresolved. The logged access starts spread
  over 0.56 ns and the reads moved by up to 0.49 ns.
- A read grid of 25 ps at the access edge and 50 ps over the sense window, in place of 10 and
  20 ps, took 20 % off the read deck's points but moved read access by 12.2 ps at tt (5.8796 ns)
  and 7.4 ps at ss_cold (6.7284 ns).

Figures and time
~~~~~~~~~~~~~~~~

Every run below is ``signoff sim signoff/dahwell.toml BENCH --corner CORNER`` on the extracted
array, two at a time on a machine that other runs shared (load 5 to 8 on 8 cores), and the
"after" runs had bypass on. Without it the march took 11.9 minutes at tt and 12.8 at ss_cold, the
checkerboard 3.3 minutes at tt, with no bit error, and the power bench gave 0.4784 mW. The "before"
runs are the same command on a copy of the tree before the change, or the clean-clone CI run of
c9518a9 where noted. Time is the wall time of one ngspice run, which is its CPU time.

.. list-table:: Time of one run, minutes, and time points
   :header-rows: 1

   * - Run
     - Before
     - After
   * - march, tt
     - 15.6 (CI), about 20,000 points
     - 10.35, 12,394 points
   * - march, ss_cold
     - 15.6 (CI, mean of five corners)
     - 10.82, 11,441 points
   * - checker, tt
     - 4.62, 4,414 points
     - 2.94, 3,459 points
   * - checker, ss_cold
     - 3.6 (CI, mean of five corners)
     - 2.94, 3,232 points
   * - reset, tt
     - 6.2 (CI)
     - 5.79, 6,253 points
   * - power, tt (whole bench)
     - 4.0 (CI)
     - 4.17
   * - read, tt
     - 7.13, 8,715 points
     - unchanged

The local "before" runs took 17 % longer than the same decks in CI (read at tt 7.13 against
6.1 minutes), so the "after" times are about that much above what CI will take.

.. list-table:: Figures before and after
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss_cold before
     - ss_cold after
   * - march bit errors (MATS+ before, MATS after)
     - 0 (CI)
     - 0
     - 0 (CI)
     - 0
   * - march access_ns (printed, not a row)
     -
     - 5.9560
     -
     - 6.9528
   * - checker bit errors
     - 0
     - 0
     - 0 (CI)
     - 0
   * - checker access_ns (printed, not a row)
     - 5.8771
     - 5.9565
     -
     - 6.9694
   * - reset bit errors
     - 0 (CI)
     - 0
     -
     -
   * - power total, mW (with bypass; 0.4784 without)
     - 0.4784 (CI)
     - 0.4786
     -
     -
   * - power VDD, VBB and NVPP, uW
     - 145, 78.66 and 14 (CI)
     - 144.77, 78.76 and 14.12
     -
     -
   * - read access_ns
     - 5.8674
     - unchanged
     - 6.7210
     - unchanged

At sf_cold, where the slowest reads are, the march has no bit error and prints 6.9178 ns (11.14
minutes, 11,186 points) against MATS+'s 6.833 ns at trtol 3. At ff_hot and fs_cold it has no bit
error either (5.6554 and 6.3756 ns printed, 10.94 and 10.65 minutes). The checkerboard has no bit
error at ff_hot, sf_cold and fs_cold (5.6667, 6.9430 and 6.2360 ns printed, 2.75, 3.05 and 2.73
minutes). The read deck is unchanged and was not rerun at the other corners.

Bypass was tried on the read deck too. It moved read access by -1.1 ps at tt (5.8663 ns), -5.0 ps
at ss_cold (6.7160 ns) and +0.4 ps at ff_hot (5.6314 ns against 5.631 ns in CI), for 12 to 25 %
less time a run. The move at ss_cold is at the 5 ps bound and away from the 20 ps-step reference
(6.7233 ns), so the read deck is unchanged.

Floors
~~~~~~

The march, checkerboard and reset decks are held by the phase clock. A quiet clock period takes
32 to 35 points, and an access about 190 at trtol 7, whether it reads or writes. A point costs about
60 ms: 4.9 Newton iterations, each a device load of 9.8 ms and about 3 ms of factoring, solving
and event handling. MATS needs 64 accesses to write and read every
cell with both values, so the march cannot go below about 12,400 points and 11 to 12 minutes a
corner on this machine with this clock, and its five corners take about 55 to 60 minutes of CPU in
CI against the 25 aimed at.

The read deck takes 8,715 points at tt: 531 in the 72.5 ns before the first access, about 4,100
in the 16 set-up writes and about 3,900 in the five reads, 2,900 of them in the breakpoint
windows that hold the figure within a few picoseconds. A coarser grid moves the figure by 7 ps or
more, so the read deck stays at about 6 minutes a corner.

Retention bench
---------------

A retention run costs about 150 s of CPU, and CI makes fifty of them (five corners at 85 C, ten
samples each). The trip search (two rounds of one word read at 16 levels) takes about 40 s, the
'0' hold about 16 s and the '1' hold about 85 s. Parsing is only 3 to 5 s of a run. Almost all of
the '1' hold is its 16 one-row writes of '1', about 115 time points an access, because a '1'
written into every row at once lands over 100 mV higher and would flatter the hold.

No cut of those writes keeps the written levels within 1 mV, because the levels themselves
follow the time step. On tt sample 1 the worst '0' starts at -230.5 mV with the bench's default
step and at -218.6 mV with a 10 ps maximum, and over the first three '1' writes the lowest level
is 1430.1 mV as in CI, 1444.2 mV at trtol 1, 1425.5 mV at trtol 3 and 1422.9 mV with Gear
integration. trtol 20 over the whole '1' hold saves a third of its CPU but moves its start level
by 43 mV. The retention bench is therefore unchanged in CI, and the step dependence is listed in
signoff/pending (bench:retention:time_step).

The trip search and both holds now run in one ngspice session, with each write driver's supply on
its own bench source so that the trip rounds write their levels through the real drivers (next
section). The session's single parse saves about 4 s a run, far less than the eight bisection
rounds it added at 17 to 18 s each, so a run now takes 4.6 minutes of CPU (median of the 50 runs
of the c9518a9 run, 5.7 minutes the longest) against 2.5 before.

The trip search now reads each column's sampled bitline and reference as well as its data, and
stops once every column's pair is closed (doc/retention.rst). Its rounds are 40 ns with one clock
pulse in place of 80 ns with five, it takes six to eight of them after the first in place of
nine, and the hold of '1' writes rows 0 to 14 under one raised well. Side by side on this machine
under the same load, a run takes 211 s of CPU against 382 s (median of tt and fs_cold,
samples 1 and 2), so the 50 runs should take about 130 CPU-minutes of a CI run in place of 235.
The 80 s a run aimed at is not met. What is left is about 30 s of parse, ramp, clear and first
round, 12 s for each later round, 15 to 30 s for the hold of '0' and 50 to 75 s for the hold of
'1', whose 16 word line pulses still take about 60 time points each.

Device bypass saves 12 to 15 % of a retention run's CPU and moves ``worst_us`` by under 0.7 % at
tt, fs_cold, ss_cold and sf_cold (doc/retention.rst), but it is not used, because it froze the
disturb victim's slow integration (the macro decks' section above). A level write without the well
toggle would halve the cost of a trip round, but it moves the trip by 15 to 28 mV and
``worst_us`` by up to 3.6 %, and a shorter WWL pitch in the '1' hold moves the written '1' by up
to 8 mV, so neither is taken.

Planted faults
--------------

A fault reruns the row it names at every corner and sample of that row. The two faults in the
well's supply path named written_zero, so each reran its fifty runs (five corners, ten samples),
and the model's copy named model_zero, five model runs. They now name two project rows that hold
the same figures at typical with nominal devices, written_zero_typical and model_zero_typical,
which share their runs with well_return and model_zero in the clean sign-off and cost one run each
in a fault. The patches are unchanged and still move the figure of the row they name.

.. list-table:: Written '0' at typical under each fault
   :header-rows: 1

   * - Fault
     - Row
     - Before (CI of b6309ca)
     - After (one run at tt, nominal)
   * - well_supply_vdd
     - write.zero_mv, at most 150 mV
     - 212.7 to 215.1 mV over ten tt samples
     - 212.3 mV
   * - pwell_vss
     - write.zero_mv, at most 150 mV
     - 221.2 to 244.8 mV over ten tt samples
     - 214.9 mV
   * - well_supply_vdd_model
     - model.zero_mv, at most 150 mV
     - 219.3 mV at tt, 85 C
     - 219.3 mV at tt, 85 C

The "after" figures come from ``signoff sim`` of the write and model benches at tt on a copy of
the tree with each patch applied, on the extracted array. In the clean-clone CI run before, the
three faults took 72 minutes of run time (``doc/cpu_table.py`` on its output folder).
Retention and model benches
---------------------------

The retention bench runs the read trip search and both holds in one ngspice session on one deck,
so they share one parse and one mismatch draw. Each write driver's supply pin is on its own bench
source, which sits at VDD except in a trip round's level write. There the data is '1' and the
source is lowered to the round's level, so the driver's second inverter puts that level on WBL
through the transmission gate. Every trip round runs in one transient, which pauses after each
round's read while the next round's levels are set. The tables below compare the two-round
version of this bench with the older two-deck bench. The model bench runs the same trip search in
a session of its own (Model bench, below).

Every figure below is from the extracted array with the periphery as schematics, at 85 C with
mismatch on. The runs before the change are ``build/signoff/ret_before`` (commit 1419951, the
same figures as the clean-clone CI run of b6309ca to the last digit). CPU is in seconds, from the
session logs, on a machine shared with other jobs, where the same run varies by up to 20 %.

.. list-table:: CPU a run before the change, seconds
   :header-rows: 1

   * - Run
     - Trip parse
     - Round 1
     - Round 2
     - Hold parse
     - Hold of '0'
     - Hold of '1'
     - Whole run
   * - tt, sample 1
     - 3.4
     - 19.0
     - 22.0
     - 4.0
     - 21.6
     - 86.1
     - 157
   * - tt, sample 2
     - 3.4
     - 20.7
     - 21.8
     - 4.3
     - 18.5
     - 86.0
     - 156
   * - fs_cold, sample 1
     - 3.6
     - 18.3
     - 18.9
     - 4.1
     - 13.8
     - 71.8
     - 131
   * - fs_cold, sample 2
     - 3.5
     - 19.5
     - 20.8
     - 3.8
     - 11.4
     - 74.7
     - 135

A parse of the whole core with the extracted array costs 3.4 to 5 s of CPU, and ngspice's
``rusage`` puts 5.6 s of it in the subcircuit and parameter expansion. It falls inside the
session's loading step, so one shared parse saves about 4 s a run. The hold of '1' is most of a
run, and almost all of it is its 16 one-row writes, about 110 accepted time points an access.

After the change (``build/signoff/ret_after``, this branch) the same four runs take:

.. list-table:: CPU a run after the change, seconds
   :header-rows: 1

   * - Run
     - Parse
     - Round 1
     - Round 2
     - Hold of '0'
     - Hold of '1'
     - Whole run
   * - tt, sample 1
     - 4.6
     - 22.0
     - 11.3
     - 15.5
     - 72.0
     - 126
   * - tt, sample 2
     - 4.6
     - 21.8
     - 11.9
     - 14.9
     - 68.9
     - 123
   * - fs_cold, sample 1
     - 4.6
     - 21.9
     - 12.2
     - 9.1
     - 66.7
     - 115
   * - fs_cold, sample 2
     - 4.0
     - 23.7
     - 15.7
     - 10.6
     - 85.2
     - 140

The second round no longer repeats the ramp and the clear, and the second parse is gone, so a run
takes about 125 s against 145 s. The aim of 60 s is not met, because the hold of '1' is left as
it was (see below).

The figures move because the draw moves: the one deck holds every device of both old decks, so
each transistor takes a different mismatch draw with the same seed. The trip point is now read
on the same draw as the held cells, through the real write drivers, and its band between columns
is narrower in every run.

.. list-table:: Figures before and after
   :header-rows: 1

   * - Run
     - trip_mv
     - trip_band_mv
     - zero_start_mv
     - one_start_mv
     - worst_us
   * - tt, sample 1
     - 730.9 / 681.2
     - 20.6 / 3.1
     - -230.5 / -230.7
     - 1394.6 / 1399.1
     - 19,568.5 / 19,126.5 (-2.3 %)
   * - tt, sample 2
     - 649.7 / 653.8
     - 12.3 / 0.7
     - -228.0 / -230.5
     - 1397.4 / 1386.9
     - 15,989.2 / 17,762.4 (+11.1 %)
   * - fs_cold, sample 1
     - 692.3 / 637.4
     - 44.1 / 8.4
     - -129.6 / -134.6
     - 1268.9 / 1277.1
     - 4,162.7 / 4,140.1 (-0.5 %)
   * - fs_cold, sample 2
     - 672.2 / 620.7
     - 31.5 / 5.3
     - -133.8 / -124.5
     - 1274.9 / 1273.0
     - 3,525.2 / 3,761.1 (+6.7 %)

The written levels move by up to 10 mV, within what the time step alone moves them (below). The
trip points at fs_cold fall by 50 mV in both samples, which a new draw alone does not explain as
well as the change from a 1 kohm bench source to the real driver does. That is not yet separated.

Time step of the writes
-----------------------

The written levels do not converge with the time step. The WWL shifter's rising edge is resolved
differently with every change of step control, and a cell holds on to WBL through its write
device until WWL has risen past the storage level less a threshold, so the landed level follows
the edge's shape. The table gives the worst '0' of the hold of '0' (all 256 cells, old hold deck,
tt sample 1), the lowest '1' after the first three one-row writes, and the CPU of those pieces.

.. list-table:: Written levels against the step control, tt sample 1
   :header-rows: 1

   * - Step control
     - Worst '0' (mV)
     - Lowest '1', rows 0 to 2 (mV)
     - CPU of the '0' write (s)
     - CPU of three '1' writes (s)
   * - trtol 7 (default, as in CI)
     - -230.5
     - 1430.1
     - 10.8
     - 16.8
   * - trtol 20
     - -218.2
     - 1377.6
     - 5.1
     - 12.6
   * - trtol 3
     -
     - 1425.5
     -
     - 21.1
   * - trtol 1
     - -216.0
     - 1444.2
     - 13.2
     - 29.6
   * - trtol 0.3
     - -218.7
     -
     - 17.8
     -
   * - maximum step 10 ps
     - -218.6
     -
     - 125.3
     -
   * - Gear
     -
     - 1422.9
     -
     - 22.6
   * - control edges of 0.3 ns
     -
     - 1420.6
     -
     - 18.1

With trtol 20 over the whole hold of '1', one_start_mv moved from 1394.6 to 1351.8 mV for 55 s
of CPU against 86 s. No setting keeps the levels within 1 mV of the CI figures, so none was
taken, and the bench keeps ngspice's defaults. The 256 stop conditions and the saved nodes cost
nothing measurable (17.6 against 17.3 s for the three writes, with identical time points).
Note that the default step puts the worst '0' about 12 mV below the converged -218.6 mV, so
the hold of '0' starts lower than it should.

Model bench
-----------

The model bench (five runs in CI, one a corner at 85 C with nominal devices, and one more for the
well_supply_vdd_model fault) used to run the retention bench's whole measurement for its
transistor figure: the ten trip rounds and both holds of the whole array, the '1' with its 16
one-row writes. It now runs the trip search in its own session on the same deck and then two
short holds, the '0' written into every row in one access and the '1' into row 15 alone
(doc/model.rst). The holds take a 200 us step ceiling in place of the retention bench's 50 us,
because the storage nodes drift for tens of milliseconds with no edge. That moves the transistor
figure by 0.02 % at tt and 0.13 % at fs_cold.

The table gives the ``cpu_s`` of each run and its split from the session logs, in seconds. The
runs shared the machine with seven others, and the same decks took up to 40 % more or less CPU
from run to run (the floating writes are the same six runs before and after).

.. list-table:: Model bench CPU a run, seconds
   :header-rows: 1

   * - Run
     - Trip rounds
     - Holds
     - Floating writes
     - Held block runs
     - Fixtures and read sweep
     - Whole run
   * - tt before
     - 215
     - 154
     - 62
     - 20
     - 4
     - 465
   * - tt after
     - 207
     - 26
     - 40
     - 23
     - 4
     - 307
   * - fs_cold before
     - 243
     - 134
     - 75
     - 27
     - 4
     - 493
   * - fs_cold after
     - 205
     - 23
     - 36
     - 18
     - 4
     - 294

Outside the trip search a run now takes 89 to 101 s. The trip rounds are the retention bench's own
search, so the model bench takes whatever that search costs. With three rounds in place of ten
it would take some 70 s at this load, and a run about 160 to 170 s, which is still over 2 minutes
on a machine this busy.

The two block-run decks (the array with one storage net held, and floating) parse in 1.3 to 1.4 s
each, so sharing them would save under 2 s. They stay apart.
