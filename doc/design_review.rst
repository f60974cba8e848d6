Design review findings
======================

The plan was reviewed once before any design work, and its fourteen findings
are kept here with the test or run that now covers each. A row whose cover
belongs to a later part of the plan says *not yet covered*, and its item
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - pdngen's followpins treats an R0 ``aglet_dbl`` row as a unithd row and
       puts VDD on its upper edge, where the unithd rows carry VSS, so the
       routed block shorts the supplies.
     - high
     - The met1 rails are drawn from the unithd rows only.
     - ``block/flow/pdn_pre.tcl`` (the flow's PRE_PDN_TCL) sets the
       aglet_dbl rows aside while the platform's own pdn.tcl and pdngen draw
       the followpins, and ``block/flow/pdn_post.tcl`` restores them and
       runs ``check_power_grid``, which ``make block`` runs again on the
       routed database. signoff's routed check passes LVS of the block
       (``signoff run signoff/aglet.toml``). Without the hook, followpins
       would take the first aglet_dbl row's upper edge at y = 10.88 um as a
       VDD rail, where the unithd rows put VSS. That follows from the row
       geometry and is not a committed run.
   * - R2
     - Comparing Magic types in the round trip fails a correct cell, because
       Magic keeps one type per point and splits metal1 around each viali.
       Magic's via1 is 0.26 um, not the 0.15 um cut.
     - high
     - Compare per GDS layer after expanding every type through
       ``aglet/layers.py``. via1 is 0.26 um in .mag and makes a centred
       0.15 um cut in GDS.
     - The via1 half: ``tests/test_writers.py::test_via1_makes_a_centred_cut``.
       The comparison half: ``tests/test_roundtrip.py``, where a metal1 rail
       over its viali passes and a 5 nm move of one poly rectangle fails.
   * - R3
     - Dropping one inverter from an odd delay chain turns the pulse into a
       near-level of nanoseconds, which a pulse row with only a floor of 1.25
       accepts. A shorter chain of the right polarity can pass as well.
     - high
     - A delay stage is one inverter pair, the pulse row is bounded from 1.25
       to 2.0, and the patched cell is run at ss before the fault is
       committed.
     - The ``[[fault]]`` entry ``plat_1_short_delay`` of ``signoff/aglet.toml``
       (``tests/faults/plat_1_short_delay.patch``) removes the one delay
       stage of ``aglet_plat_1`` from its generator and its CDL. At ss the
       patched cell's pulse at p peaks at 0.039 V (0.01 ns CLK slew) and
       0.294 V (1.0 ns), so the pulse bench prints a ratio of 0 at both,
       against 1.64 and 1.67 for the drawn cell, and signoff's faults check
       reports it caught by spec:pulse_plat_1 (CI run at ed81749). One stage
       is drawn because with two the cell one stage short read 1.44 on the
       schematic and would pass (``doc/plat_1_sizing.md``).
       ``tests/test_pulse_bench.py`` runs the patched schematic too.
   * - R4
     - The planted fault has no build that regenerates only the patched cell,
       so signoff extracts the clean layout, or a nested ``make`` re-runs
       signoff and times out.
     - high
     - ``make cell CELL=name`` rebuilds one cell's layout and LEF. The patch
       changes the generator and the CDL together.
     - The fault entry ``plat_1_short_delay`` builds with
       ``make cell CELL=aglet_plat_1``, and its patch changes
       ``aglet/cells/aglet_plat_1.py`` (``STAGES``) and
       ``cells/aglet_plat_1.cdl`` together, so signoff's LVS of the patched
       copy matches (20 devices).
   * - R5
     - Eleven bisection rounds a search and 36 searches a cell and corner, at
       about 6 s of model loading per ngspice process, need over 19 minutes
       of CI on 2 cores against 12 planned.
     - high
     - All searches of a cell and corner run in one ngspice process with a
       control loop, brackets start from the neighbouring point, and a cell
       and corner uses at most four processes.
     - Each cell and corner takes three processes: delay, constraint and
       leakage. The constraint deck runs all 48 searches on one copy in a
       control loop, each from its neighbouring table point
       (``tests/test_characterise.py``). One cell at two corners took 129 s
       on 2 cores (``doc/characterisation.md``), which projects to 17 minutes
       for eight cells, over the 12 planned, and stands in
       ``signoff/pending``.
   * - R6
     - ``aglet_tspcffr_1`` had no RESET_B capacitance, clear arc, recovery or
       removal, so signoff's liberty check fails. Releasing RESET_B with CLK
       high after a captured 1 can raise Q without a clock edge.
     - high
     - Characterise RESET_B fully and test its release in both CLK phases.
     - Not yet covered: ``aglet_tspcffr_1`` is not drawn.
   * - R7
     - li1 crossing under the middle rail on the first or last track lies
       0.145 um from a kit neighbour's li1 rail (y = 2.635 to 2.805 um),
       under li.3 (0.17 um).
     - medium
     - li1 between y = 2.465 and 2.975 um keeps 0.17 um from both side
       edges.
     - ``tests/test_template.py`` (cases at 0.165 and 0.17 um from each edge,
       and every generated cell), and signoff's abutment check.
   * - R8
     - The retention bench held D constant. With D changed after the last
       edge a floating node can fail in 0.4 us where the bench reported about
       100 us.
     - medium
     - Stall cases with D changed just after the last edge, and a C dV / I
       check on the worst case.
     - ``benches/retention_tspcff_1.sp`` changes D just after the last edge
       in both CLK phases, and that case is the worst: 40.31 us at tt,
       155.37 us at ss and 4.07 us at ff, 125 C. ``tests/test_retention_bench.py`` compares it
       with C dV / I at tt (35.0 us, a ratio of 1.15).
   * - R9
     - The output word, ``word_valid`` and ``crc_ok`` had no reset, so Icarus
       shows X until the first frame ends and the cycle-by-cycle comparison
       fails on every seed.
     - medium
     - ``word_valid`` and ``crc_ok`` on reset flip-flops, ``word`` and
       ``crc_ok`` undefined in the model until the first ``word_valid``, and
       any later X is a mismatch.
     - ``block/run_rtl.py`` compares every cycle of seed 9 (6784 cycles,
       227 complete frames) with ``block/model.py``, on the RTL and on the routed
       netlist with the SDF of each corner, and counts an X or Z where the
       model gives a value as a mismatch (``make block``).
       ``tests/test_block_rtl.py`` covers the runner.
   * - R10
     - Datasheets read signoff's spec table but were built before the run,
       which empties its folder first.
     - medium
     - Datasheets are written after the run from ``report.json``, name the
       run, and stay out of ``[[rebuilt]]``.
     - ``make datasheets`` (``aglet/datasheet.py``) runs after ``make`` and
       reads the run's ``report.json``, its ``spec/values.csv`` and the
       benches' logs. It refuses a report whose verdict is not PASS or OPEN
       and any input that changed since the run read it, and each datasheet
       names the commit and command of its run. ``make check`` ends with
       ``make datasheets-check``, which writes the datasheets again from CI's
       own run and fails on a figure more than 1% from a committed one.
       ``tests/test_datasheet.py`` covers a PARTIAL report, a missing
       section, figure or cell, and the 1% bound both ways.
   * - R11
     - The shipped ``dfxtp_1`` netlist has no parasitics, so extracted cells
       compared with it look far worse than they are.
     - medium
     - Add ``dfxtp_1`` extracted by ``signoff extract`` and base every claim
       on that column.
     - The bench ``energy_dfxtp_1`` prints the shipped and the extracted
       figures, and ``doc/energy.md`` compares ``aglet_tspcff_1`` with the
       extracted ones.
   * - R12
     - ``aglet_plat_1`` drives four gates from CLK and switches five internal
       nodes a cycle, about 34 fJ against 21 fJ for ``dfxtp_1``.
     - medium
     - The cell table says four gates, the datasheet states the loss, and the
       least-energy claim rests on the shared cells.
     - The energy bench ``energy_plat_1`` on the extracted cell: 75.96,
       86.90 and 97.51 fJ a cycle at tt at activity 0, 0.5 and 1, against
       48.70, 70.07 and 91.39 fJ for the extracted dfxtp_1 (CI run at
       ed81749, ``doc/energy.md``). The generator's six nodes switch every
       cycle. ``doc/plat_1_sizing.md`` states the loss, and the datasheet
       will too.
   * - R13
     - The shift register's clock-to-Q (about 70 ps) is shorter than the
       pulsed latches' transparency (to about 130 ps), so the word paths miss
       hold by about 60 ps plus skew, and hold buffers may eat the saving.
     - medium
     - The word loads through a mux2, and hold buffers are counted in the
       hold bench and the block's energy.
     - Replaced by R16: the clock gates keep the shift register still on
       the edge that loads the word. The output word is still on
       ``sky130_fd_sc_hd__dfxtp_1`` stand-ins, and the block's least hold
       slack, on the shift register's own chain, is 0.056 ns at tt
       (``block/timing.py``). ``make block-energy`` is not built.
   * - R14
     - Magic's DRC of the re-read copy can read zero in the default fast
       style, or when counted before ``drc catchup``.
     - low
     - Set ``drc(full)``, count after ``drc catchup`` with the cell loaded,
       and fail on a wrong style or an empty cell.
     - ``tests/test_roundtrip.py``: li1 spaced 0.16 um gives a DRC count
       above zero, 0.17 um gives zero, and ``drc(fast)``, an unknown style,
       an unread count and an empty cell fail.

Second review
-------------

A second reading of the plan gave four more cases. Cases 1 and 3 were run in
scratch ngspice decks on the netlist that ``signoff extract`` writes for
``aglet_tspcff_1``, at tt and 125 C only. Case 2 was run on the schematic and,
through its bench, on the extracted layout at tt and ss. Case 4 concerns the
block, which was not built at that reading, and was checked by reading the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - Case
     - Failing case
     - Outcome
     - Fix and cover
   * - 1
     - The block keeps control state on dynamic nodes, and the port table
       gives no limit on stopping clk. A 10 us stop could let the counter or
       ``crc_ok`` drift, and the block could load ``word`` with no frame sent.
     - Holds for the plan: the limit is real, though longer than 10 us for
       ``aglet_tspcff_1`` at tt and ss. Its retention bench at 125 C holds 40.31 us at tt
       and 155.37 us at ss in its worst case (CLK high, Q at 1, D changed just
       after the edge), and 273.83 us at tt with CLK low and Q at 0.
     - ``doc/deser.md`` states the rule of the plan's port table (a stop
       plus the 8.5 gated periods within S, and rst_n before the first rising
       edge after a longer stop) with S from that bench, now 4.07 us, set by
       the ff corner, where a 10 us stop does break it. The counter still
       runs on ``sky130_fd_sc_hd__dfrtp_1`` stand-ins, because
       ``aglet_tspcffr_1`` is not drawn, and that cell stands in
       ``signoff/pending``.
   * - 2
     - With D = Q = 0 the rising CLK edge lets stage 3 conduct while the
       precharged node is still high, so Q can pulse 0-1-0, and no capture,
       retention or energy figure sees it.
     - Holds for the plan, which fixed neither the stack order nor the output
       threshold: with the CLK nfet at qn and 0.65 um stage-3 nfets, Q pulses
       to 0.82 VDD at tt and 1.0 VDD at ss (scratch sweep of the schematic).
     - The y nfet sits at qn and the CLK nfet at VGND, and the output
       inverter's threshold is low. The project's row ``glitch_tspcff_1``
       bounds Q at 0.2 VDD through both CLK edges at 0.01 and 1.0 ns slew and
       0.5 fF, at tt and ss on the extracted layout (0.0170 and 0.0178 in
       ``signoff run signoff/aglet.toml``).
       ``tests/test_glitch_bench.py`` runs the planted case
       ``tests/faults/glitch_clock_at_qn.patch`` through the bench.
   * - 3
     - A capture at the setup limit leaves a dynamic node partly discharged,
       and a 1 us stall at 125 C could then lose the bit, while both the setup
       and the retention figures pass.
     - Does not hold for ``aglet_tspcff_1``. In its retention bench, a
       capture at the setup limit, found in the deck at 125 C, held to the
       bench's cap of 1000 us with CLK high and as long as D held with CLK
       low. At 1 us its smallest node margin was 0.198 VDD at tt (y, CLK high,
       Q at 1).
     - ``benches/retention_tspcff_1.sp`` takes cases with D's last change at
       the setup limit for both data values, in both CLK phases, and judges
       Q through the whole stall. Rows ``retention_tspcff_1`` and
       ``retention_tspcff_1_interval`` pass at tt and ss.
   * - 4
     - The 16-bit shift register has no enable while a frame is 24 bits, so
       ``word`` must load after data bit 16 and shows the next frame's data
       for eight cycles beside the previous frame's ``crc_ok``.
     - Holds for the plan, by reading its port and register tables.
     - ``doc/deser.md`` requires ``word``, ``crc_ok`` and ``word_valid`` to
       change on one edge. The plan now gates the shift register's clock off
       during the CRC bits and the output word's on only at the last one
       (R15 to R19 below). The model's test of a good frame followed by one
       with a flipped data bit, and the RTL and gate-level runs, check it
       (``doc/deser.md``).

