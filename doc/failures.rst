Design failures
===============

Each entry is a failure met while designing, its cause and its fix.

Bit cell and well driver
------------------------

C_DN too small with a '0'
   The minimum drain of the write PMOS gave C_DN = 2.1 fF with a '0', below the 2.5 fF budget.
   Fixed by drawing the storage junction at 4.0 um2 and 8.4 um of p+ (Cjp 2.5 fF at 1.8 V).

Array decks too slow
   The first array bench passed ten minutes of CPU time. The sparse solver took about 78 ms an
   iteration on the whole array. Every deck with the array now sets ``.option klu``, about 70 times
   faster.

Written '0' below ground
   The well's coupling (Cjp times 0.63 V) is larger than the charge the write wordline injects, so a
   written '0' lands at -0.15 to -0.34 V. This is kept, since it adds retention margin and the
   junction stays reverse biased. The write bench lists ``zero_mv`` under ``as_printed`` so that a
   negative figure is judged as printed.

Well return measured on the power-up ramp
   ``well_return_ns`` first found the supply ramp. The measure now starts after the access edge.

Well driver shoot-through
   ``gu`` came from the level shifter's fast edge and ``gd`` from its slow one, so both output
   devices conducted for about 1.3 ns at 1.2 mA on each edge. About 2.8 pC a write went from VBB
   to VDD, and VBB drew 205 uW at tt. The shifter's pull-ups now have series devices on the
   VDD-level input, and the output gates come from cross-coupled NANDs (break-before-make).
   VBB fell to 65 uW on the schematic.

Late well return at ss_cold
   The same overlap held the pull-up on for about 1.2 ns after ``bdc_en`` fell, and BD_C was 11 to
   36 mV above VDD at the next access edge. The break-before-make drive brought it to 3 to 4 mV on
   the schematic. On the extracted array the well is 0.75 pF, and the figure is 12.6 to 16.5 mV over ten samples at ss_cold.

Late well return at ss, 1.62 V and 85 C
   The crossing run found BD_C 29.4 mV above VDD at the next access edge, against the 20 mV of
   ``well_return``. Of the 3.35 ns that the well took to come within 20 mV of VDD, 2.3 ns went by
   before the pull-down's gate fell, through six stages of 5 V devices on a 2.19 V VBB. A larger
   pull-down in the VBB well was tried first and cost VBB power past its budget at tt. The stages
   toward the return are now about twice their opposite devices, and the pull-down has its own
   n-well on BD_C, which removes its 0.57 V of body bias and lets it shrink from 100 um to 80 um.
   The write bench at ss_cold and 85 C gives 12.6 mV, and VBB is 76.2 uW at tt (schematic
   periphery, extracted array).

VBB over its budget on the extracted array
   Magic gives the well 0.75 pF (0.43 pF to substrate and the WWL poly over it) against the
   schematic's diode, and VBB rose to 80.1 uW on the power bench at tt. The pull-up went from
   40 um to 30 um, which saves its gate charge, and VBB is 76.9 uW.

Well up after the P1 edge
   At ss_cold the well came within 20 mV of VBB 3.77 ns after ``bdc_en``, or 5.34 ns after the
   access edge with ``bdc_en`` at logic_ns. That is past the P1 edge at which the WWL select may
   rise, so the order held only through the controller's and the WWL shifter's own delays. The
   pull-up's gate fell 1.75 ns after ``bdc_en``, through the shifter and six break-before-make
   stages, and the 30 um pull-up then took 2 ns to lift the 0.75 pF well. The pull-up's gate is
   now driven from a NOR of the VDD-level ``enb`` and ``gd1``, which skips the shifter and three
   stages (1.14 ns), and the pull-up went to 36 um. The well is now up 4.57 ns after the access
   edge at ss_cold. Doubling the rising stages of the old drive, or a 40 um pull-up alone, gained
   0.4 and 0.25 ns and cost 3.7 and 2.6 uW of VBB at tt (``blk_bdc``). About 1 pF more of VBB
   decoupling in the driver did not help, since the tail of the rise is the pull-up's own
   resistance into the well.

   The write bench, nominal devices at each corner with the extracted array and schematic
   periphery (``signoff sim`` of ``write``), before and after:

   =======  ===============  ===============  ==============  ===============  ================
   Corner   well up (ns)     well_gap_mv      lead on WWL     zero_mv          well_residual_mv
   =======  ===============  ===============  ==============  ===============  ================
   tt       4.14 / 3.47      14.85 / 13.80    2.26 / 2.94     -308.8 / -308.7  0.035 / 0.054
   ss_cold  5.34 / 4.57      11.41 / 10.40    2.27 / 3.04     -293.1 / -293.1  4.896 / 4.472
   ff_hot   3.71 / 3.09      17.43 / 16.42    2.34 / 2.96     -316.7 / -316.6  0.011 / 0.005
   sf_cold  5.11 / 4.42      10.65 / 9.72     2.33 / 3.03     -297.7 / -297.6  3.945 / 3.857
   fs_cold  4.88 / 4.22      12.13 / 11.36    2.54 / 3.20     -243.2 / -243.1  0.440 / 0.434
   =======  ===============  ===============  ==============  ===============  ================

   "Well up" is ``well_ready_ns``, from the access edge, and the well's head start is the time
   from there to the WWL's fall through VDD/2 (``well_lead_ns``). ``well_gap_mv`` is the figure of the
   ``well_up_at_wwl`` row. It hardly moves, because in the bench the WWL falls logic_ns after the
   P1 edge and more than 2 ns after the well is up, and most of it is the selected WWL pulling the
   well down through its own poly over the well. With the old driver at ss_cold the well was
   1 mV from VBB just before the WWL began to fall, and with the new one at ff_hot 0.3 mV (the
   same deck with BD_C and WWL15 saved). Over the ten mismatch samples of every corner,
   ``well_gap_mv`` reaches 17.47 mV before and 16.48 mV after (ff_hot), and ``zero_mv``
   -240.2 mV before and -240.6 mV after (fs_cold).

   The cost is on the power bench at tt, where VBB went from 76.9 to 77.11 uW against the 80 uW
   of ``vbb_power``, and the core from 230 to 232.6 uW, mostly the wider enable inverter on VDD
   (total 0.4735 mW). The stress bench gives 4.874 V at ff_hot and 4.389 V at ss_cold as before,
   with 2.94 V on the driver's own devices, and the disturb bench at ff_hot and 85 C gives
   31.62 mV before and 31.64 mV after. Every run is on the extracted array with the periphery
   as schematics.

