.. ------------------------------------------------------------------
.. design_review.rst : faults found in the plan, and their cover
.. ------------------------------------------------------------------

========================
itty-carry design review
========================

1 Method
========

Before any design work, reviewers who had only the statement of work and the
plan worked concrete cases through it, and each fault below was shown with a
failing case. A second reading of the plan and the specification added cases
11 to 13. The change of the carry network to a true rail and a complement rail
was reviewed once more in the same way, with Python models of both rails and
the kit's Liberty tables as stand-ins, and that review added cases 14 to 17.
Measurements of the first release moved the sizing rule, the layout record
and the CI budgets, and a review of that change added cases 18 to 22.
Each row gives the fix or the reason for none, and the test or run that covers
it. Where that cover is not built yet, the row says so and a row of
signoff/pending stands for it.

2 Findings
==========

The table lists every finding with its severity and cover.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 1
     - The PI/GJ swap reached no layout: the patched layout netlist was
       rewritten by ``make cell``, the generator drew from the catalogue, and
       an LVS mismatch fell back to a clean redraw, so ``lvs`` passed.
     - high
     - Both engines draw from the layout netlist, the fault patches the
       netlist writer for itc_gryi_1 alone, and the committed layout record
       fixes the engine.
     - The [[fault]] entry ``tests/faults/gryi_pi_gj_swap.patch`` must fail
       ``lvs:itc_gryi_1`` in every ``signoff run``. tests/test_faults.py
       checks that the patch still swaps the stack of the layout netlist and
       leaves the schematic alone.
   * - 2
     - The ngspice half of the polarity fault compared the faulty block with
       its own Verilog model, and both settle at s = 0xCCC0.
     - high
     - pathsim judges against a + b + cin, and the fault patches the
       generator to flip one whole level on the a0 to s15 path.
     - Not built yet. Pending: ``itty:fault:polarity_level``,
       ``itty:proof:pathsim``.
   * - 3
     - The CI budget held only on 8 cores, against 60 minutes on the 2 that
       the machine kind guarantees.
     - high
     - Budgets on 2 cores, and ``make test`` leaves out the design-time
       commands.
     - ``make test`` prints each step's time beside its budget. The
       reference run is committed as reports/ci_times.csv, and
       tests/test_budget.py fails where a group over budget in it has no
       ``itty:budget`` row or a row stands for a group within budget.
   * - 4
     - The drive pass read arrivals that only the same ``make block`` writes,
       so committed RTL and timing could never equal rebuilt ones.
     - high
     - A design-time ``make drive`` writes a committed table, and every step
       reads built views.
     - signoff ``rebuilt`` on the committed CDL, Verilog, LEF and layout
       record now. The block and its drive table are not built yet
       (pending: ``itc:routed``).
   * - 5
     - lclayout is not reproducible without a fixed PYTHONHASHSEED, so
       ``rebuilt`` could fail on some runs only.
     - high
     - A fixed PYTHONHASHSEED, recorded in the layout record, and effort
       bounded by count, its SMT placer included (a Z3 resource count at
       each cell width). The seed alone proved not enough, because lclayout
       also orders some objects by address, so it runs with address
       randomisation off (setarch), in its own folder, with a fixed
       environment.
     - tests/test_lclayout.py builds itc_gryi_1 twice and compares GDS and
       LEF byte for byte, and signoff ``rebuilt`` compares the layout record
       that CI's trial writes, failing items and places included.
   * - 6
     - c4 entered the tree at the wrong polarity, which put a kit inverter
       between the ripple and level 1 on the a0 to s15 path.
     - high
     - cin and the operands of stages 0 and 2 enter through input inverters,
       so c4n arrives at the polarity of level 0.
     - Not built yet. Pending: ``itty:target:polarity/ks16``.
   * - 7
     - nfets of 0.36 um cannot be simulated, since the combined models have
       no nfet_01v8 bin below 0.42 um at L = 0.15 um.
     - high
     - Every finger is at least 0.42 um, folded unequally where an equal split
       falls off the 0.005 um grid.
     - tests/test_catalog.py rejects fingers of 0.415 um, 0.655 um (nfet)
       and 1.005 um (pfet), and accepts the limits themselves.
   * - 8
     - A swapped edge hides once rise and fall are balanced, and pathsim
       drove only a0 rising against OpenSTA's slowest edge.
     - high
     - Both a0 edges are simulated, and the exchanged arc must differ by more
       than twice the arcs band at every point of one corner.
     - The [[fault]] entry ``tests/faults/rise_fall_exchange.patch`` must
       fail ``arcs`` in every ``signoff run``. No arc's delay tables differ by
       twice the band at every point, so the patch exchanges C to S of
       itc_sumx_1, whose transition tables do at tt and ss.
       tests/test_liberty.py holds the committed tables to that, and
       tests/test_faults.py checks that the patch exchanges that arc alone.
       The pathsim half is not built yet. Pending: ``itty:proof:pathsim``.
   * - 9
     - ngspice runs 5% to 25% slower than the kit's Liberty on the kit's own
       extracted cells, so a reference timed by the kit's Liberty gains about
       13% a stage.
     - medium
     - Kit cells are characterised by the project's own characteriser, and
       the kit's published figures stand in a column of their own.
     - ``make kitchar`` characterises the fourteen kit cells of the
       comparisons and the block at tt and ss into reports/kitchar, and
       reports/kit_comparison.csv gives the kit's published worst edge in a
       column of its own. CI characterises sky130_fd_sc_hd__a21oi_1 again at
       tt, and ``rebuilt`` holds it to the committed copy within 1%.
       tests/test_kitchar.py sets its A1 to Y cell_rise at mid-table beside
       the kit's own table.
   * - 10
     - The flow's timing repair would resize the two blocks unequally and
       could drop a library cell from the block.
     - medium
     - No timing or design repair, set_dont_touch after synthesis, and a
       5.0 ns virtual clock that only references the arrivals.
     - Not built yet. Pending: ``itc:routed``.
   * - 11
     - The PN stage of itc_pgn_1 read the GN pin, so PN waited for GN and
       its delay followed GN's load, which no Liberty table holds. At tt, A
       rising with B = 1 gave PN 131 ps at 0.5 fF on GN, 226 ps at 10 fF and
       725 ps at 74 fF.
     - high
     - PN takes its own NAND of A and B (stage X in the catalogue), so GN's
       load no longer reaches it. The same run gives 124.6 ps at every GN
       load.
     - tests/test_cases.py runs tests/cases/pgn_gn_load.sp and asserts both
       the case and the fix. On the drawn cell, the signoff row
       ``pgn_gn_load`` runs benches/pgn_gn_load.sp on the extracted netlist
       at tt and ss in every whole ``signoff run``, and
       tests/test_pgn_gn_load.py shows that the same bench fails the row on
       a cell whose PN stage reads GN.
   * - 12
     - A single-rail Kogge-Stone tree of this width has five wrong-polarity
       reads of c4 to c7, so the no-inverter target can never be met and no
       release can be cut.
     - high
     - A complement rail of the ripple slice and prefix nodes 4 to 6, on
       operands inverted at the block's inputs only, serves every read of the
       other polarity.
     - The generator writes the two rails (reports/ks16_netlist.txt lists
       the six cross-rail reads), and tests/test_adder.py simulates
       rtl/ks16.v over the three input sets and holds the reads to the
       architecture's table. ``make sim`` runs the same sets in Icarus, and
       ``python -m itty_carry.targets`` finds no kit inverter between carry
       cells. Pending: ``itty:target:polarity/ks16`` for the stand-ins'
       inner stages (row 15).
   * - 14
     - The complement rail inverts carries, not black nodes. Brent-Kung 16
       reads node 5 of level 0 at level 6 across the rails, and a = 0x0020,
       b = 0 sums to 0x0060 (2,138 of 3,027 vectors wrong).
     - high
     - The generator refuses a cross-rail read of a black node, naming the
       node and level. Kogge-Stone reads only finished carries across the
       rails, so it is exact. The remedy for Brent-Kung and Han-Carlson is
       chosen in the next release.
     - tests/test_adder.py::test_brent_kung_is_refused_by_name, whose
       message names true node 5 reading black node 5 of level 0 at level 6
       with every other such read. Pending: ``itty:release:brent_kung``,
       ``itty:release:han_carlson``.
   * - 15
     - The polarity target counted no inverter inside a stand-in, while
       sky130_fd_sc_hd__maj3_1 is an inverting majority and an inverter, so
       each rail's stand-in ripple holds four restoring stages (3.37 ns of
       the 5.17 ns from a0 to s15 at ss in a Liberty estimate).
     - medium
     - The target counts every restoring stage between carry cells, a
       stand-in with its inner stages from the kit's CDL, and the row stays
       until itc_majn is drawn.
     - ``python -m itty_carry.targets`` reads each kit cell's stages from
       the kit's CDL and counts 8 in rtl/ks16.v, one in each maj3 stand-in,
       and holds the pending row to that count in every ``make test``.
       tests/test_targets.py covers one inverter between carry cells, a
       clean netlist, maj3_1, and missing and garbled netlists. Pending:
       ``itty:target:polarity/ks16``, ``itty:cell:itc_majn_1``.
   * - 16
     - t_PA was set beside the path from a0, which has another shape (four
       ripple cells, three prefix cells and the sum, about 2.19 ns against
       1.01 ns), a factor of 2.2 that says nothing of the model.
     - medium
     - t_PA stands beside OpenSTA's path from a14 to s15, and the a0 path
       beside 4 t_majn + 3 t_pg_prefix + t_XOR on a line of its own.
     - Not built yet: the unit test that recomputes t_PA by hand from the
       committed Liberty. Pending: ``itty:proof:delay_model``.
   * - 17
     - The drive pass marked c4n, c4 and c5n for itc_majn_2 and itc_gryn_2 and
       moved two itc_gryi_1 to itc_gryi_2, none of which has a LEF or a
       Liberty in the first release, so ``make block`` failed.
     - medium
     - Every drive step chooses among the library list being built, and an
       undrawn drive-2 cell maps to maj3_2 or o21ai_2. ``make drive`` is run
       again whenever a stand-in is replaced.
     - ``make drive`` writes the fanout step into flow/ks16.drive.toml:
       maj3_2 for the two rails' c4n and c4 and o21ai_2 for the complement
       c5n, with the itc_pgn_1 cells that drive three inputs kept at drive 1
       because no itc_pgn_2 exists. tests/test_adder.py holds the committed
       table to the step and checks that every instance is a library cell
       with its Liberty or a kit cell. The path step comes with the block
       flow. Pending: ``itc:routed``.
   * - 13
     - A two-output event such as A rising on itc_pgn_1 with B = 1 switches
       GN and PN together. Storing the event's whole energy under both arcs
       reports it twice. At tt the event draws 11.4 fC from the supply, of
       which PN's 6.09 fF load takes 11.0 fC.
     - medium
     - The characteriser shares each event's energy among the outputs that
       switch, so their tables sum to it once. Where more than one state of an
       arc's side inputs sensitises it (PN of itc_pgn_1, for one), its power
       tables are given for each state under a ``when`` condition.
     - tests/test_char_sources.py sets the GN fall_power and PN rise_power
       entries of A beside one event of B = 1 and A rising simulated whole,
       within 10%, and checks pin capacitance against a capacitor, leakage
       against a DC operating point worked by hand and delay against an RC
       worked by hand. tests/test_char.py checks the split on made-up
       figures.
   * - 18
     - An arc whose ss ratio lies 18% below its tt ratio needs an extracted
       tt ratio of 1.073 to 1.12, and extraction moves a ratio by -0.06 to
       +0.10 against the schematic, so no schematic target reaches it.
     - high
     - The stage bench gives the starting widths, and each trial width is
       drawn, extracted and measured by ``signoff sim`` on the cell's ratio
       bench at tt and ss.
     - Not built yet: ``make size`` still balances the schematic at tt.
       The ratio benches (benches/ratio_CELL.sp) now run in every whole
       ``signoff run``, and their seven misses at ss stand as
       ``itc:spec:ratio_*`` rows. Pending: ``itty:proof:size_extracted``.
   * - 19
     - A pfet of 2.10 um in three fingers trimmed to two fingers of 0.945 um
       leaves a record of three columns, so the generator stops or draws
       fingers that netgen merges, and the reported count and area are wrong.
     - high
     - The layout record holds the generator's arrangement with a fingerprint
       of the layout netlist's fingers (names, kinds, widths and diffusion
       nets, without gate nets, so the planted PI/GJ swap still draws).
       ``make cell`` stops with "stale layout record, run make search" on a
       mismatch, and ``make size`` ends with ``make search``.
     - tests/test_record.py holds every committed record to the catalogue,
       and a catalogue with one finger count changed, or one width, fails
       with that message.
   * - 20
     - A loaded host stretched the whole run 2.26 times (26 min to 58 min
       43 s), so budgets taken from an idle run and judged on every run
       failed CI by the host it met.
     - high
     - Step times are printed beside idle budgets that sum to 30 minutes,
       half the limit, and never fail a run. ``itty:budget`` rows follow one
       committed idle reference run, with ``itty:budget:total`` while it
       stands over 30 minutes. Work is bounded by count: the recorded
       arrangement, and three lclayout widths a trial.
     - tests/test_budget.py: the committed reference against
       signoff/pending, and a wall time over its budget that passes
       ``python -m itty_carry.budget print``. A step that is new since the
       reference run stands on the list until the next reference run times
       it. The reference run of 5fad9d5 takes 1743 s in all, with the block
       step of ``make block`` and ``make reference`` at 152 s of its 7
       minutes.
   * - 21
     - Doubling a one-finger pfet of 0.95 um gives two fingers on a shared
       drain, a layout whose extraction shift can differ from drive 1's by
       more than the 0.03 margin, so itc_gryi_2 can read 1.18.
     - medium
     - A drive-2 cell starts from doubled widths and is sized on its own
       extracted cell by the same rule.
     - Not built yet: no drive-2 cell is drawn. Pending:
       ``itty:cell:itc_blki_2``, ``itty:cell:itc_blkn_2``,
       ``itty:cell:itc_gryi_2``.
   * - 22
     - The three GN arcs of itc_gryi_1 rise through one pfet pair, so
       trimming pfets scales their ratios together, and a solution exists
       only while r_GI / r_PI stays below about 1.044 at tt.
     - medium
     - ``make size`` prints each pull-up's feasible window first, moves
       nfets within the carry-path rule where a window is empty, and lists
       the row with its figure where that fails too.
     - Not built yet: the window print and the nfet move. Pending:
       ``itty:proof:size_extracted``.