Review of the clock gates
-------------------------

The plan's answer to case 4, kit clock gates on the shift register and the
output word in place of a holding multiplexer, is a change of architecture.
The design review records five findings against it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - The shift register's gate stayed off from the end of a frame until the
       next ``frame`` pulse, so in every idle gap its TSPC flip-flops holding
       0 sat with CLK low, their weakest state.
     - high
     - The gate is off only during the CRC bits of a frame in progress, and
       the register is clocked while idle.
     - The fix: ``block/deser.v`` gates the shift register off only for
       counts 16 to 23 without ``frame``. The RTL and gate-level runs
       compare both GATE pins with the model in every cycle, idle gaps of
       9 to 32 periods included. The energy run with a long idle gap is
       not covered: ``make block-energy`` stands in ``signoff/pending``.
   * - R16
     - The hold exception from the shift register to the output word rests on
       the two enables never being 1 together, which an off-by-one decode
       breaks unseen by OpenSTA and Icarus.
     - medium
     - The enables exclude each other in every counter state, a Yosys SAT
       run proves it, and a planted off-by-one patch must fail that proof.
     - ``make enable-proof`` (``block/enable_proof.tcl``) proves on the
       mapped netlist that the two GATE pins are never 1 together. The
       planted ``tests/faults/enable_off_by_one.patch`` makes it fail at
       count 23 with ``frame`` 0, as the ``[[fault]]`` entry
       ``enable_off_by_one`` of ``signoff/aglet.toml`` requires, and
       ``tests/test_enable_proof.py`` applies it to a copy. The SDC's
       hold exception (``block/flow/deser.sdc``) names the proof.
   * - R17
     - A 1 us stop just after the first CRC bit adds to the 7.5 periods for
       which the shift register's clock is already held low, and the interval
       was taken at tt and ss although ff leaks most.
     - medium
     - A stop plus the 8.5 periods for which the gated clock stays low must
       fit within S, the least safe interval at 125 C over tt, ss and ff.
     - ``doc/deser.md`` states the rule with S = 4.07 us, set by ff through
       ``signoff/fast.toml``, beside 40.31 us at tt and 155.37 us at ss.
   * - R18
     - After an overlong stop the rule asked for ``rst_n`` only before the
       next frame, so a drifted status bit could be sampled on the first edge
       after the clock restarts.
     - medium
     - ``rst_n`` before the first rising edge after an overlong stop, and
       ``word_valid`` and ``crc_ok`` on kit reset flip-flops.
     - The port table in ``doc/deser.md``, and
       ``tests/test_model.py::test_reset_after_a_stop_in_the_crc_bits``:
       a reset after a stop in the CRC bits clears ``word_valid`` and
       ``crc_ok``, turns the shift register's gate back on and lets the
       next frame through.
   * - R19
     - The retention case at the setup limit used a Liberty setup figure from
       25 C or 100 C in a deck at 125 C, so a capture failure could read as a
       retention fault.
     - low
     - The retention deck finds the limit itself at its own corner and
       125 C by the 10% push-out rule and prints it, and judges Q through
       the whole stall.
     - ``benches/retention_tspcff_1.sp``: 7.81 ps for D rising at both
       corners, 210.94 ps (tt) and 367.19 ps (ss) for D falling.