WWL shifter and write driver
----------------------------

Slow latch flip
   Pull-ups of 2 um against pull-downs at L = 2 gave a 2.3 ns WWL fall at tt and 9 ns at ss_cold,
   because the pull-down holds with 4 V of gate drive. The pull-downs went to L = 4 and the
   pull-ups to 5 um.

False NVPP current from the p-well junction
   The kit's pw2dn diode card has rs = 900e-12/area. With its anode at -2.2 V, rounding draws a
   false 15 to 25 uA a copy in transient, 0.3 to 0.9 mW of false NVPP power for the 16 shifters.
   The p-well to deep n-well junction is left out of the shifter (about 8 fF a copy, beside 2 pF of
   NVPP decoupling). The deep n-well to substrate junction stays.

Subcircuit parameters broke the kit models
   A subcircuit with its own parameters made the kit FETs fail with "Undefined parameter
   swx_nrds". The blocks use fixed numbers only.

Shifter node above the 5 V limit
   The stress bench found node b of the WWL shifter at 5.02 V to NVPP at ff_hot. At select,
   ``xp2`` turns off before ``xp1`` lifts node a, so b floats and is lifted about 0.85 V above VDD
   through ``xn1``'s gate. Driving ``xp2`` from a delayed select instead left node a floating at
   deselect (2.78 V at ff_hot), and splitting ``xp2`` slowed the WWL return at sf_cold from 2.37 to
   3.13 ns. A small clamp ``xp3`` on b, gated by a late copy of the select, holds b until a has
   risen. The worst shifter device now sees 4.48 V.

Read path
---------

Wrong data on a '1' read
   The isolated RBL sample was lifted about 0.6 V when the latch fired, while VREF behind 10 kohm
   moved less, so a '1' read as '0'. VREF is now sampled through a matching switch onto its own
   node.

Slow latch
   Both sampled inputs rose together by about 0.6 V and starved the input pair (2.3 ns at tt).
   A 17 fF MOS capacitor on each sample node brought it to 0.68 ns.

Latch over budget at ss_cold
   The NOR output latch and inverter took three gate delays (1.39 ns at ss_cold). A direct output
   driver with a keeper, and a two-inverter latch clock, gave 1.05 ns.

First read wrong at ss_cold
   The first read after power-up returned all ones at ss_cold in the checkerboard and the march.
   Each column's VREF sample floated outside reads, its MOS capacitor to VDD lifted it to 1.48 V
   during the supply ramp, and 16 such nodes could not settle back through VREF's 10 kohm within
   one read. With both latch inputs near 0.6 V the PMOS pair barely conducted and the latch never
   resolved. The matching dummy beside the sample clear became a switch to VREF gated by PRE, so
   the reference sample follows VREF whenever the bitline is precharged.

P-well fault missed by the checkerboard
   The planted fault that ties the WWL shifters' p-well to VSS was meant for the checkerboard. The
   forward-biased source junctions pull NVPP toward ground through its 100 ohm, and the weaker
   wordline still writes a '0' that reads correctly at every corner, so the checkerboard passed.
   The written '0' lands at 106 to 249 mV (157 mV at tt), so the fault is aimed at written_zero.

Read bench missed the slowest read
   Its only reads right after a write had no output edge in the slow ('0') direction, and its
   bitlines had no '0' background, so the checkerboard's 6.72 ns at ss_cold was above the read
   bench's 6.62 ns. The read pattern now writes a '0' background and reads each value right after
   a write to the same word.

