Design review
=============

This table is the project's record of the design review of the architecture
(*Design review of the architecture*). Each row is one finding, numbered as in
the review, with the failing case that showed it, its severity, the change made
to the plan and the test or run that covers it. Where that test belongs to a
part of the library that is not built yet, the row names the part that will
bring it and the row of signoff/pending that holds the finding open meanwhile.
CI prints that list on every run, so you can see at any time which findings are
still open. Row L1 is the first latent-state case, found in a simulation after
the review.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 8 24 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covering test or run
   * - 1
     - Routed block loses the Vernier stages
     - whf_vdly_s_1 and whf_vdly_f_1 are Y = A cells. In an OpenROAD test the
       flow's remove_buffers step deleted both ("Removed 2 buffers"), and the
       block no longer used every cell of the library.
     - high
     - Every library instance is marked dont_touch before floorplan, after
       global_connect has tied VDD and VSS. This also keeps timing repair from
       swapping _1 and _2 cells. See the architecture, section "The routed
       block".
     - Routed check of the sign-off command on block/ (doc/block.md). The
       hook block/keep.tcl marks every library instance dont_touch at the
       start of the floorplan step, and ``python -m whichfirst.block``
       refuses a run whose hook kept fewer instances than the netlist holds.
       The uses item passes for whf_celem2_1 and whf_srdnu_1. The Vernier
       stages are not drawn yet and join the block in the issue that draws
       them, held open by ``whichfirst:routed:whf_vdly_s_1*`` and
       ``whichfirst:routed:whf_vdly_f_1*``.
   * - 2
     - Dead-zone figure measured skew
     - With an in-phase offset s, "UP minus DN below half the time difference"
       holds for every time difference below 2s. A PFD with 1.5 ps of skew
       therefore read a dead zone of 3 ps.
     - high
     - The dead zone is measured about each sample's own zero crossing, on
       both sides. See the architecture, section "Monte Carlo".
     - PFD dead-zone bench of whf_pfd_1 with a unit test on a linear model at
       s = +1.5 ps and s = -1.5 ps, in which the skew must not appear as dead
       zone. Not built yet. Held open by ``whichfirst:spec:pfd_dead_zone`` and
       ``whichfirst:spec:pfd_dead_zone_slow``.
   * - 3
     - DCO fault never reached the monotonicity row
     - Reversing the code bits in the sizing table of whf_dcotrim4_1 alone made
       layout and schematic disagree. LVS failed, signoff extract wrote no
       netlist, and the monotonicity row crashed instead of failing.
     - medium
     - The patch rewires the pin-to-load connections in both the CDL and the
       layout recipe (D0 to the 8-unit load, D3 to the 1-unit load), and LVS
       then still passes. The fault targets the nominal monotonicity row. See
       the architecture, section "Faults".
     - Fault entry with its patch under tests/faults, not built yet because it
       needs whf_dcotrim4_1 and its nominal bench. Held open by
       ``plan:fault:dco_bits_reversed`` and
       ``whichfirst:spec:dco_monotonic_nominal``.
   * - 4
     - Q_N with the wrong sense or a load-dependent delay
     - A second inverter on the C-element node gives Q_N = Q. An inverter fed
       from the Q pin gives the right sense, but the Q_N delay then depends on
       the load on Q.
     - medium
     - Q_N has its own chain of two inverters from the C-element node. See the
       architecture, section "The hardened latch".
     - tests/test_srdnu_gates.py reads the schematic of whf_srdnu_1: Q is one
       inverter on CN, Q_N the second of its own two inverters on CN, and no
       gate of the Q_N chain is on Q. Faulty copies with the chain fed from Q
       or straight from CN must fail. The sign-off command's logic check
       simulates Q and Q_N of the extracted latch against the Liberty function
       and the Verilog model, and its arcs check compares the Q and Q_N tables
       (each measured in the same run with the same load on both outputs) with
       fresh ngspice runs at both corners.
   * - 5
     - Schmitt feedback drew a static current
     - In a hold state with disagreeing inputs, the outer device of one stack
       and its feedback device conducted together. A stand-in run at the
       typical corner measured 41 uA and 61 uA.
     - medium
     - A device gated by the inner input is placed in series with each feedback
       device (MPFS and MNFS in whf_celem2_1). Leakage is checked in every
       input state. See the architecture, section "The hardened latch".
     - For whf_celem2_1, the DC study of the static supply current in every
       input and stored state at both corners on the extracted netlist
       (benches/celem2_static/run.py with tests/test_celem2_static.py). The
       deliberate test bug tests/faults/celem_feedback_uncut.patch removes the
       cut and must make the study fail, both in that test and as the fault
       celem_feedback_uncut of the sign-off run. In the run of
       reports/celem2_static.md the worst held state drew 0.19 nA (typical)
       and 1.40 nA (slow), and the faulty copy 47.5 uA (typical, hand
       schematic). The characterisation writes the leakage of every input and
       stored state of both cells into the Liberty files, and
       tests/test_liberty.py requires that no state of either cell leaks more
       than ten times the median of the others at either corner (just inside
       and just past that bound tested in both orders). For whf_celem2_1 the
       states span 137 pW to 225 pW (typical) and 650 pW to 1277 pW (slow),
       and the sign-off command's arcs check matches three of them within
       1.35 times. For whf_srdnu_1, tests/test_srdnu_gates.py checks that each
       feedback device of the latch's C-element has its series device gated
       by Q3, and a faulty copy without MNFS must fail.
   * - 6
     - Output glitches were not counted
     - In a stand-in run, a strike on Q1 and Q3, the two inputs of the
       C-element, held Q wrong from 2.09 ns to 2.35 ns at 40 fC and for 740 ps
       under the 10 mA stress. Q was right again at 5 ns, and the case counted
       as no upset.
     - high
     - The glitch width is recorded for every case and glitching cases are a
       listed class. The widest glitch over all 500 fC cases is a reported row
       of the specification, at most 1000 ps. See the architecture, section
       "Upset study".
     - Upset bench of whf_srdnu_1 on the pair (Q1, Q3), not built yet. Held
       open by ``whichfirst:spec:upset_pairs_srdnu_1`` and
       ``plan:spec:upset_glitch_srdnu_1``.
   * - 7
     - Dead zone against skew
     - Repeats finding 2, found again under limits and mode changes.
     - high (as finding 2)
     - As finding 2.
     - As finding 2.
   * - 8
     - Vernier window could not hold at the slow corner
     - Kit delays at the slow corner are 1.51 to 1.56 times the typical ones. A
       5 ps typical step becomes about 7.8 ps, outside the window of 3.5 ps to
       6.5 ps. The arbiter offset limit of 5 ps was also larger than the
       smallest step.
     - medium
     - The Monte Carlo rows are typical-only and state their reason. The
       Vernier step has a nominal row at the slow corner of 3.5 ps to 10 ps,
       and the arbiter offset limit is 2.5 ps either side of zero, half the
       smallest step. The locked specification carries all three. See the
       architecture, section "Monte Carlo".
     - Vernier benches of whf_vdly_s_1 with whf_vdly_f_1 and the arbiter bench
       of whf_arb_1 at both corners, not built yet. Held open by
       ``whichfirst:spec:vernier_step``, ``whichfirst:spec:vernier_step_slow``
       and ``whichfirst:spec:arb_offset``.
   * - 9
     - Mismatch drawn again inside one sample
     - In one ngspice session, agauss with seed 7 returned -0.237, -0.198 and
       0.070 across two alterparam and reset steps. A search inside one sample
       then chased a moving point.
     - medium
     - The bench sets the sample's seed again before every reset. See the
       architecture, section "Monte Carlo".
     - A test that repeats one sample's offset search and requires the same
       result. It comes with the arbiter Monte Carlo bench, not built yet. Held
       open by ``whichfirst:spec:arb_offset``.
   * - 10
     - CI budget exceeded 60 minutes
     - Repeats finding 14, found again under budgets.
     - medium
     - As finding 14.
     - As finding 14.
   * - 11
     - Characterisation left out its constraints and had a long serial chain
     - The 66 arc edges need 6,468 runs, and constraint searches on 4x4 grids
       added 6,912 more. With one characteriser per cell, whf_pfd_1 at the slow
       corner was a single chain of about 39 minutes.
     - high
     - Jobs are split by cell, arc group and corner. Constraint searches start
       from the nominal value and stop at 1 ps, and Q and Q_N are measured in
       the same run. See the architecture, sections "Characterisation" and
       "Budgets".
     - whichfirst.characterise splits the work into jobs of a cell, an input
       edge, a constraint row or the leakage states, and a corner (56 jobs
       for the two cells), each worker holding one ngspice session a cell and
       corner. Run on 7 workers, the two cells took 1890 ngspice runs, 21.1
       job-minutes and 190 s of wall time, and the longest job (a row of
       recovery searches at the typical corner) 53 s. The constraint searches
       took about 12 runs a point, not the 3 that the budget counts, so the
       constraint row of the budget is low (doc/characterisation.md). CI
       prints the runs and core-minutes of the ``characterise`` ledger entry.
   * - 12
     - Upset count was wrong
     - The count left out single nodes and ran a full bisection for every case
       at both corners, about 1,700 runs for one latch and 10,600 in all.
     - high
     - The binding check is one run for each case at 500 fC at both corners.
       Bisection to 0.5 fC runs at the typical corner, only where a case
       upsets. The PFD's latches are not studied, with the reason given. See
       the architecture, section "Upset study".
     - Upset benches of whf_srdnu_1 and whf_srdnu_2 with their single-node
       rows, not built yet. Held open by
       ``whichfirst:spec:upset_nodes_srdnu_1``,
       ``whichfirst:spec:upset_pairs_srdnu_1``,
       ``whichfirst:spec:upset_stress_srdnu_1``,
       ``whichfirst:spec:upset_nodes_srdnu_2``,
       ``whichfirst:spec:upset_pairs_srdnu_2`` and
       ``whichfirst:spec:upset_stress_srdnu_2``.
   * - 13
     - Searches inside Monte Carlo samples were not counted and ran twice
     - Offset, dead zone and monotonicity need 12 to 20 runs for each sample,
       and the project's own runner repeated the 200 samples of the sign-off
       command. Together that came to about 20,000 runs.
     - high
     - Every Monte Carlo figure is produced once, by the bench command of its
       specification row, with the mismatch-section check inside it. Searches
       start from the nominal answer. See the architecture, section "Monte
       Carlo".
     - Bench commands of the Monte Carlo rows, not built yet. Held open by
       ``whichfirst:spec:arb_offset``, ``whichfirst:spec:arb_resolution``,
       ``whichfirst:spec:pfd_dead_zone``, ``whichfirst:spec:pfd_skew``,
       ``whichfirst:spec:dco_monotonic`` and ``whichfirst:spec:vernier_step``.
       The mismatch-section check is held open by
       ``plan:fault:mismatch_stripped``.
   * - 14
     - Whole CI run broke 60 minutes
     - About 39,700 runs, or 490 to 595 core-minutes. That is 61 to 74 minutes
       on 8 cores before the flows, and four to five times the limit on 2
       cores.
     - high
     - The budget is kept in core-minutes from measured run times and capped
       at 90 core-minutes of simulation (finding 17). Faults run nominal rows
       only. A CI run over 45 minutes on 8 cores is listed as a miss in
       signoff/pending. See the architecture, section "Budgets".
     - .ci/run prints signoff/pending, the wall time and the core count on
       every run, and ``python -m whichfirst.budget`` fails the run on a
       miss that signoff/pending does not list (finding 17). The simulation
       steps that the budget counts for the upset study and Monte Carlo are not
       built yet. Held open by the ``whichfirst:spec`` rows and the
       ``plan:fault`` rows. The characterisation is built and counted in the
       ledger (finding 11).
   * - 15
     - 200 samples at a 99% count could not tell a pass from a fail
     - Judged as a count of 200 samples against a 99% target, a cell with a
       true yield of 98% passed one time in four, and a cell exactly on target
       failed one time in three.
     - medium
     - Continuous figures are judged on the mean plus or minus three standard
       deviations (99.7%), and monotonicity on the smallest code step. The
       method was fixed in the locked specification before the first run. See
       the architecture, section "Monte Carlo".
     - The locked specification, whose Monte Carlo rows all use statistic
       "3sigma" with 200 samples. The runs that it judges are not built yet.
       Held open by the same ``whichfirst:spec`` rows as finding 13.
   * - 16
     - dont_touch came after the floorplan's timing repair
     - The plan set dont_touch after the power grid. The floorplan step of
       ORFS already removes dead logic and runs timing repair with
       unbuffering and sizing, so a setup violation on a path from
       whf_srdnu_1 could swap it for whf_srdnu_2.
     - high
     - One hook at the start of the floorplan step connects VDD and VSS
       itself, then sets dont_touch on every library instance. See the
       architecture, section "The routed block".
     - Routed check of the sign-off command on block/, whose uses item needs
       every row cell as drawn: it passes for whf_celem2_1 and whf_srdnu_1.
       block/keep.tcl is PRE_FLOORPLAN_TCL, connects VDD and VSS with
       add_global_connection and global_connect, then sets dont_touch, and
       the floorplan log of every run names the count it kept, which
       ``python -m whichfirst.block`` compares with the netlist
       (tests/test_block.py). No run without the hook was made, so no case
       shows a cell swapped or removed in this block; the cells not drawn
       yet are held open by the ``whichfirst:routed`` rows of
       signoff/pending.
   * - 17
     - The simulation budget could not fit 60 minutes on 2 cores
     - A cap of 120 core-minutes is 60 minutes of simulation alone on 2
       cores, plus about 15 minutes of other work, and the table's 149
       core-minutes gave about 90 minutes.
     - high
     - Simulation is capped at 90 core-minutes. Every bench builds its decks
       with one module, whichfirst.spice, that uses the fine time step only
       inside the windows where a pulse or an edge lasts, keeps the models
       loaded in a session, and writes the ngspice core-seconds of every run
       to a ledger. Every CI run prints the runs and core-minutes of each
       bench and the projected wall time on 2 cores, and a projection over
       60 minutes is a miss (doc/simulation.md, section "Budget").
     - ``python -m whichfirst.budget`` at the end of .ci/run, which fails
       the run on a miss that signoff/pending does not list;
       tests/test_budget.py (a case just past 90 core-minutes, 60 minutes
       and 45 minutes on 8 cores, children's times below the simulation's,
       an unlisted miss that fails and a listed one that passes, a garbled
       or missing ledger). In .ci/run on a clean clone with the module, on 8
       cores, the benches and tests ran 31 ngspice transients in 0.6
       core-minutes, the other work took 3.6 core-minutes, and the run took
       192 s against a projection of 3.2 minutes on 2 cores. The same clone
       held to 2 cores with taskset took 207 s, 7% over that projection.
   * - 18
     - The continuation of latent cases was not budgeted
     - Continuing each latent case for microseconds at a 10 ps step costs
       about 130 s for each simulated microsecond on a latch-sized netlist,
       and about 128 cases would take about 277 core-minutes for each
       microsecond.
     - high
     - After the pulse the continuation runs at a 1 ns maximum step in
       windows of 1 us, inside the same ngspice session and transient
       (stop and resume), bounded by a count of windows, with its own row
       in the budget. See finding 22 for its stop rule.
     - ``spice.continue_latent`` with tests/test_spice.py: a node that
       gathers 56 pA on 2 fF is followed to its flip at about 21.5 us in
       three windows of one transient. The upset study that runs it on the
       latch, and its run count in the budget, are not built yet. Held open
       by ``plan:review:latent_late_flip``.
   * - 19
     - A Metal2 clearance in the cell's own coordinates did not guarantee pin
       access
     - In a probe block of 16 whf_celem2_1 among 48 kit cells, horizontal
       Metal2 bars across pins A and B left one Via1 spot for each pin.
       Detailed routing began with 48 violations against 17 with
       sg13g2_xor2_1 in its place. The LEF writer, run on that layout, found
       no free vertical exit for A or B in any of the seven track phases.
     - medium
     - The generator widens the gap beside a pin until every Metal2 wire
       keeps one Metal2 width and spacing (0.41 um) from the pin's x-range,
       and stops the build when a Metal2 wire crosses a pin. The LEF writer
       counts the free vertical exits of every signal pin in each of the
       seven phases and refuses a pin with none. whf_celem2_1 was redrawn
       with its pins clear: at least one exit in every phase for A, B and Y
       (``make lef``).
     - tests/test_lef.py (a Metal2 shape at the clearance that still leaves
       every phase an exit passes, 5 nm closer fails; blocked phase first
       and last), tests/test_layout.py (Metal2 across a pin and a row wire
       across a pin stop the build; the least Metal2 gap of the built cell
       is 0.41 um), tests/test_srdnu_layout.py (the pins of whf_srdnu_1 in
       their slot keep 0.41 um from all Metal2); ``make lef`` finds at least
       one exit in every phase for all four pins of whf_srdnu_1. The routed
       block of block/ routes both cells clean and passes the routed check
       (doc/block.md gives its first-iteration violations and pin-access
       time beside the kit baseline). Row B2 below is a further access fault
       that the block found.
   * - 20
     - The pulse-width test could not tell a write from no write
     - Judged only by rails and static current, a pulse well below the write
       width passes, because nothing is written and every node sits at the
       old rails, so a search can return a width that writes nothing.
     - high
     - A run passes only if Q, Q_N and all eight pre-latch nodes are at the
       rails of the state that the pulse writes and the current is static.
       See the architecture, section "Upset study".
     - ``characterise.written`` judges every run of a pulse-width, recovery
       or removal search. tests/test_characterise.py tests it with an
       unwritten pulse, a split state and the wrong winner (all fail), the
       right state, and the static current and rail band just inside and just
       past their bounds. The sign-off command's arcs check runs both pulse
       widths of whf_srdnu_1 at their value and 30% short of it at both
       corners. It does not simulate recovery and removal ("no allowed input
       sequence shows them"), so tests/test_liberty_figures.py runs a plain
       deck at the first table point: the latch must write the right state
       2 ps past each value, and must not write it half the value (at least
       4 ps) short of it.
   * - 21
     - The simulation budget was undercounted and had no margin
     - The table summed to exactly 90 core-minutes, which with the
       15-minute allowance is exactly 60 minutes on 2 cores, and the
       continuation, the upset run time, the fault runs and the constraint
       searches were undercounted.
     - high
     - The table is recounted from the case lists. Every bench prints its
       case and run counts, and the 2-core projection counts every job,
       simulation or not, as its core-minutes over 2.
     - celem2_delay prints "8 edges in 1 ngspice run", celem2_strike "2
       cases in 1 ngspice run" and the static check "1 ngspice run" at each
       corner; whichfirst.budget projects from the CPU time of every
       process of the CI run (tests/test_budget.py). The benches that the
       recount names are mostly not built yet, so the 82 core-minutes of the
       architecture's table are not measured. Held open by the same rows as
       finding 14.
   * - 22
     - The continuation's stop rule decided latent cases too early
     - A node that floats at 0 after a fight resolves gathers about 56 pA of
       net leakage at the typical corner, so a 2 fF node moves 0.5 V in
       about 18 us while drifting well under 10 mV in 100 ns, and the rule
       of 10 mV over 100 ns called it static after the first window.
     - medium
     - The continuation goes on while a node moves by more than 1 mV in
       1 us, carries its slope forward to VDD/2, and stops after a fixed
       number of windows; an undecided case is a miss. A node within 10% of
       VDD of a rail counts as at rest only while it still heads for that
       rail, because the architecture's own example floats at its right
       rail, and a first version that called such a node recovered missed
       the flip in the test below.
     - tests/test_spice.py: the floating node moves 2.8 mV in the last
       100 ns of its first window, which the old rule would call static, and
       the continuation sees the output flip; cases just past 1 mV and the
       10% band; a case still moving after its last window or at the end of
       its transient is undecided. Held open by
       ``plan:review:latent_late_flip`` until the upset study runs it.
   * - L1
     - Latent states of the pre-latch
     - A schematic-level stand-in of the latch was simulated at both corners.
       No case upset the output, but 16 of the 28 pairs in each stored state
       left the pre-latch in a stable wrong state, with two nodes flipped and
       two held near 0.66 V by two gates fighting. The state lasted past 50 ns,
       drew 267 uA in the case measured and left the cell one strike from an
       upset. A write clears it.
     - not graded, found after the review
     - The upset study measures the static supply current of every latent
       case. The latent count and the largest latent current are reported rows
       of the specification (at most 0 cases and 1 uA). Sizing is chosen so
       that the fighting gates resolve toward the stored value where that is
       possible, and the datasheet lists the latent cases, what they draw and
       that a write clears them. See the architecture, section "Upset study".
     - Upset study of whf_srdnu_1, not built yet. Held open by
       ``plan:spec:upset_latent_srdnu_1`` and
       ``plan:spec:upset_latent_current_srdnu_1``.

Second review of the plan
-------------------------

Cases raised by a second reading of the plan are entered below with the run
that checked each.

.. list-table::
   :header-rows: 1
   :widths: 5 15 30 8 22 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covering test or run
   * - R2.1
     - A latent latch can flip its output after 5 ns
     - The latch holds 1 and Q1 and Q2 are struck. If the fighting gates
       resolve so that NQ2 and Q3 are left floating high, leakage decides
       within about a microsecond, and one order of discharges walks round the
       ring and flips the output long after the 5 ns at which upsets are
       judged. Found by reading the plan, not simulated.
     - not graded
     - Every latent case is continued until it recovers or is static, for
       microseconds where needed, at both corners and with mismatch, and a
       later output flip counts as an upset. The rule is in the project's
       "Upset study" page, section "Classes".
     - Upset study of whf_srdnu_1, not built yet. Held open by
       ``plan:review:latent_late_flip``.
   * - R2.2
     - The C-element node is never struck
     - 500 fC on the C-element node of whf_celem2_1 (hand schematic, typical
       corner, 5 fF on Y) held Y wrong for 421 ps with both inputs high and
       611 ps with both low, and about 16 fC to 22 fC was enough to glitch Y.
       With the inputs disagreeing, a strike on the C-element node or the
       keeper node flipped Y for good. On the extracted cell the sign-off run
       gave 438 ps and 654 ps (typical) and 577 ps and 796 ps (slow), with no
       agreeing case left wrong. The case holds.
     - not graded
     - The upset study also strikes the C-element node, the keeper node, the
       middle node of the Q_N chain, Q and Q_N, alone and paired with each
       pre-latch node, and counts them in the upsets and the worst glitch. The
       rule is in the project's "Upset study" page, section "Strikes".
     - benches/celem2_strike/run.py (reports/upset/celem2_node_strike.md),
       and the rows celem2_cn_strike_upset and celem2_cn_strike_glitch of
       signoff/whichfirst.toml on the extracted cell at both corners. The
       latch's study is not built yet and is held open by
       ``plan:review:output_stage_strikes``.


Review of the C-element after it was drawn
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 15 30 8 22 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covering test or run
   * - C1
     - The always-on keeper fought every switching edge
     - On the extraction of whf_celem2_1 at the typical corner (18.6 ps input
       slew, 1 fF, B last) Y fell 315.7 ps and rose 119.3 ps after the last
       input, against 32.1 ps and 24.4 ps for sg13g2_nand2_1 in the same bench
       (bench celem2_delay). CN crawled because the stacks had to overpower
       the weak keeper until the keeper inverter flipped.
     - high
     - The keeper is conditional: each pull-up branch conducts only while its
       input is low and each pull-down branch only while its input is high,
       so no branch fights a stack that switches CN. The stacks have two fingers, and the devices on CN
       were sized down (doc/cells/whf_celem2_1.md, section "Sizes"). The same
       bench gives 81.3 ps and 95.2 ps at the typical corner, and 131.0 ps
       and 149.5 ps at the slow corner.
     - Rows celem2_y_rise and celem2_y_fall of signoff/whichfirst.toml (at
       most 100 ps, typical corner) and the stretch rows at the slow corner,
       on the extraction. tests/test_celem2_delay.py compares one delay with a
       second simulation written in the test.
   * - C2
     - A device under 0.3 um was drawn 0.3 um wide
     - With the keeper's NMOS at 0.2 um, the layout gave W = 0.3 um for all
       four, because the placer drew each finger's diffusion as one rectangle
       as tall as its contacts. ``signoff extract`` reported the mismatch.
     - not graded
     - The device import keeps the channel width under the gate apart from
       the diffusion height at the contacts, and the placer draws the narrow
       channel with full diffusion only around each contact, keeping the
       kit's gate-to-diffusion spacing at the step.
     - tests/test_layout.py (MNKA's channel is 0.2 um in the built cell); the
       sign-off command's lvs and drc items and the kit LVS of whf_celem2_1
       in CI.


Review of the layout generator
------------------------------

The generator that drew whf_celem2_1 was read and fed bad inputs before the
latch was drawn on it. Each case is entered below with the fix and the test
that covers it. The tests are in tests/ and run in CI.

.. list-table::
   :header-rows: 1
   :widths: 5 15 30 8 22 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covering test or run
   * - G1
     - Recipes named columns and boundaries by number
     - One column inserted into a recipe shifted the index of every pad,
       bridge and pin after it. Pins A and B swapped in the recipe built a
       cell whose LEF put A on the gate of B, with exit 0.
     - not graded
     - Pads, bridges, wires and pins name devices and nets, and
       whichfirst.recipe checks each name against the schematic when it
       reads the recipe. A pin must name a device that carries its net.
     - tests/test_recipe.py (moved column keeps its pad, swapped pins, pin on
       a missing device, wire on a missing net, unknown key, layer and row,
       syntax error)
   * - G2
     - Shorts between wires showed up only in LVS
     - Two wires on one level were never compared, and every Metal2 wire
       inside a row of one cell took the same height.
     - not graded
     - Every GatPoly, Metal1 and Metal2 shape carries its net, and the
       assembly stops at a short with both nets and the place. Row wires that
       overlap take separate tracks, or stop the build where the contacts are
       too short for the next track.
     - tests/test_layout.py (Metal1 wire over another net's contact, two
       Metal2 wires on one level, a second row wire over another)
   * - G3
     - Units assumed 1 nm and area rules read as lengths
     - The Metal1 area rule was converted as a length and multiplied by 1000
       in three places, so another database unit would have drawn wrong
       sizes.
     - not graded
     - The template lists the kit's area rules (read from the deck's rule
       texts), and a Rules object converts lengths and areas with the
       database unit.
     - tests/test_layout.py (rules at 0.5 nm and 1 nm, the kit's Metal1 and
       Metal2 area rules)
   * - G4
     - Devices of several fingers were refused
     - whf_srdnu_2, whf_pfd_2 and the DCO loads need them, and the sizing
       check ignored nf and m.
     - not graded
     - Magic draws the device with its fingers, the assembly places one
       finger a column, and the sizing check compares nf and m.
     - tests/test_layout.py (two-finger test cell, kit LVS match, a width
       twice too large does not match), tests/test_devices.py
   * - G5
     - Sizes off the kit's limits built with exit 0
     - W of -0.5 um or 0.1 um, or L of 0.1 um, in the sizing table and the
       CDL. Magic drew the kit minimum and left its warning in its log, and
       the device report and views/cdl kept the wrong value. A CDL line with
       the model nokit_nmos or a missing node was written unchanged.
     - not graded
     - Sizes are checked against the kit's limits, copied into the template
       from the kit's PCell table, Magic's generator and the models, before
       Magic runs. A warning of Magic's generator stops the build. The CDL
       reader refuses a model of no kit, a wrong node count and a size off
       the limits.
     - tests/test_devices.py and tests/test_cdl.py (a case just past each
       limit and one on it)
   * - G6
     - Tracebacks and misleading messages
     - A recipe or sizing table with a syntax error, a pin on column 99, a
       wire on a missing net, Magic missing (the build fell back to PCells and
       then reported a level error), a missing or extra device (both name
       lists printed), and ``make lvs-kit`` printing only "NoMatch".
     - not graded
     - One line names the file, the key and the problem. Magic missing stops
       the build; the PCell fallback runs only for a device that Magic failed
       to draw, and says why. The kit LVS runner prints the nets and devices
       that did not match.
     - tests/test_recipe.py, tests/test_devices.py, tests/test_kitlvs.py
       (swapped inputs name nets A and B)
   * - G7
     - Tests that could not fail
     - The height test compared the bounding box, which includes the NWell
       and rails. The level test used level 9 where 3 was the first illegal
       one.
     - not graded
     - The height test reads the prBoundary, and the level test uses the
       level count itself.
     - tests/test_layout.py
   * - G8
     - Studies that ran on --help and left the tree dirty
     - ``benches/celem2_strike/run.py --help`` started the whole study, and
       ``make test`` rewrote reports/celem2_static.md and
       reports/upset/celem2_node_strike.md with new wall times.
     - not graded
     - Every command takes its options through argparse and answers --help
       without running. The wall times are printed on the console and kept
       out of the committed reports.
     - tests/test_scripts.py, tests/test_celem2_static.py and
       tests/test_celem2_strike.py (--help starts no ngspice and makes no
       folder); ``git status`` after two runs of ``make studies``


Review of the latch layout
--------------------------

These rows come from planning and drawing whf_srdnu_1. The planning search
named in S1 was run outside the project and is not committed.

.. list-table::
   :header-rows: 1
   :widths: 5 15 30 8 22 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covering test or run
   * - S1
     - The pre-latch could not be wired in the gate order
     - With each gate's two columns side by side (gate order G1 to G8, or the
       two halves of the ring apart), every node's contacts form a Metal1
       strap or jog across all levels, and the wires that cross a cut between
       gates need six tracks that land on gate contacts. A search over the
       wire levels found no wiring on three, four or five levels for these
       orders.
     - high
     - The feedback PMOS of one gate and the feedback NMOS of another share a
       column, because the gate table gives them the same input. A chain then
       holds the stacks of two gates and the PMOS of the two gates after them,
       so each node's P contact lies in one chain and its N contact in
       another, and no pre-latch node is a full strap. Four levels at the Metal2
       pitch, fingers of at most 0.45 um (PMOS) and 0.40 um (NMOS), and the
       set and reset inputs on Metal2 in the rows (doc/cells/whf_srdnu_1.md,
       section "Track plan").
     - drc, lvs, pex, lef and abutment checks of ``signoff run`` on
       whf_srdnu_1, the kit's KLayout LVS (``make lvs-kit``),
       tests/test_srdnu_layout.py
   * - S2
     - Every contact was stretched to the Metal1 area
     - The generator grew each contact's metal to 0.09 um2 toward the middle
       of the cell, also where a strap, a lead or a rail already gives the
       area. With 0.40 um NMOS fingers the stretched contacts rose to 0.90 um
       and left three levels where four fit.
     - medium
     - Only a contact that nothing else joins in Metal1 is stretched, and the
       levels follow the contacts as drawn.
     - tests/test_srdnu_layout.py (a lone contact meets the area rule, a
       strapped one keeps its size); the Metal1 area rule of the drc check on
       both cells
   * - S3
     - Supplies could cross the other row only at the cell's end
     - The C-element's feedback chain ends with VSS in the P row and VDD in
       the N row. In the latch the output inverters must stand at the cell's
       end, so that nothing crosses the Q and Q_N pins, and the generator
       refused the crossing there.
     - medium
     - A crossing is allowed at any chain end. The other row's contact moves
       into the break and the break widens to keep a break's spacing from the
       next chain (0.90 um in whf_srdnu_1).
     - tests/test_srdnu_layout.py; drc and lvs checks of whf_srdnu_1
   * - S4
     - The latch is larger than the review expected
     - whf_srdnu_1 is 59 sites, 3.47 times the area of sg13g2_dlhq_1, where
       the review expected 2 to 2.6 times. 21 of the 34 boundary-to-column
       gaps of the pre-latch are 0.455 um or 0.475 um instead of 0.255 um,
       because a gate contact led into a row, or a Via1 landing on a contact
       led through a level, keeps Metal1 spacing from its neighbour. Drawing
       the landing only where a Via1 lands took the cell from 61 to 59 sites.
     - low
     - Open. The area is a recorded goal of the specification, not a limit.
       The planning search did not weigh these gaps.
     - Goal srdnu_1_area_vs_dlhq_1 of ``signoff run``. Held open by
       ``plan:srdnu:area``.