Review of the work filed after the first routed block
-----------------------------------------------------

A third review read the requirements, the plan and the items filed after the
first routed block. Its findings on CI time, on the power cross-check and on
the pulse bench are kept here. R24 belongs to ``aglet_plat4_1`` and comes with
it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - CI with eight cells: characterisation and signoff's arcs check seemed
       to cost about 4.3 minutes for each single-input cell on 2 cores, and
       abutment junctions grow from 19 to 264, so the library as planned
       would pass 60 minutes.
     - high
     - Take each check's time from report.json of a CI run on 2 cores,
       project it to eight cells, cut the characteriser's own cost until
       the projection fits within 50 minutes, and give each cell a CI time
       allowance.
     - ``doc/characterisation.md``, section CI time with eight cells: the
       run at c309976 took 461 s, and its parts project to 35.1 minutes
       with eight cells (14 cell weights). The arcs check takes 5.0 s alone
       on the CI build; in the whole run its 77 s count time waiting beside
       the benches. The characteriser fell from 195 s to 98 s (model
       sections, the delay deck's step control). The allowances stand in
       ``signoff/pending`` (plan:budget:ci_eight_cells), and every later
       cell item reports its CI time against them.
   * - R21
     - The power cross-check compared OpenSTA's ``report_power`` with the
       kit's dfxtp_1 Liberty against the energy bench on the extracted
       netlist. The kit's tables come from another extraction and give about
       -5.6% at activity 0 and -22% at activity 1, so a 5% check cannot pass.
     - high
     - Cross-check dfxtp_1 with the Liberty that our characteriser makes
       from the same extracted netlist, and report the kit Liberty's gap
       beside it.
     - The bench ``power_dfxtp_1`` of ``signoff/reference.toml`` runs
       ``benches/power.py`` at tt and ss. Its row ``power_dfxtp_1`` bounds
       the worst error at 5%, and the stretch row ``power_dfxtp_1_kit``
       prints the kit Liberty's. ``power_tspcff_1`` of
       ``signoff/aglet.toml`` does the same for aglet_tspcff_1 with our
       Liberty. The figures are in ``doc/characterisation.md``.
   * - R22
     - The pulse-width cross-check measured the pulse again at the latch's
       input pins, which in the flat extracted cell is the same net, so a
       swapped edge or a wrong threshold agreed with itself. The minimum
       transparent time had no second figure.
     - medium
     - Check the minimum transparent time against the cell's minimum
       CLK-high pulse width, which signoff's arcs check re-simulates, and
       the pulse width against the sum of the stage delays measured at the
       chain's taps.
     - ``benches/pulse.py`` (bench ``pulse_plat_1``) prints both, and the
       rows ``pulse_plat_1_stage_sum`` and ``pulse_plat_1_transparent``
       bound them at 15%. The CLK-high width of the least probe that
       writes is 185.7 ps at ss against 187.5 ps in our Liberty (-0.96%),
       and 121.8 against 121.1 ps at tt. The stage sum equals the width to
       1e-4 ps at both corners, because in one run the stages share their
       crossings with the width (``doc/plat_1_sizing.md``). The minimum
       transparent time at p is printed beside them (+7.5% at ss).
   * - R23
     - The pulse ratio was judged at one sharp CLK edge, but the Liberty
       admits CLK slews up to 1.0 ns, and at ss a slow edge moves the pulse
       by about 100 ps for each 0.1 V between the NAND's and the first
       inverter's thresholds.
     - medium
     - Print the ratio at a sharp edge and at the slowest CLK slew that the
       Liberty admits, both judged by the row, or lower CLK's
       max_transition.
     - The pulse bench reads CLK's max_transition (1.0 ns) from the cell's
       Liberty at each corner and prints the ratio at 0.01 ns and at that
       slew. The NAND's nfets are wide enough that both thresholds meet:
       at ss the pulse is 329.7 ps and 336.0 ps, ratios 1.64 and 1.67; at
       tt 206.0 and 189.5 ps (CI run at ed81749). With equal 0.42 um
       devices the schematic's pulse fell by 105 ps at ss
       (``doc/plat_1_sizing.md``). max_transition stays at 1.0 ns.

Found after the reviews
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - aglet_plat_1's setup for D rising at tt with 1.0 ns CLK and D
       slews is optimistic by more than the notes' 3.1 ps bound.
     - medium
     - Withdraw the bound; the 25 ps step stays a listed miss.
     - ``plan:miss:characterise/constraint_step``