Read bench missed the slowest '1' read
   The checkerboard read 24 and 30 ps later than the read bench at tt and ff_hot (5.888 against
   5.864 ns, 5.642 against 5.612 ns), in its '1' reads that follow another read. When SAE falls
   at the end of a read, the latch reset pulls the 16 reference samples and VREF to about
   -0.24 V, and VREF, fed through 10 kohm, is still 26 mV low (74 mV at tt) at the next read's
   SAE. A read after a write finds it back at 100 mV. The read bench's only '1' read followed a
   write of ffff, whose write bitlines fall at the read's edge and pull every read bitline about
   0.2 V below ground through 4 fF of metal, so it had about 300 mV of margin at SAE against
   about 41 mV in the checkerboard. Each rising neighbour also lifts a '1' bitline by about 4 mV.
   The pattern now reads words e and f back to back twice with aaaa in word f, so every odd bit
   reads '1' after a read between two rising bitlines, on a background of 5555 whose '1' cells
   draw nothing from those bitlines. The 0000 read of word f right after its own write stays,
   with 15 unselected '0' cells on every odd bitline. The bench simulates 40 ns more (515 ns).
   At tt the bench now gives 5.890 ns against the checkerboard's 5.888 ns, and at ff_hot
   5.6406 ns against 5.6416 ns (both runs extracted array, schematic periphery, ``signoff sim``).
   The 1 ps left at ff_hot is the host's start time of that one checkerboard read, logged
   1 ps earlier in its clock period than the others. At ss_cold the 0000 read still sets the
   figure (6.733 ns against 6.732 ns before). At sf_cold the bench gives 6.699 ns against
   6.724 ns before and MATS+'s 6.736 ns, which is still open (see the next entry).

