Design review
=============

The plan was reviewed before design work by readers who had only the specification, the locked
limits and the plan, and again later on the port behaviour and the logic timing. Each row below is
a case that failed on the plan as written, the fix taken, and the run that covers it. No limit was
eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ``sae`` launched from a flip-flop and a buffer put ``rdata`` near 9 to 10 ns at ss_cold.
     - blocks read_access
     - ``sae`` and ``rs`` come from ``clk`` through the kit clock gate, and the co-simulated logic is
       delayed by the corner's ``logic_ns``.
     - ``read`` at all five corners; flow slack once the flow exists.
   * - R2
     - Retention arithmetic 1,000 times off, and the junction's temperature law misread, so a hold
       sized from it ends before any node crosses.
     - blocks retention
     - Leakage budget of 10 pA into a '0'. Holds run with a large step to the first crossing.
     - ``retention`` at every corner, printing the leakage current.
   * - R3
     - ngspice's default gmin (1e-12 S) would add about 2 pA across each junction.
     - margin, stretch row
     - ``gmin=1e-15`` in the configuration's ``[spice] options``.
     - ``retention`` at tt prints the leakage with gmin at 1e-15 and 5e-16.
   * - R4
     - A stored '0' bootstraps with RWL when the read gate dominates C_DN, starving the read at
       sf_cold.
     - blocks read_access
     - C_DN is mostly the storage junction (4.0 um2 of p+). The read PMOS is 0.42/0.5 and alpha is
       0.08.
     - ``read`` and ``checker`` at sf_cold.
   * - R5
     - C_DN depends on the stored level, and the returning well pulls a '1' down too.
     - model agreement, '1' margin
     - The write bench prints the written '1' beside the '0'. The model will take C_DN against
       level for each value.
     - ``write`` at every corner; the model is not built yet.
   * - R6
     - The written-'0' charge balance did not close at ff_hot.
     - margin on written_zero
     - Cjp of 2.5 fF, far above the injected charge, so the '0' lands below ground.
     - ``write`` at five corners with ten samples.
   * - R7
     - A well driver sized for 0.4 pF returns the well after the next access starts.
     - timing margin
     - 1 pF budget, pull-down sized at sf_cold.
     - ``write`` prints the well's return time at every corner; ``march`` runs back-to-back.
   * - R8
     - The well driver's gate drive was left out of the power budget.
     - margin on power
     - 80 uW for the well driver.
     - ``power`` prints each rail's share.
   * - R9
     - The planted well-path fault moved no figure of the model.
     - fault requirement
     - The model will measure the well's real swing and print its written '0'.
     - A second fault entry once the model exists.
   * - R10
     - An asynchronous reset in a write breaks the order rules.
     - robustness
     - The word being written is undefined after such a reset. Every other word keeps its data.
     - ``reset`` at tt (row ``reset_recovery``); the logic bench once it exists.
   * - R11
     - CI time under-counted.
     - CI limit
     - Faults aim at short rows, holds stop at the first crossing, every deck runs KLU.
     - The README lists each bench's CPU time.
   * - R12
     - The crossings outside CI were not planned.
     - process gap
     - A ``make crossings`` target runs each block's shortest bench at the crossings and the
       power-up orders.
     - ``make crossings``, recorded in doc/crossings.rst.
   * - S1
     - The drawn array has no configuration that runs DRC, LVS and extraction, so a schematic array
       would pass rows that need the extracted one.
     - blocks read_access, retention
     - The array is drawn, and ``signoff/dahwell_array.toml`` (kind analog) runs DRC, LVS and
       extraction. Every bench of ``signoff/dahwell.toml`` simulates the extracted array.
     - ``signoff run`` on both configurations in CI.
   * - S2
     - A gated clock is high only while ``clk`` is, so a gated ``rs`` ends at 2.5 ns and a gated
       ``sae`` pulses twice.
     - blocks read_access
     - The gated P1 pulse sets a latch that ``sae_clr`` clears in P3. ``rs`` is a level registered at
       the access edge and forced low by ``sae``.
     - ``read`` and ``checker`` at every corner, with the gates as transistors.
   * - S3
     - ``ready`` low in standby leaves a user that waits for it waiting forever.
     - port behaviour
     - ``ready`` is high in standby and in P3. An access starts at a rising edge with ``req`` and
       ``ready`` both high.
     - Every macro bench: the host waits for ``ready`` before each request, the first one included.
   * - S4
     - ``logic_ns`` leaves out the clock tree, so RWL could rise later than any bench shows.
     - blocks read_access
     - The decoded selects are registered, so no gate follows a flip-flop. The SDC will constrain
       from the ``clk`` pin with propagated clocks.
     - Flow slack rows once the flow exists.
   * - S5
     - The well driver's output pair conducted together for about 1.3 ns on each edge, so VBB drew
       205 uW at tt against the well driver's 80 uW.
     - costs power margin
     - Break-before-make drive of the output pair from cross-coupled NANDs, and a level shifter
       whose pull-ups are cut off by the VDD-level input. The pull-up went to 30 um once the
       extracted well was known.
     - Project row ``vbb_power`` (``power.vbb_uw`` at most 80 uW at tt); ``blk_bdc``.
   * - S6
     - BD_C was still 36 mV above VDD at the next access edge at ss_cold, so a read after a write
       started on a settling well.
     - costs read margin after a write
     - The same break-before-make drive releases the pull-up before the pull-down turns on.
     - Project row ``well_return`` (``write.well_residual_mv`` at most 20 mV at every corner).
   * - S7
     - The read bench missed the slowest read. A '0' read right after a write to the same word, with
       15 unselected '0' cells on each bitline, took 6.73 ns at ss_cold against the bench's
       6.62 ns.
     - under-reports read_access
     - The read pattern writes a '0' background and reads each value right after a write to the
       same word. ``rdata.py`` prints the worst '0' and '1' access apart.
     - ``read_access`` at every corner, on the extracted array.
   * - S8
     - The WWL shifters were counted at 48 uW against 30 uW.
     - costs power margin
     - None needed. The 48 uW assumes a write every 20 ns. At the power bench's rate of one write
       every 40 ns they take 23 uW at tt, of which about a third is the WWL load and about 40% the
       swing of the latch nodes through the long hold devices.
     - ``blk_wwl`` (``shifter_alt_uw``) and ``power.nvpp_uw``.
   * - S9
     - The sense offset was untrimmed and not measured, so the margin that VREF = 0.1 V leaves was
       unknown.
     - margin unknown
     - ``benches/sense.sp`` finds the read column's input-referred offset by bisection in one run
       and prints the margin on the worst '1' and the slowest '0' bitline after a 100 us hold.
     - Project row ``sense_margin`` at every corner with 5 samples; ``make sense`` with 20 samples
       at tt and ss_cold.
   * - S10
     - The march wrote each word once with one value, so a cell stuck at the value its word held
       passed ``function_corners``.
     - function coverage
     - MATS+ on per-word backgrounds: every cell is written and read with both values, and the
       words are visited in both address orders.
     - ``function_typical`` and ``function_corners``; ``make march-c`` runs March C- at tt and
       ss_cold.
   * - S11
     - The char decks named the kit by an absolute path, and ``make sim`` ran for ten minutes
       without a word.
     - build breaks elsewhere
     - The decks include a file that make writes from ``PDK_ROOT``. ``make sim`` says what it runs
       and how long it takes.
     - ``make char``.
   * - S12
     - Node b of the WWL shifter reached 5.02 V to NVPP at ff_hot, because it floated at select and
       was lifted through the hold device's gate.
     - blocks the 5 V device limit
     - A small clamp on b, gated by a late copy of the select, holds b until a has risen.
     - Project row ``device_stress`` (``stress.worst_v`` at most 5.0 V at every corner).
   * - S13
     - The array schematic's well diode is a kit parasitic model that LVS would look for in the
       layout, and moving it to the core would count the well twice.
     - blocks lvs
     - The diode is dropped. Magic extracts the n-well's 0.43 pF to substrate.
     - lvs in ``signoff/dahwell_array.toml``; ``write`` (``well_return``).
   * - S14
     - Extracted, the write bitline's metal 2 over the storage pad (0.064 fF) kicks an unselected
       '0' by about 30 mV while WBL is high at ff_hot and 85 C.
     - costs disturb margin
     - None yet. The disturb bench samples the '0' before ``ws`` falls, so the figure includes the
       kick.
     - ``disturb`` at every corner, 85 C.
   * - T1
     - Routed, the controller drew 1.19 mW at tt (nine clkbuf_16 and 61 flip-flops on the free
       200 MHz clock), three times the macro's power row, while the power bench counted none of it.
     - fails power once the logic counts
     - The ``power`` bench adds the routed controller by report_power on its own flow run, with a
       VCD of the gate netlist under the bench's own traffic. The controller was rebuilt with six
       flip-flops on the free clock, the selects and write data behind clock gates of kit cells,
       and no clock tree: 241 uW. The core's write-path buffers were sized to their loads (235 to
       230 uW). The row is still open at 0.471 mW.
     - ``power`` (``power.total_mw`` with its printed shares); ``flow_gate_bench`` for stray
       wordline pulses on the routed netlist.
   * - T2
     - The core controls arrived 1.59 to 1.74 ns after clk at the slow corner, against 1.4 ns.
     - fails flow_setup_slack
     - The same rebuild: no tree on any clock net, one gate between the clk pin and every gated
       register. Setup is -0.022 ns, still open.
     - ``flow_setup_slack`` and ``flow_hold_slack``; ``flow_gate_bench`` runs the logic bench on the
       routed netlist with the slow and fast SDF.
   * - T3
     - The model scaled leakage by exp(slope dVt) with the slope from a +50 mV nudge of WWL, the
       low-leakage side. At fs_cold the '0' leaks mostly through the write device's channel, so the
       model's 1 ppm and first percentile read long, and it wrote its '0' into one row where the
       hold writes all 16.
     - model tail optimistic
     - The leakage law is a table of ln I against the write device's offset from a WWL sweep over
       6.5 sigma each way. The model writes its '0' into every row through the write drivers, as
       the hold does. The model bench draws 500 copies of the one-cell fixture with the kit's
       mismatch, and the spread of ln I must match the law's within 10 %. It prints the 10th, 50th
       and 90th percentile of the worst cell of a 256-cell array.
     - ``model_spread`` and ``model_agreement`` at every corner; ``tests/test_model.py`` holds
       the law within 10 % of a real threshold shift at -100 mV (fs_cold fixture).
   * - T4
     - The trip search and the hold were parsed apart and drew different mismatch, and the trip
       was one column's coarse reading, so the held cells' own read devices never entered the
       figure.
     - retention optimistic
     - One ngspice session runs the trip search and both holds. Every column's trip is bisected
       in nine rounds after a coarse one. Every cell is held to its own column's trip less
       150 mV, the largest move of a cell's trip about its column's over every word of four
       arrays at tt and ss_cold (doc/retention.rst).
     - ``retention`` at every corner with ten samples; ``retention_words`` (outside CI) for the
       margin.
   * - T5 (well)
     - The well rise took 3.68 ns at ss_cold, so with the controller's 1.4 ns it reached VBB
       about 5.1 ns after the access edge, after the P1 edge at which the selected WWL starts to
       fall.
     - costs written_zero margin
     - The pull-up's gate is driven from a NOR of the VDD-level enable, skipping the shifter, and
       the pull-up went from 30 to 36 um. The well is within 20 mV of VBB 4.57 ns after the edge
       at ss_cold, about 0.4 ns before the P1 edge. VBB stays under its 80 uW at tt.
     - ``well_up_at_wwl`` (BD_C's distance from VBB as the selected WWL crosses VDD/2, at every
       corner with ten samples), ``vbb_power`` and ``device_stress``.
   * - T5 (bitlines)
     - ``ws`` and the write data change at the access edge, 3.4 to 4.4 ns before the well reaches
       VBB, so the unselected cells never see their bitlines move under the reverse body bias that
       the datasheet credited for holding them off.
     - claim not met by the sequence
     - The claim is dropped. The unselected write devices are held off by their wordlines at VDD,
       and the well's bias helps for the rest of the write. The sequence is unchanged, so
       written_zero and disturb keep their figures.
     - ``disturb`` (64 write-'1' cycles on an unselected '0', every corner at 85 C).
   * - T6
     - The write bitline's metal 2 passed over the storage pad (0.064 fF), about 32 mV of the
       31.6 mV disturb figure at ff_hot.
     - halves the disturb margin
     - A metal 1 plate on VSS covers the pad under WBL, and RWL moved to the pad's lower edge.
       WBL to its storage node is 8 aF against 51 to 64 aF, at the same cell pitch. Disturb at
       ff_hot, 85 C, went from 31.6 to 4.9 mV.
     - ``disturb`` at every corner; DRC (Magic, KLayout) and LVS of ``dahwell_array``.
   * - T7
     - .ci/run installed neither numpy nor matplotlib, which the model bench and the plot tests
       import, so CI stopped on a fresh machine.
     - blocks CI on a new machine
     - .ci/run installs every third-party module the project imports, and prints the time of
       every bench run, its wall time and its CPU. The planted faults now name typical-only rows
       and cost one run each, and the macro and disturb decks run at trtol 3 with a 1 ns maximum
       step (with breakpoints where the figures need them), shown not to move their rows'
       figures in doc/ci_time.rst. The retention bench is not cut yet, so ci:time stays pending.
     - A clean-clone .ci/run with an empty HOME and an empty venv's python3 first on PATH, whose
       printed times are in the README.
   * - T8
     - The sense path had no noise estimate, and sense.sp's cells carried other junction sizes
       than the drawn cell.
     - margin unproven
     - The sense bench runs ``.noise`` at two operating points: the sample capacitors as the read
       select opens (their kT/C and the bitline's devices), and the latch pair with its drains
       held as a decision starts. 7 sigma of the sum comes off the margin. The cells carry the
       drawn junction sizes. About 1.2 mV rms at tt and ss_cold.
     - ``sense_noise_margin`` at every corner.
   * - U4
     - CI took 483 CPU-minutes on one 8-core machine and 964 on a slower one, past its
       120 minutes there and on any two-core machine. The trip search bisected every column in
       ten rounds at a 0.5 ns step, finer than the latch's decision was resolved.
     - blocks landings on a slower or two-core machine
     - Each column's trip comes from its sample difference and its latch decisions in six to
       eight rounds of 40 ns with one clock pulse and 20 ps breakpoints over the latch, low levels
       are written through the driver's NMOS, and the hold of '1' pulses rows 0 to 14 under one
       raised well. The march is MATS at trtol 7, the core decks lose quiet time and unread
       breakpoints, and the model bench holds the array in a session of its own. The budget of
       180 CPU-minutes is not reached yet (doc/ci_time.rst, ``ci:time`` in signoff/pending).
     - CI's printed time, and the run pinned to two cores in doc/ci_time.rst.
   * - U5
     - The model's population drew each cell's read-device offset on top of a limit that already
       carried the 150 mV read margin for it, left out the latch's spread, and took the written
       level's slope from one +50 mV shift.
     - retention_p1 and the 1 ppm figure read short
     - Each cell is held at its column's trip without the margin, with the read device's and the
       latch's offsets drawn, and the slope comes from shifts of -50 and +50 mV. retention_p1 at
       fs_cold went from 3,981 to 5,268 us (doc/model.rst).
     - ``model_spread`` and ``model_agreement`` at every corner; the model's percentiles against
       the retention bench's samples in doc/model.rst.
   * - U6
     - Standby VDD was read 90 ns after the last ramp, with ``rdata`` at all ones, its lowest-draw word.
     - standby figures a fifth to a quarter low
     - A window 1.1 to 1.3 us at a 2 ns step; the bench counts ``rdata``'s ones.
     - ``powerup``, doc/crossings.rst.
