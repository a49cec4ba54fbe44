.. ------------------------------------------------------------------
.. design_review.rst    findings of the design review and their cover
.. ------------------------------------------------------------------

=============
Design review
=============

This document is the project's record of the review of the skelc
architecture, as set out in "Design review of the skelc architecture".
Every finding is listed with the fix now in the design and the test or
signoff run that covers it. Where that test or run is not built yet,
the row says so and names the key under which ``signoff/pending`` holds
it. Section numbers in the fix column refer to the skelc architecture.

1  Findings
===========

The findings are listed in the following table. Rows R1 to R12 are the
findings of section 1 of the review, L1 to L6 its less serious points,
C1 to C4 the points it checked with no fault found (a later run found
one in C1), N1 a case raised by a second review of the plan, and S1 to
S5 the findings of the second round of the review.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 34 20

   * - id
     - failing case
     - severity
     - fix in the design
     - covered by
   * - R1
     - The gap row was required of every input, but B of c2asp_1 can
       never lower Z on its own, so the locked row could not pass.
     - high
     - Inputs are classed by the edges they cause. Two-edge inputs
       carry the 5 % gap row, and one-edge inputs must switch with
       their threshold between 20 % and 80 % of VDD (sections 2.1
       and 7.2).
     - ``skelc::threshold::plan`` and ``figures``, tested in
       ``tests/threshold.test`` (threshold-1.2, 1.3 and 2.4). The bench
       vt_c2asp_1 holds B of c2asp_1 to the window and A to the gap in
       ``signoff run signoff/skelc.toml`` (skelc, section 1, gives the
       figures). c2asn_1 is not drawn yet (``plan:cell:c2asn_1``).
   * - R2
     - Conventional cells have no zone 3, so kmax and the geometric
       mean were undefined, and 1.3 kmin still missed the 5 % gap at
       ss 125 C.
     - high
     - Zones are set by the point where the gap reaches 5 % (k5).
       Weak-Feedback cells take the geometric mean of k5 and kmax, and
       conventional cells take 1.3 k5 bounded by leakage (section 2.3).
     - ``make study`` (``scripts/keeper_sweep.tcl``), with the zones and
       the choice tested in ``tests/study.test``. The result is in the
       keeper sweep document.
   * - R3
     - Long NMOS devices leak more in this kit, so a long stacked
       keeper made the l cells leak more than their base cells.
     - high
     - PMOS devices are lengthened and NMOS devices are stacked at
       minimum length. The l cells cut the dominant off devices, and
       each must leak at least 20 % less than its base cell (sections
       2.2 and 8.3).
     - The leakage bench (``benches/leak.tcl``) judges the four central
       cells against sg13g2_dlhrq_1 in ``signoff run``. The l cells are
       not drawn, and the bench does not print their ratio to the base
       cell yet (``plan:cell:c2wfl_1``, ``plan:cell:c2cvl_1`` and
       ``plan:cell:c2aspl_1``).
   * - R4
     - With input stages the size of sg13g2_inv_1, c2cv_1 needs a
       keeper that makes its worst held state leak more than the kit
       latch.
     - high
     - The conventional input stage is made small, and the keeper is
       bounded by the leakage row (section 2.3). The sizes are those of
       the circuit table.
     - The row vt_order_c2cv_1, which passes (least gap in skelc,
       section 1), with the keeper sweep of c2cv_1 in the document
       "Keeper sweep and supply trend". The row leakage_c2cv_1 passes in ``signoff
       run``, with c2cv_1 at 0.806 of sg13g2_dlhrq_1 at tt and 1.2 V,
       and its goal of 0.5 is missed (``plan:leakage_goal_c2cv_1``,
       figures in skelc, section 1.1).
   * - R5
     - A slow side-input edge flipped Z before the ramp, and the deck
       read 0 V for both ramp lengths, so the doubling test passed a
       wrong value.
     - high
     - Side edges take 1 ns at a 0.1 ns step. The deck checks Z before
       the ramp and the crossing inside it, and a test case that flips
       early must fail (section 7.1).
     - ``tests/threshold.test``: threshold-3.1 to 3.5 at each limit, and
       threshold-5.2 on a cell that flips before the ramp. The deck caps
       the time step at the ramp's step everywhere, not at 0.1 ns around
       the side edges, and ngspice steps onto the corners of each 1 ns
       edge as breakpoints of its PWL source.
   * - R6
     - The runner stopped with an error on a cell in zone 3, so the
       sweep and the study could not record kmax.
     - medium
     - A run that does not switch is returned as its own result, and
       only the specification rows fail on it (section 6).
     - ``tests/threshold.test`` (threshold-2.5 and 3.5), and the sweep,
       which records such points as "stop".
   * - R7
     - The plan's own figures put CI at about 174 minutes on 2 cores,
       with the keeper sweep left out of the budget.
     - high
     - The budget is kept in core-minutes. Holds use a 1 us step,
       decks and faults touch one cell, and the sweep runs only in
       ``make study`` (section 12). The threshold ramp and its step are
       set in row C1. One vt bench of a two-input cell, 24 decks over
       both corners and three supplies, took 21 to 23 core-seconds with
       two ngspice jobs in the runs of 2026-12-22.
     - The time of ``.ci/run``, printed by CI. In the runs of
       2026-12-23 over both corners and three supplies, the four
       leakage benches took 46 core-seconds (skelc, section 1.1), the
       four retention benches 73 and the fault keeper_removed about 14
       more (skelc, section 1.2), and the four slope benches, 48 runs
       with two ngspice jobs, 157 (skelc, section 1.3).
   * - R8
     - The reset PMOS of c2wfr could not overcome the keeper at 0.8 V,
       and nothing in the plan checked it.
     - high
     - Reset and set devices are sized against the keeper at every
       sweep point, and the one-edge row covers RESET_B and SET
       (sections 2.3 and 7.2).
     - The keeper sweep of c2wfr_1 in ``make study`` records the
       threshold of RESET_B at every point and keeper scale (document
       "Keeper sweep and supply trend", section 2.4). In the sweep of commit 0d6d5c7, a
       1.0 um reset PMOS against c2wf's keeper NMOS gave 18.2 % of VDD
       at fs, -40 C and 0.8 V with that keeper at k = 1.4, so the keeper
       NMOS of c2wfr_1 is now opened by a
       second series NMOS gated by RESET_B, and the reset PMOS no
       longer fights it. The bench vt_c2wfr_1 holds RESET_B to the
       one-edge rows at tt and ss in ``signoff run
       signoff/skelc.toml``, and leak_c2wfr_1 bounds the reset devices
       by the leakage row and its goal (skelc, section 1.1). The set
       device waits for its cell (``plan:cell:c2wfs_1``).
   * - R9
     - ``skelc::views`` failed on a fresh checkout and read a stale
       netlist after a size change, and ``build`` could write c2aspl_1,
       which no check covered.
     - high
     - The commands extract when the netlist is missing or older than
       its sources. c2aspl_1 is in the library, and ``build`` refuses
       a name that ``signoff/skelc.toml`` does not list (sections 1
       and 2.1).
     - Name check by ``tests/build.test``, and extraction of a missing
       or stale netlist by ``tests/extract.test``. ``skelc::thresholds``
       and ``skelc::views`` both call it, as ``skelc::leak`` does after
       checking its options (``tests/leak.test``, leak-7.1 to 7.7).
   * - R10
     - The template test asserted single NWell and pSD edges that some
       kit cells do not have, so it would fail on the kit itself.
     - medium
     - Rails, tie diffusion and tie contacts are asserted exactly on
       every kit cell, and the NWell and pSD edges as ranges that must
       hold the template's values (section 3).
     - ``tests/template.test``
   * - R11
     - The slope figure counted only extra edges, so a cell that never
       switched scored zero, and the slow-acknowledge case was not run.
     - medium
     - The bench counts extra and missing edges and runs the
       slow-request and slow-acknowledge cases (section 8.1).
     - The rows slope_c2wf_1, slope_c2cv_1, slope_c2asp_1 and
       slope_c2wfr_1 of ``signoff run``, and ``tests/slope.test``. The
       test counts extra, missing and glitch edges on written
       waveforms, refuses a garbled one, and matches every edge of
       c2wf_1 at tt and 1.2 V with the count that follows from the
       handshake of the two cases. The schematic of c2wf_1
       without its keeper gave 993 to 1446 wrong edges at tt and ss and
       1.2, 1.0 and 0.8 V in the runs of 2026-12-23.
   * - R12
     - The block fault patched the source netlist while the token test
       read the routed one, and the swapped lane fails on X after reset
       before any token is counted.
     - medium
     - The token test also runs on the block netlist, the fault uses
       that run, and X after reset fails with its own message
       (sections 9.2 and 10).
     - ``make block-test`` runs the token test on ``block/fifo.v``, and
       the fault c2asp_swapped_in_block uses that command
       (``signoff run signoff/skelc.toml --only faults``). The swapped
       lane keeps its ports at 0 through reset and fails with
       ``out_req0 is x`` on the first token (``in_ack0 is x`` before
       c2wf_1 was resized in stage 1i). X after reset at a port has
       its own message, tested in ``tests/block.test`` (block-2.3 and
       2.5). ``make block`` runs the same test on the routed netlist
       (skelc, section 5.4).
   * - L1
     - Decks holding many cells sometimes aborted because the time step
       became too small.
     - low
     - Every deck holds one cell (section 6).
     - ``skelc::threshold::deck``, which writes one cell under test and
       its load into each deck.
   * - L2
     - Without its keeper, c2wf drifted in only two of its four held
       states.
     - low
     - The retention bench runs every held state (section 8.2).
     - The benches hold_c2wf_1, hold_c2cv_1, hold_c2asp_1 and
       hold_c2wfr_1 in ``signoff run``, whose held states and paths
       are tested in ``tests/hold.test`` (hold-1.1 to 1.4). On the
       extracted netlist of the keeper_removed copy, the two states
       that hold Z at 1 lose it within 1 ms and the other two move Z by
       less than 1 mV (skelc, section 1.2).
   * - L3
     - The kit's smallest latch was ambiguous, because sg13g2_dlhrq_1
       is the smallest by area and sg13g2_dlhq_1 has the fewest
       devices.
     - low
     - Both latches are measured, and sg13g2_dlhrq_1 on the same bench
       is the bound (section 8.3).
     - The leakage bench prints the worst state of both latches beside
       the cell's. ``tests/leak.test`` holds every held state of both
       latches to the kit's typical Liberty within a factor of 1.35
       (leak-5.2 and 5.3), and those of sg13g2_dlhrq_1 to an operating
       point within 1 % (leak-5.4).
   * - L4
     - The flow's Metal1 and Metal2 track pitches are the opposite of
       the tech LEF, so a pin on one grid can miss the router's Via1.
     - low
     - Every signal pin covers a Via1 landing on both grids
       (section 3).
     - The placer widens each signal pin over a landing on each grid
       (``tests/place.test``, place-1.4 and 2.15).
       ``skelc::lef::landings`` checks the written LEF, tested in
       ``tests/lef.test`` (lef-1.5 and, on the flow's grid, lef-1.6
       on every built cell, lef-3.1 to 3.15 on the check).
   * - L5
     - A conventional keeper at the 5 % gap is about 0.7 of the input
       stage's W/L, which costs about 20 % in delay.
     - low
     - None needed. The delay cost is expected and is reported.
     - The delays are in the Liberty files of both cells, and the
       document "Datasheet", section 6, sets them beside the C-element
       of kit cells on one handshake bench, with the reason c2cv_1 is
       slower.
   * - L6
     - A keeper_widened patch that breaks the build could be taken for
       a caught fault.
     - low
     - The patch states its factor of four and builds in two fingers
       (section 10).
     - The fault keeper_widened in ``signoff run`` (faults check). The
       widened cell, built in a scratch copy of the project, passed drc
       and lvs, and it no longer switches at any point of the row.
   * - C1
     - The 50 us and 5 us ramps were checked for lying on the plateau,
       and 50 to 100 us moved the thresholds by less than 0.5 mV.
     - none
     - A second, independent deck on the extracted netlist of c2cv_1
       later found the 5 us ramp off the plateau at 0.8 V, where
       doubling it moved VTH of A by 2.23 mV at tt and 2.07 mV at ss.
       The bench itself gave 2.5 mV at tt with its 2 ns step. The ramp
       now lasts 10 us at 1.2 V and doubles for every 0.2 V below, and
       doubling it moves no threshold of c2wf_1 or c2cv_1 by more than
       0.63 mV. Its maximum step is the ramp over 2500, because a step
       of the ramp over 100 left 12 mV of doubt in the crossing.
     - ``tests/threshold.test``: threshold-5.1 at every corner and
       supply of every vt bench on the extracted netlists, threshold-5.4
       on A of c2cv_1 at tt 0.8 V, and threshold-5.5 against a DC sweep
       along the held state.
   * - C2
     - Without its keeper, Z moved 10 % within about 100 us at tt and
       12 us at ss, so a 1 ms hold catches keeper_removed.
     - none
     - None needed, no fault found.
     - The fault keeper_removed in ``signoff run`` (faults), which the
       row retention_c2wf_1 catches at 99.969 % to 100 % of VDD at
       every point. On the extracted netlist without the keeper, Z left
       10 % of VDD after 110 to 127 us at tt and 6 to 12 us at ss, in
       the run of 2026-12-23 at commit ab166bb, after the resize of
       c2wf_1 (107 to 121 us and 7 to 13 us before it). The
       drift of Y is checked against leakage current times time over
       the capacitance of Y in ``tests/hold.test`` (hold-8.1).
   * - C3
     - A cell that never switches gives a failed measure, which the
       threshold row scores as a failure, so keeper_widened is caught.
     - none
     - None needed, no fault found.
     - ``tests/threshold.test`` (threshold-2.5), and the fault
       keeper_widened, which the row vt_order_c2wf_1 catches at -100 %.
   * - C4
     - The reset protocol and the X rows of the UDPs were checked to
       settle every lane to zero.
     - none
     - None needed, no fault found.
     - The reset protocol by ``make explore`` (``block/explore.py``),
       whose ternary simulation from X leaves no stage of either lane
       undefined, and by ``tests/explorer.test`` (explorer-1.1, and
       explorer-3.2, in which the swapped c2asp_1 instance is left at
       X). The X rows of the UDPs by the token test, which fails on a
       port at X after reset (``tests/block.test``, block-2.3 and 2.5),
       on the block netlist and, in ``make block``, on the routed one.
   * - N1
     - The threshold bench can measure A of c2asp_1 and c2asn_1 in the
       easy side-input state only (B = 1 while A falls on c2asp_1),
       which hides a missing gap.
     - high
     - Each edge is measured in every side-input state that enables
       it, and gap_pct takes the lowest VTH and the highest VTL. The
       keeper sweep uses the same rule.
     - ``tests/threshold.test`` (threshold-1.2, 1.3 and 2.3). The sweep
       calls the same measurement, and the keeper sweep of c2asp_1 in
       ``make study`` measured A in both states of B at every point.
       The bench vt_c2asp_1 runs the same plan on the extracted
       netlist in ``signoff run``. c2asn_1 is not drawn yet
       (``plan:cell:c2asn_1``).
   * - S1
     - RESET_B of c2wfr_1 is planned for both edges, because release
       with A = B = 1 raises Z, so the gap row holds RESET_B and the
       one-edge rows of c2wfr_1 can never pass.
     - high
     - The circuit table names the asserting edge of RESET_B and SET,
       the one-edge rows judge that edge, the release threshold is
       reported beside them, and the Liberty arcs follow the statetable
       (sections 2.1 and 7.2).
     - ``skelc::threshold::plan`` and ``figures``, tested in
       ``tests/threshold.test`` (threshold-1.4 to 1.8 for the reset and
       set plans, 2.6 and 2.7 for the release). ``tests/views.test``
       (views-6.1 to 6.3) covers the clear and preset arcs. The bench
       vt_c2wfr_1 runs the plan on the extracted netlist in ``signoff
       run``. c2wfs_1 is not drawn yet (``plan:cell:c2wfs_1``).
   * - S2
     - Yosys without ``-lib`` stops on the kit's own sg13g2_lgcp_1, and
       ABC could not read skelc_tt.lib while IQ was not declared.
     - high
     - IQ is an internal pin, the libraries are read with ``-lib``, and
       a small design is mapped with ABC beside the kit's library
       (section 5.2).
     - ``tests/views.test``: views-1.2 (Yosys with ``-lib``), views-2.1
       and 2.2 (ABC at tt and ss), views-2.3 and 3.2 on a library with
       the old form, and views-3.1 (OpenSTA pin directions).
   * - S3
     - The patch of keeper_widened relies on the hand-written placer to
       split the widened keeper PMOS into two fingers, and stops the
       build once one placer draws from the table.
     - high
     - The patch is derived again against the table entry, with the
       keeper PMOS as two fingers in the placement data.
     - ``tests/place.test`` (place-3.3) applies the patch to a copy
       and draws the widened cell with two keeper PMOS fingers.
       The fault itself runs in ``signoff run`` (faults).
   * - S4
     - keeper_widened was built with ``make lib``, which redraws and
       characterises every cell, so two such faults at twelve cells
       would take about 34 core-minutes against the 10 budgeted.
     - high
     - Each fault builds only the cell it patches (section 10).
     - ``make layout CELL=c2wf_1``, the build of keeper_widened in
       ``signoff/skelc.toml``, which draws and extracts c2wf_1 alone
       (``tests/make.test``, make-1.7). The widened cell does not
       switch, so it cannot be characterised, and the build stops at
       extraction.
   * - S5
     - The only threshold cross-check ran on sg13g2_inv_1, whose VTL
       equals VTH, so a deck that reversed the ramp or swapped VTL and
       VTH would still pass it.
     - high
     - A second cross-check runs the bench on a copy of c2wf_1 without
       its keeper, whose gap must be below -20 % of VDD (section 7.1).
     - ``tests/threshold.test``, threshold-5.6 on the schematic of
       c2wf_1 without its keeper at tt 1.2 V, with threshold-7.7 to 7.9
       at the limit. ``tests/hold.test``, hold-6.3, runs the bench
       script of vt_c2wf_1 on the extracted netlist of the
       keeper_removed copy at tt 1.2 V, which gave a gap of -60.6 % in
       the run of 2026-12-23 at commit ab166bb (-58.9 % before the
       resize of c2wf_1).