Read access follows the solver's time step
   Identical reads differ by more than the benches do. In MATS+ at sf_cold the '0' reads range
   from 6.666 to 6.736 ns, because the solver crosses SAE's 150 ps rise in two or three steps of
   80 to 120 ps and SAE lands up to 35 ps apart from read to read. At tt two identical '1' reads
   of the checkerboard give 5.866 and 5.888 ns. The macro decks print every 200 ps with no
   maximum step, so bench-to-bench differences of a few tens of picoseconds are within their
   time step. A 20 ps maximum over the whole 515 ns run needs about 28,000 time points, so the
   read bench now puts breakpoints around each read instead (every 10 ps over the access edge and
   every 20 ps from SAE's rise to the output edge). It reads 5.8712 and 6.7203 ns at tt and
   ss_cold against 5.8788 and 6.7233 ns with a 20 ps maximum (doc/ci_time.rst). The march,
   checker and reset benches have no breakpoints, and at trtol 3 their ss_cold reads land 46 to
   71 ps later than in CI, so the read bench is no longer their slowest read there.

Trtol 3 slows the '0' reads at ss_cold
   With ``set xtrtol=3`` and no breakpoints the read bench gave 6.7968 ns at ss_cold against
   6.7233 ns with a 20 ps maximum, while tt stayed within 2 ps. The breakpoints above bring it to
   6.7203 ns.

Written '0' follows the time step after WWL returns
   A 1 ns maximum step in the disturb bench moved its written '0' by about 4 mV (-307.66 mV
   against -311.52 mV with a 10 ps maximum at tt). The write PMOS turns off slowly in the 2 ns
   after WWL returns. A breakpoint every 200 ps over that span gives -311.79 mV. The write bench
   keeps its 100 ps ceiling, since its well return moved by 1.4 mV at ss_cold.

Stress peaks follow the time step
   With a 1 ns maximum step and the same breakpoints the stress bench's ``cell_v`` at ss_cold
   went from 4.3888 to 4.4435 V, and ``driver_v`` at tt from 2.7704 to 2.7415 V. The bench
   keeps its 50 ps ceiling. Which of the two is nearer the true peak is still open, since no run
   with a small maximum step has been made (CI gives 4.8744 V at ff_hot against 5 V).

Sense offset follows the time step
   The offset search is not converged in its time step. On tt sample 1 the latch offset is
   +1.06 mV with a 20 ps maximum step, -3.54 mV with the bench's 100 ps ceiling and -11.93 mV
   with 200 ps, and the margin 88.80, 84.20 and 75.81 mV. The search keeps its 100 ps ceiling,
   whose margin on that sample lies 4.6 mV below the 20 ps one. A converged search is still open.

March gave each cell one value
   Each word was written once and read once, so a cell stuck at its word's value passed. The
   march is now MATS+ on per-word backgrounds.

Sense bisection lost its state
   Each transient makes a new plot, so the search vectors disappeared, and ``>`` in ngspice's
   ``let`` is not a comparison (it returned its left operand). The bracket check failed, so the
   row failed rather than passed. The state is kept in variables, and the comparison uses ``gt``.

Sense hold crawled
   The 100 us hold ran at a 1 ns maximum step, because the ``tran`` step limits the maximum step.
   A 500 ns maximum step brought the whole run to 37 s at tt.

Sense cells with other junctions than the drawn cell
   The sense bench's copies of the bit cell carried 4.0 um2 and 8.4 um on the storage junction
   and 0.25 um2 and 1.6 um on every other, where the drawn cell and the array schematic have
   4.042 um2 and 8.2 um, and 0.1218 um2 and 1.42 um. They now carry the drawn sizes. Over five
   samples the worst margin went from 82.10 to 81.52 mV at tt and from 102.69 to 104.65 mV at
   ss_cold, and the offsets from -6.26 to 5.42 mV to -7.20 to 5.68 mV at tt, which is within the
   offset search's own time-step error (see above).

No noise in the sense margin
   The sense margin held the latch's offset against the signal but counted no noise. The bench
   now estimates the read's noise by ``.noise`` at two operating points and keeps 7 sigma of it
   off the margin (``sense_noise_margin``). The kT/C of the two samples is 0.64 mV at tt and
   0.56 mV at ss_cold, the latch pair 1.08 and 1.06 mV, and the sum 1.26 and 1.21 mV, so the
   noise takes 8.8 and 8.5 mV off margins of 81.5 and 104.6 mV. The first cut set the latch at
   its balanced point with outa and outb tied for the operating point. It resolved again as
   soon as the tie was opened, and at balance the pair's drains sat 36 mV under its tail, far
   from the saturated pair of a real decision. The bench holds the drains at ground instead.

March C- past the time limit
   March C- simulates 3,275 ns and ran past the default 30 minutes at ss_cold without a figure.
   Its bench entry allows 90 minutes.

Drawn array
-----------

Bitline via enclosure
   The bitlines ended 0.075 um past the top row's via, so metal 2 did not enclose it (m2.5). They
   now end farther out, and every cell has its own via landing.

Cells too far from a well tap
   With n-taps only around the edge, middle cells were up to 30 um from a tap (LU.3). A tap column
   now stands beside every group of four columns, as islands between the WWL bands joined by
   metal 2 straps.

Tap contacts over the stripes
   The tap column's contacts overlapped the stripes' contacts, and the strap vias lacked 0.085 um
   of metal 1 (licon.1 to 3, via.5a). The island contacts start clear of the stripes, and metal 1
   is widened at the vias.

Storage-node probes on the extracted array
   The write bench on the extracted array stopped at ``v(xcore.xarray.xr15c00.dn)``. The
   extracted array is flat and its nets are named ``xr15c00_dn``, and signoff translates probes
   only at a deck's top level. The generators now probe the flat names.

Retention fixture in a flat netlist
   The retention bench takes the bit cell for its leakage fixture from the simulated netlist, which
   has no ``dahwell_bitcell`` once the array is extracted. It now reads the bit cell from the
   schematic file.

Well diode against LVS
   The array schematic's well-to-substrate diode is a kit parasitic model that no drawn device
   matches. Magic already extracts the n-well's 0.43 pF to substrate, so moving the diode to the
   core would count it twice. It was dropped.

Array bench bitlines kicked by the well
   Bitlines floating on 100 Mohm were kicked to -20 mV when the well returned, which flattered the
   '1' margin of ``array_read``. The read column's own precharge device now holds them until the
   read.

Write bitline over the storage pad
   Each write bitline's metal 2 ran over the whole storage pad of its cells, 50.6 to 64.0 aF
   from WBL to the storage node in Magic's extraction. The disturb bench reads its '0' while
   the last write's bitline is still high, so this reversible kick was nearly all of its figure
   (31.6 mV at ff_hot, where 1.98 V times 64 aF over 3.9 fF is 32 mV). A metal 1 plate on VSS
   now covers the pad under WBL. It hangs from a VSS strap along each row over the pads' upper
   edge and the write drains, and the straps end on the substrate tap on the right side. RWL
   moved down to the pad's lower edge, and a local-interconnect patch under WBL, tied to the
   plate, closes the gap between the two. The cell pitch is unchanged. A plate 0.56 um wide
   under WBL alone left 38 aF, and a plate over the whole pad without the patch 18 aF.

   With the shield every cell has 8.0 aF from its WBL, and the disturb figure at ff_hot and
   85 C fell from 31.62 to 4.91 mV (``signoff sim`` of ``disturb``, extracted array, schematic
   periphery). The plate adds about 0.24 fF from the storage node to VSS and takes its coupling
   to RWL from 125 to 43 aF, so the disturb bench's written '0' rose from -328.3 to -313.7 mV.
   ``read_signal`` on the extracted array went from 100.70 to 102.63 mV at ss_cold, 101.06 to
   103.41 mV at tt and 102.67 to 104.56 mV at ff_hot. DRC in Magic and KLayout and LVS stay
   clean. The plate and straps load every line (RWL 8.3 to 13.7 fF, WBL 8.5 to 12.0 fF, RBL 8.7
   to 10.9 fF and WWL 14.2 to 16.0 fF on a middle column or row), and the read bench at ss_cold
   gives 6.721 ns against 6.7203 ns before.

Logic and benches
-----------------

Two Icarus co-simulations in one deck
   ngspice loads one Icarus simulation a process, and the second d_cosim instance crashed it. The
   testbench host and the controller share one wrapper.

Co-simulation stalled on wide ports
   The Icarus shim never returned with an output port wider than 32 bits. The wrapper splits its
   outputs into three ports of at most 32 bits.

Overlapping control edges in the core benches
   Back-to-back writes set ``ws`` low and high at one instant, and the generated PWL went back in
   time. The generator now keeps the last level set at each instant.

Control buffers held low
   With any ``.param`` defined, ngspice garbled a logical line longer than about 1,000 characters,
   and a long port list of the logic interface lost its supply connection. The interface is split
   into short subcircuits, and the co-simulation's digital nodes have short names.

Core controls late at the slow Liberty corner
   The routed controller must hand every core control over within logic_ns of the clk pin, 1.4 ns
   at the slow corner (ss, -40 C, 1.60 V). The first flow run gave -0.746 ns of setup slack, where
   ``sae_clr`` took 0.62 ns of clock tree, 1.31 ns in a set flip-flop and 0.21 ns in an output
   buffer. With ``pre`` and ``sae_clr`` held inverted in reset flip-flops and an inverter, inputs
   alone given port buffers, and clk driven by inv_4 as in the macro benches, it was -0.339 ns
   (``pre`` at 1.739 ns), and clock-tree settings gave -0.34 to -0.67 ns, because 61 flip-flops
   always got two levels of clkbuf_16.

   The controller was then rebuilt with six flip-flops on the free clock and everything else
   behind clock gates, and the stock tree was kept off every clock net (``flow/pre_cts.tcl``).
   Every figure below is from a routed ``make flow`` run (slow and fast Liberty, SPEF), the last
   row from the commit of this entry:

   =====================================================  ========  =========  ========  ==========
   Design                                                 power     setup      hold      violations
   =====================================================  ========  =========  ========  ==========
   kit dlclkp, stock tree                                 not run   -1.139 ns  0.169 ns  0
   kit dlclkp_2, no tree                                  not run   -0.621 ns  0.248 ns  0
   latch and NAND into falling-edge flip-flops            247 uW    -0.212 ns  0.159 ns  0
   the same with latch-free NOR gates for the WWLs        218 uW    -0.241 ns  0.159 ns  0
   latch, NAND and inverter into dfrtp, NOR for the WWLs  248 uW    -0.042 ns  0.168 ns  0
   the same, RWL flip-flops cleared by rs_en              243 uW    -0.060 ns  0.169 ns  0
   the same with nand2_1 in the read and data gates       not run   -0.071 ns  0.156 ns  0
   RWLs cleared by rs_en, 60 % utilisation, density 0.75  238 uW    -0.029 ns  0.168 ns  0
   the same at 70 % and 0.85                              not run   -0.038 ns  0.174 ns  0
   the same at 60 % and 0.70                              not run   -0.045 ns  0.172 ns  0
   the same at 0.75 with nand2_1 in the data gate         not run   -0.058 ns  0.164 ns  0
   RWL gate in two latched halves, 60 % and 0.75          231 uW    -0.096 ns  0.158 ns  0
   RWLs cleared by rs_en, write address on the data gate  241 uW    -0.024 ns  0.166 ns  0
   the same at density 0.80                               241 uW    -0.022 ns  0.170 ns  0
   =====================================================  ========  =========  ========  ==========

   Power is at tt by report_power (see the next entry), setup the slow corner's, hold the fast
   one's. With the stock tree every flip-flop was balanced to the gated ones by 25 clkbuf_16. The
   kit's dlclkp takes 0.35 to 0.45 ns from CLK to GCLK at the slow corner and 0.94 ns with 20
   loads, so its registers reached 2.0 ns. A NAND on the clk pin is faster, but a falling-edge
   dfrtn takes 0.1 ns longer from its clock than a dfrtp. The fifth row missed by 42 ps: the
   clk pin carries 50 fF (six flip-flops, two latches, seven gates and their wire), which inv_4
   drives in 0.21 ns, and a WWL select then takes 0.21 ns in its NOR, 0.15 ns in its inverter and
   0.87 ns in the dfrtp. Every gated path sits between 1.40 and 1.44 ns. Moving the latches, the
   write address gate and ``write_late`` behind one small buffer, with stronger NORs for the WWLs,
   gave -0.039 ns, so it was not kept.

   A RWL flip-flop's next state was ``read_start ? row : 0``, so all 16 decoders followed req, we
   and ready, and two buf_4 drove ``read_start`` to them. The flip-flops are clocked only at a read's
   P0 and P2 edges, where rs_en is low and high before the edge, so ``rs_en ? 0 : row`` gives the
   same selects from a register, and the two buffers went away. With nand2_1 in place of nand2_2
   in the read and data gates, the clk pin was 8 fF lighter and ``wwl_sel`` came at 1.409 ns, but
   ``rwl_sel`` took 1.471 ns, since a nand2_1 drives the clkinv_4 slowly. A denser placement
   shortens the clk net, and 60 % utilisation at density 0.75 gave -0.029 ns (``wwl_sel``
   1.429 ns, ``rwl_sel`` 1.425 ns, ``wdata_q`` 1.415 ns), but 70 % at 0.85 gave -0.038 ns and
   60 % at 0.70 gave -0.045 ns, so the figure moves by about 20 ps with placement alone. With
   nand2_1 in the data gate alone, the clk pin lost 4 fF and ``wwl_sel`` and ``rwl_sel`` came at
   1.388 ns, but ``wdata_q`` took 1.458 ns. The read and data gates both need their nand2_2, so
   the clk pin can only be made lighter by taking sinks off it. The write address had its own
   nand2_1 and clkinv_1 on the data gate's latch, and its four flip-flops now share the data
   gate's two branches with the write data. That gave -0.024 ns (``wdata_q`` 1.424 ns,
   ``wwl_sel`` 1.415 ns) and 241 uW, where the 3 uW over the previous design came from the
   decoders and repair buffers that the flow placed differently. Density 0.80 gave -0.022 ns at
   the same power.

   A write select made of the decoded write address and a P1 strobe from a seventh free flip-flop
   was tried in place of the 16 WWL flip-flops. It gives the same cycles, but the path from the
   write address register through its decoder and the AND is timed at every edge, and placement's
   timing repair left -1.658 ns on ``wwl_sel[0]`` (not routed). A one-hot row register on the data
   gate would add an AND after a path that is already at 1.40 ns, and 16 more flip-flop clockings
   a write, so it was not run.

   Setup is still open at -0.022 ns. A lighter clk pin, or taking the core's own clock edges from
   the controller, would close it.

