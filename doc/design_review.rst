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
     - A ``make crossings`` target.
     - Not built yet.
   * - S1
     - The drawn array has no configuration that runs DRC, LVS and extraction, so a schematic array
       would pass rows that need the extracted one.
     - blocks read_access, retention
     - A kind analog configuration for ``dahwell_array``, with ``read`` and ``retention`` including
       the netlist extracted in the same run.
     - Not built yet (layout).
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