The first routed block
----------------------

These rows come from the first runs of block/ through OpenROAD-flow-scripts
with whf_celem2_1 and whf_srdnu_1 (doc/block.md).

.. list-table::
   :header-rows: 1
   :widths: 5 15 30 8 22 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covering test or run
   * - B1
     - The latch's Liberty crashed OpenSTA's power analysis
     - report_power on any design that holds whf_srdnu_1 ended in signal 11
       (in Power::ensureActivities) in OpenROAD 26Q2 and in OpenSTA 3.1.0, so
       the flow stopped in the metrics report of its floorplan step. The
       latch group gave preset and clear only. A latch group with an enable
       but no data input crashed the same way.
     - high
     - The latch group also gives ``enable : "0"`` and ``data_in : "0"``, a
       latch that never opens, which is what the cell is. The Verilog writer
       drops such an enable, so the model is unchanged. The sign-off
       command's liberty and logic checks pass on the new files.
     - tests/test_liberty_power.py (report_power in OpenSTA on one instance of
       every cell of both committed Liberty files; both cases failed on the
       files before the change), tests/test_verilog.py (a never-open enable
       leaves the model as it was); liberty and logic checks of
       ``signoff run``.
   * - B2
     - A pin 0.09 um from the cell's side let a router's Via1 break M1.b
     - In the first run of the block, the router centred a Via1 near the
       left edge of S_N of hit_latch_5, whose pin stood 0.09 um from the
       side. The landing reached 0.015 um inside the cell and stood 0.14 um
       from the X pin of the sg13g2_and2_1 that abutted it. 64 iterations
       left this one Metal1 spacing violation, and the routed check's
       KLayout DRC failed M1.b at (25.87, 46.14). Y of whf_celem2_1 stood
       0.11 um from its side, nearer than any pin of the kit's cells (0.105
       um at the least).
     - high
     - Every signal pin keeps half a Via1 landing and half the Metal1
       spacing (0.235 um) from both sides of the cell. The placer shifts the
       row or widens the cell until it does, and both cells kept their
       widths. The next run routed clean and passed the routed check.
     - tests/test_layout.py (the pins of both built cells stand exactly
       0.235 um from the nearer side; the shift just past and at the limit,
       with the nearer pin first and last); the routed check of
       ``signoff run``.


The latch's model and documents
-------------------------------

These rows come from simulating the latch's Verilog model with unknown inputs
and from comparing its documents with its extracted behaviour.

.. list-table::
   :header-rows: 1
   :widths: 5 15 30 8 22 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covering test or run
   * - V1
     - Verilog model hid an unknown set input
     - R_N = 0, S_N = x gave Q = 0 in Icarus.
     - low
     - An asserted input writes only what both values of the unknown other
       give.
     - tests/test_verilog.py
   * - V2
     - Documents overstated pair-strike tolerance
     - Many pair strikes, short pulses, close releases and power-ups leave the
       pre-latch split until a write.
     - low
     - Datasheet, cell guide and both latent rows of signoff/pending say so.
     - Upset study, not built yet.