Lenient read check in the logic bench
   The first bench checked a read's data whenever the latch fired, so a read that sensed a phase
   late, or never, still passed. Each read is now checked 8 ns after the edge that takes it, with
   exactly one sense in that window, and ``ready`` must be low from P0 to P2.

Controller power over its budget
   With the controller's Yosys netlist run as kit cells in the power bench, the controller drew
   284 uW at tt and the macro 0.518 mW, against 80 uW budgeted for the logic and 0.4 mW for the
   macro, and latch or kit clock gates on the request, write-data and wordline registers brought it
   to 168 to 174 uW. That netlist had no clock tree. Routed, by OpenROAD's report_power with the tt
   Liberty, the SPEF and a VCD of the final netlist under ``benches/patterns/power.txt`` at
   200 MHz (92.5 to 412.5 ns), the old controller drew 1.188 mW: 505 uW in nine clkbuf_16 and
   532 uW in 61 dfrtp on the free clock.

   The power bench counts the routed controller. It runs the flow itself, plays the same host
   pattern into the flow's gate netlist in Icarus and reads that VCD into report_power with the
   tt Liberty and the flow's SPEF, with every pin annotated. On the old controller it gave
   1,196 uW (clock tree 504.5 uW, flip-flops 533.3 uW, gates 158.4 uW), within 1 % of the
   figure above, and the power row read 1.43 mW with 235 uW from the core's rails.

   The controller's budget is now 150 uW. The rebuilt controller keeps only the six core control
   flip-flops on the free clock, with the phase read from them, and clocks the word line selects
   (set and cleared once an access), the write data and the write address only at the edges where
   they change. Its attempts and their power are in the table of the entry on late core controls.

   In the last design (241 uW: 162 uW in registers and latches, 48 uW of gates, 31 uW in the
   gated clock nets) the six free flip-flops take 62 uW, the 16 RWL flip-flops 34 uW (two
   clockings a read), the clock gates 31 uW, the write data and address 30 uW, the decoders and
   other gates 29 uW, hold and repair buffers 19 uW, the WWL flip-flops 18 uW and the two enable
   latches 17 uW. The clk pin's own net (about 50 fF, 32 uW at 200 MHz) is charged by the macro's
   clock inverter and is not in these totals. This is still open at 241 uW against 150 uW.
   Splitting the RWLs in two gated halves, each with its own latch that opens for a read of its
   half and for the clear of a half that holds a row, gave 231 uW. The second latch and the
   selects' own OR feeding it slowed every core control (``wwl_sel`` 1.496 ns, ``pre`` 1.458 ns)
   and setup fell to -0.096 ns, which the timing cannot spare.