2  Review of the block checks and the user's session
=====================================================

A review of the project at commit 50f7a7b ran the block checks on lane
variants and bad netlists, planted one-line bugs in a scratch copy, and
ran the user's session and the make targets as the README gives them.
Rows B1 to B7 are the block checks, of which B1 to B6 are the findings
of section 5 of "Design review of the skelc architecture", M1 to M5 the
session and the targets, and D1 to D3 the documents and lists. Row D4
was found after that review. The findings and their cover are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 34 20

   * - id
     - failing case
     - severity
     - fix in the design
     - covered by
   * - B1
     - A lane whose first stage never rises, beside a ring that reset
       starts, passed the explorer, because its deadlock check fired
       only when nothing was excited.
     - high
     - From every reachable state of a lane, a state in which a token
       enters and one in which a token leaves must be reachable, and a
       lane that fails is a progress finding (section 9.2).
     - ``tests/explorer.test``, explorer-3.7 (the first stage never
       rises) and 3.8 (one token passes, then the lane holds), with
       explorer-3.6, the ring beside a working stage, which passes.
   * - B2
     - With the out_req and out_ack ports of the two lanes swapped, the
       explorer merged the lanes, counted their tokens together and
       stopped at its state limit naming no net.
     - high
     - Each lane's ports are paired from the netlist, each lane is
       explored alone, and a net that joins two lanes is named as an
       error before exploring.
     - ``tests/explorer.test``, explorer-6.1 to 6.6, of which 6.2 runs
       the swapped block with a limit of 100,000,000 states.
   * - B3
     - A stage reset by the other lane's RESET_B passed both checks,
       because both resets were released together.
     - medium
     - The token test pulses each lane in reset while the other carries
       tokens, and the running lane must neither create nor lose one.
     - ``tests/block.test``, block-2.7 and 2.8, one stage of each lane
       on the other lane's reset.
   * - B4
     - A netlist with ``assign x = ~y`` in place of a kit inverter passed
       the token test.
     - high
     - The netlist is read alone through Yosys before simulation, and
       anything but instances of skelc and kit cells and connections of
       one net to another is refused with its file and line.
     - ``tests/block.test``, block-6.1 to 6.8 (assign, always block,
       gate primitive, unknown module, constants, a module named after a
       cell, a specify block, an unread line).
   * - B5
     - An attribute on a kit instance's line hid it from the kit-cell
       copier, which stopped Icarus on an unknown module.
     - high
     - The kit cells are listed from the netlist read through Yosys.
     - ``tests/block.test``, block-1.2 (attributes on every inverter
       line) and 1.3 (a netlist in the form OpenROAD writes, with escaped
       names and fill cells).
   * - B6
     - Six planted bugs passed ``make test``: missing edges dropped from
       wrong_edges, the fallback deck's step scale ignored, the release
       figures written greatest first, a failed run dropped from the
       gap beside a good one, the reset-state limit compared with >,
       and the final token count compared with &&.
     - medium
     - A case for each.
     - ``tests/slope.test``, slope-5.6 (a simulated run with missing
       edges), 4.8 and 4.9 (the fallback deck's step and step limit).
       ``tests/threshold.test``, threshold-2.9 and 2.10 (release order),
       2.8 (a failed run beside a good one). ``tests/explorer.test``,
       explorer-4.4 and 4.5 (at the reset limit and one past it).
       ``tests/block.test``, block-3.5 and 3.6 (one token over on one
       side alone). Each planted bug was applied to a scratch copy and
       made its case fail.
   * - B7
     - A netlist cut short made Icarus blame a cell model and the
       explorer name line 1.
     - medium
     - Yosys reads the netlist alone first, and an unexpected end of
       file is named at the last line of the file, because Yosys 0.69
       names line 1.
     - ``tests/block.test``, block-4.2, 4.8 and 4.9.
       ``tests/explorer.test``, explorer-5.12 to 5.14.
   * - M1
     - The user's session with PDK_ROOT unset stopped at once, while
       make took /opt/pdk.
     - medium
     - The package takes /opt/pdk when PDK_ROOT is unset or empty, as
       make and CI do (skelc, section 2).
     - ``tests/make.test``, make-2.1 to 2.4.
   * - M2
     - ``make block`` did nothing and exited 0, because the folder block/
       stood for the target, and ``make corners`` had no rule.
     - medium
     - Every command of the README is a phony target, ``make help``
       lists them, and a command not built yet fails with the stage
       that builds it.
     - ``tests/make.test``, make-3.1 to 3.7.
   * - M3
     - ``skelc::thresholds -corner slow`` was refused while ``skelc::leak``
       took it, and ``skelc::views`` of an unknown cell listed nothing.
     - low
     - One table of corner and temperature words and one option parser
       serve every command.
     - ``tests/build.test``, build-3.1 to 3.10.
   * - M4
     - ``make cell CELL=c2xx_1`` was refused but touched build/lib.stamp.
     - low
     - The cell names are checked before anything is written.
     - ``tests/make.test``, make-1.8.
   * - M5
     - An interrupt of ``make lib`` left ngspice runs going after make
       returned, and libraries holding new and old cells side by side.
     - medium
     - Each ngspice run is started by a wrapper that ends it with its
       caller, the pool ends its runs when one is killed, and every view
       is written to a temporary file and renamed into place.
     - ``tests/runner.test``, runner-3.1 to 3.6. ``tests/make.test``,
       make-4.1 to 4.3. ``tests/views.test``, views-7.1 to 7.7.
   * - D1
     - plan:slope_bench stood in ``signoff/pending`` though the benches
       were built and passed.
     - low
     - The row was removed.
     - ``signoff/pending``.
   * - D2
     - The README and two test files said that a count was derived or
       counted by a person.
     - low
     - Each now says how the count follows from the protocol or the
       handshake, or that it was recorded from a run.
     - README section 5.3, ``tests/explorer.test`` and
       ``tests/slope.test``.
   * - D3
     - ``signoff run`` left an empty op.sp in the project's root.
     - low
     - The only deck named op.sp, the operating point of
       ``tests/leak.test``, runs by its full path in its own folder.
     - ``tests/leak.test``, leak-5.5, and ``tests/runner.test``,
       runner-4.1. A whole ``signoff run`` of the merged tree left no
       op.sp, so the source of the file seen in the review was not
       found.
   * - D4
     - No document gave the supply range; above 1.2 V, input A of c2wf_2
       and c2wfr_1 loses the threshold order.
     - medium
     - The range, and the failing case above it, are stated.
     - README section 1, and section 1 of the datasheet.