Gated registers unknown through reset
   The power bench's first run on the rebuilt controller stopped because the RTL's write data
   stayed unknown until the first write, while the gate netlist's was 0. The host pulled
   ``rst_n`` low at time zero, and Icarus may start the controller's processes after that
   assignment, so they missed the edge. Registers on the free clock were cleared at the first
   clk edge in reset, but a gated register sees no clock in reset. The host now starts ``rst_n``
   unknown and pulls it low 10 ps later.

Routed netlist's delays lost in Icarus
   The first gate-level runs of the logic bench with the flow's SDF had every control at the clk
   edge itself. OpenSTA writes min::max triplets, and Icarus takes the missing typical value as
   zero, so the SDF is now written with typical values. Icarus also could not follow instance
   names with dots from the flattened clock gates, so their cells are instantiated at the top of
   ``dahwell_ctrl``, and it annotates no wire from or to a bus port. Those wires are left out of
   the SDF, and the bench puts each bus input's shortest driver rise and fall in front of it. With
   the input drivers left out, 499 reads failed at the slow corner, because addr then changed
   before the gated clocks of its registers arrived.

Time reversal in the gate-level co-simulation
   With the controller as kit cells, the host's Icarus process printed "time reversal" when
   ngspice stepped back across an edge that the host had already answered, and every such error
   voids the run. Passing ``ready`` to the host 1 ns late through its own bridge cleared it for
   the latch-gated netlist, but the netlist with kit clock gates still hit it 16 times, about
   0.3 ns after each access edge.

Device bypass froze a slow node
   With ``.option bypass=1`` the checkerboard deck lost a quarter of its device load and its reads
   moved by under 1 ps, but on the disturb deck the victim '0' fell by 319 mV over the 64 writes
   at ff_hot and 85 C, against 4.86 mV without it (11.6 against 4.20 mV at tt), and the write
   bench's written '0' moved by 1.5 mV at tt. A bypassed device keeps its last evaluation while its
   terminals move by less than the tolerance, which a storage node does step after step, so the
   node's current goes stale. No deck uses bypass.

Retention model
---------------

Written levels far off
   The first model put the written '0' at -540 mV against -221 mV on transistors, and the '1' at
   an impossible 6 V. The well's swing was taken as BD_C's peak, the overshoot when all 16 WWLs
   rise together, and the '1' injection run moved DC sources with ``alter``, which left it in a
   wrong state. The swing is now BD_C just before the return less BD_C 10 ns after it, from the
   hold's own waveform, and the injection runs drive the storage net with the hold's own WWL and
   BD_C edges through PWL sources. The '0' is -320 mV against -309 mV from the write bench at tt.

Model bench named like its package
   ``benches/model.py`` was imported in place of the ``model`` package when the bench ran. The
   bench is now ``benches/model_bench.py``.

Write drivers on a source in series with VDD
   The one-session retention deck first fed each write driver from a 0 V PWL source in series
   with VDD, so that a trip round could lower it. In the hold of '1' every 50 us step then failed
   to converge, and the step fell back to 6.25 us each time (10,186 Newton iterations for one
   write and a 2 ms hold, against 1,214 on the old hold deck). The run passed its 12 minutes. Each
   supply is now a grounded source with VDD's own ramp, which gives 1,215 iterations.

Written levels follow the time step
   The written '0' and '1' move by 10 to 60 mV with ngspice's trtol, the integration method or
   the control edges, because the WWL shifter's rising edge is not resolved at the default step.
   At tt, sample 1, the hold of '0' starts at -230.5 mV by default and at -218.6 mV with a 10 ps
   maximum step (doc/ci_time.rst). Still open: a converged write costs more CPU than CI has.

Trip levels out of reach of the write driver
   The trip search wrote each level through the column's own write driver, with the driver's
   supply pin lowered to the level and the data at '1'. The driver's output PMOS then has a gate
   drive equal to the level, so at ss and 85 C a 0.5 V supply brings a 12 fF WBL to only 0.28 V
   in 20 ns, while 0.7 V and above are reached (a one-off run of the driver alone). At ss_cold
   and sf_cold, storage levels between about 320 and 430 mV were therefore hard to write, and
   where a column's trip fell there its bisection ended on a band of up to 132 mV (sf_cold) in
   place of 1 to 2 mV. Levels below 0.45 VDD are now written as a '0' through the driver's NMOS,
   with its VSS pin raised to the level on a bench source of its own. At VDD/2 the NMOS path fell
   short at fs_cold instead, where one column's stored level stopped rising near 615 mV.

Latch decision follows the time step
   With the trip rounds' 0.5 ns ceiling the solver took steps of about 100 ps while the latch
   fired, and the read's data moved by up to 40 mV of sample difference. At tt sample 1 column 10
   read '1', '0', '1' at 750, 758 and 780 mV. Every trip round after the first now has a
   breakpoint every 20 ps over the latch's firing, which gives '0', '0', '1' there and moves the
   sample difference by under 0.1 mV.

First trip round read among other neighbours
   In the first round the 16 columns hold levels from 0 to VDD, and a column's sample difference
   at one level differs from the later rounds, where every column sits near its own trip. At tt
   sample 2 column 8 read '1' at 690.1 mV in the first round and '0' at 699.2 mV later, which
   made a band of 19.3 mV. The pair now comes from the reads after the first round.

Trip moves with the other columns' levels
   The same column's trip, on the same draw, came out up to 38 mV apart between trip searches
   that visit different levels (column 4 at tt sample 1, 773.4 against 735.0 mV), although its
   sample difference and the reference are the same to 0.1 mV. The latch's decision depends on
   what the other 15 latches firing beside it do. Still open: the worst cell's limit carries this,
   and ``worst_us`` at tt sample 1 went from 18,512 to 17,677 us with the search alone.

One raised well for every row of the '1' hold
   Pulsing all 16 rows' WWLs under one raised well put row 15's '1' 2.7 to 3.3 mV higher than
   16 separate accesses at fs_cold sample 1, and rows 0 to 14 within 0.01 mV. Row 15 now takes
   its own access after the well's return, as before, which brings every cell within 0.11 mV.

Hold stopped at once
   A planted fault that leaves the written level past the trip point made the retention hold
   stop before its first sample, and the measure failed with "no sample". The hold now reads its
   level at its last sample, and the model bench prints no error figure for it, so the row fails
   as not measured.

Mismatch law too shallow for a low threshold
   At fs_cold, 85 C the '0' leaks 309 fA at -142 mV, and most of it flows through the write
   device's channel. The model scaled the leakage by exp(slope dVt) with one slope from a
   +50 mV WWL nudge (11.9 per volt), the flat side, where a real threshold shift of -100 mV on the
   one-cell fixture gives 16 per volt. The model's 1 ppm point read 3,256 us. The law is now a
   table of ln I from a WWL sweep over +-120 mV, it meets the shifted device within 2.6 % at
   -100 mV, and its spread of ln I meets 500 mismatch draws of the fixture within 0.6 %. The 1 ppm
   point is 2,185 us (model run at fs_cold, extracted array).

Model's '0' written into one row
   The model wrote its '0' into the target row alone, where the retention hold writes all 16 rows
   in one access, so the model's '0' held from -226.6 mV against -130.5 mV on transistors at
   fs_cold and its retention read 12.6 % long. The 16 WWLs rising together kick the write bitline
   through the write devices. The model's write now raises every row's WWL and drives the
   bitlines through 16 write drivers, which puts the '0' at -142.0 mV and the error at 2.4 % (1.5 %
   at tt; model runs, extracted array).

Read device counted twice in the population
   The model's population held each cell at its column's trip less the 150 mV read margin, which
   already covers a held cell's own read device, and then drew a read-device offset on top. The
   latch's spread was left out, and the written level's slope came from one +50 mV WWL nudge. Each
   cell is now held at its column's trip without the margin, with the read device's and the
   latch's offsets drawn (the latch pair's sigma from the kit's mismatch coefficient, referred to
   the storage node through the read device's d ln I/dV), and the slope comes from nudges of
   -50 and +50 mV. retention_p1 rose by 17 to 43 % over the corners, from 3,981 to 5,268 us at
   fs_cold (model runs at 85 C, extracted array).

Core power
----------

Interface buffers larger than their loads
   The power breakdown at tt (``make power-breakdown``) gave the interface buffers and clock gate
   24.4 uW and the 48 bus buffers 7.9 uW of the core's 235.2 uW. The latch clock, read select,
   precharge and write select each had a buf_8 for 25 to 45 fF of gate, and every bus bit a buf_4,
   most of them for about 3 fF. A buffer's own output and inner stage switch on every edge.

   The first cut gave sae, rs, pre and ws a buf_4, the write data a buf_1 and both row selects a
   buf_2. VDD fell from 145.3 to 135.4 uW and read access at ss_cold went from 6.732 to 6.685 ns,
   but the sense bench at sf_cold without mismatch lost 7.8 mV of its '1' margin (106.9 to
   99.1 mV). The slower rs and sae edges kicked the '1' bitline less far below ground (-34.0 to
   -12.7 mV at the latch) and lifted the reference sample by 8 mV. A buf_4 on pre alone took
   1.2 mV off the '0' margin, and a buf_2 on the RWL select 0.1 mV off the '0' bitline, so the
   read path keeps its buffers. Only the write path changed: ws has a buf_4, the write data a
   buf_1 and the WWL selects a buf_2. With five mismatch samples the first cut's worst margin read
   63.4 mV against 75.6 mV, but the draws had moved with the changed devices (the first sample's
   offset went from -11.2 to +13.6 mV), so the comparisons above are nominal runs.

   On the power bench at tt, VDD went from 145.35 to 140.08 uW and the core from 235.24 to
   229.87 uW (VBB 76.17 to 76.07 uW, NVPP 13.72 uW both times). The breakdown puts the saving in
   the write-data buffers (4.9 to 1.7 uW), the interface (24.4 to 23.2 uW), the WWL selects (1.9 to
   1.4 uW) and the write drivers (15.0 to 14.6 uW). Read access at ss_cold is 6.732 ns as before.
   Without mismatch, the written '0' moved from -293.15 to -293.13 mV at ss_cold and from -243.19
   to -243.18 mV at fs_cold, and the well's return from 4.883 to 4.896 mV at ss_cold and from 0.464
   to 0.440 mV at fs_cold, changes of at most 0.03 mV. Every run is on the
   extracted array with the periphery as schematics.

RWL held past the sample
   The RWL drivers draw 1.50 pJ a read at tt, where their line's own C V^2 is about 0.07 pJ. The
   rest is the word's read current, which flows from the RWL through each '0' cell and on
   through the column's unselected '0' cells into their grounded RWLs until the RWL falls in P2.
   The bitline is sampled when rs falls, just after the P1 edge, but the breakdown puts 0.57 pJ in
   P1 and 0.11 pJ in P2, so up to 0.68 pJ a read (about 17 uW) buys nothing. Ending ``rwl_sel``
   with ``rs`` is a change to the sequencer's phase table and is still open.
