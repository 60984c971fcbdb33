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
A CI run on a clean clone, a trial of the library as a new user and a block
designer would use it, a profile of one characterisation session, and the
block run beside the platform's own repairing flow added cases 23 to 29.
The changes that those cases brought were reviewed in the same way, with the
generator and small schematic decks run, and that review added cases 30 to 33.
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
     - The Icarus half is planted. The [[fault]] entry
       ``tests/faults/polarity_level.patch`` gives true level 4, gray cells
       included, the cells of the other polarity, and its ``make sim`` must
       print FAIL in every whole ``signoff run``, since tb/adder_tb.v judges
       each vector against a + b + cin. tests/test_faults.py checks that the
       patch changes t_n11_l4 to t_n15_l4 alone and that the planted RTL gets
       0xFFFF + 1 wrong. The ngspice half waits for the path simulation.
       Pending: ``itty:fault:polarity_pathsim``, ``itty:proof:pathsim``.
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
     - ``make drive`` writes the committed flow/ks16.drive.toml at design
       time, and ``make rtl`` writes rtl/ks16.v and reports/ks16_netlist.txt
       from the catalogue, the library list, the graph and that table. signoff
       ``rebuilt`` holds both to what CI builds, as it holds the committed
       CDL, Verilog, LEF, Liberty and layout records. tests/test_adder.py
       holds the committed RTL to the generator's output and the committed
       table to the fanout step. ``make block`` reads the built RTL, LEF,
       Liberty and GDS. The drive table holds the fanout step alone, and the path
       step is not built (row 17).
   * - 5
     - lclayout is not reproducible without a fixed PYTHONHASHSEED, so
       ``rebuilt`` could fail on some runs only.
     - high
     - A fixed PYTHONHASHSEED, recorded in the layout record, and effort
       bounded by count, its SMT placer included (a Z3 resource count at
       each cell width). The seed alone is not enough, because two of
       lclayout's hashes follow the address of None (row 23).
     - tests/test_lclayout.py builds itc_gryi_1 twice, with randomised
       addresses, and compares GDS and LEF byte for byte, and signoff
       ``rebuilt`` compares the layout record that CI's trial writes,
       failing items and places included.
   * - 6
     - c4 entered the tree at the wrong polarity, which put a kit inverter
       between the ripple and level 1 on the a0 to s15 path.
     - high
     - cin and the operands of stages 0 and 2 enter through input inverters,
       so c4n arrives at the polarity of level 0.
     - A ripple stage whose carry-in is negative takes inverted operands,
       so with the maj3_1 stand-in the true ripple takes a, b and cin
       inverted, and the generator stops where the ripple's last carry has
       the wrong polarity for level 0. reports/ks16_netlist.txt gives the
       place of every kit inverter, and tests/test_adder.py finds each at the
       block's inputs, off the carry path or at cout. With itc_majn_1 drawn,
       the same tests find the true ripple alternating from t_c1 to t_c4n
       and a 3-bit ripple refused. Pending: ``itty:target:polarity/ks16``
       for the output inverters of the eight maj3 stand-ins (row 15).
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
     - No timing or design repair, DONT_USE_CELLS on the library's cells,
       dont_touch held through the floorplan and resize steps alone, whose
       repair has no switch, and a 5.0 ns virtual clock that only references
       the arrivals.
     - ``make block`` and ``make reference`` end with
       ``python -m itty_carry.netcompare``, which fails on any logic cell that
       the flow added, removed or resized between the synthesised and the
       final netlist, with tap, fill, decap and diode cells set apart.
       tests/test_netcompare.py covers an added buffer, a resized cell and a
       removed cell. tests/test_adder.py::test_cell_counts finds all five
       library cells in the generator's netlist.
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
       with its Liberty or a kit cell. Not built yet: the path step and the
       placing of each drive-2 cell that no step chose. Pending:
       ``itty:proof:drive_path``.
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
   * - 23
     - A clean clone of f653417 in another folder, run as CI runs it, failed
       ``rebuilt``: the lclayout trial of itc_gryi_1 drew another route there
       (3 KLayout li.3, 11 Magic li.3 and 2 li.c2 markers against the
       committed 2, 6 and none), every time in that folder, with the same
       lclayout log and with address randomisation off.
     - high
     - CPython 3.11 hashes None by its address in libpython, and two hashes
       of lclayout take None in: a transistor's (its threshold voltage is
       always None), which orders the set of placed transistors, and the
       corner-avoiding router's nodes, (None, node) for a node of one
       orientation. The load address moves with the stack limit as well as
       with randomisation. The launcher (itty_carry/layout/launch.py)
       replaces both by hashes of names and numbers, which PYTHONHASHSEED
       alone fixes, and no longer turns randomisation off.
     - tests/test_lclayout.py runs the trial of itc_gryi_1 from two folders
       of different length and holds both records to the committed one, and
       shows in two processes whose None lies at different addresses that
       lclayout's transistor hash moves while the launcher's hashes and node
       order do not. It also holds the launcher's routing graph to
       lclayout's own, node for node and edge for edge, with a string in
       place of None. signoff ``rebuilt`` compares the record that CI's
       trial writes.
   * - 24
     - ``yosys-abc -c "read_lib -w <kit tt Liberty> lib/tt/itc_blkn_1.lib"``
       printed ``Cannot parse cell itc_blkn_1``. ABC parses a Liberty
       function with its genlib reader, in which PIN is a keyword, so a flow
       that lets ABC choose cells lost the cell, and itc_gryn would too.
     - high
     - Active-low inputs take the kit's suffix _N (A_N of
       sky130_fd_sc_hd__nand2b_1): GI_N, PI_N, GJ_N and PJ_N.
     - ``make lib`` reads every built Liberty with ``yosys-abc read_lib``
       after the kit's tt Liberty, through ``python -m itty_carry.abcread``,
       and fails unless ABC takes every cell. tests/test_abcread.py does the
       same with every committed Liberty (the kit comparison set read alone,
       since it keeps the kit's cell names), and holds that a copy of
       itc_blkn_1 with PI_N named PIN is refused, as are a cell without a
       function, a missing, garbled or empty file and a missing ABC.
   * - 25
     - A catalogue entry whose function was changed but not its stages
       built with exit 0 and wrote the wrong Verilog assign and Liberty
       function. Only a unit test of the catalogue caught it.
     - medium
     - The catalogue loader refuses such an entry in one line.
     - Not built yet: the catalogue loader checks each entry's keys,
       expressions and sizes, but not its function against its stages.
       tests/test_catalog.py::test_stages_compose_to_function holds the
       committed catalogue to its stages, and no test gives the loader an
       entry that disagrees. Pending: ``itty:proof:catalog_function``.
   * - 26
     - ``make char`` on a fresh clone stops on missing CDL with no hint of
       ``make cells``. ``CORNERS="tt nokit"`` is refused only after every
       cell is extracted again. A comment added to the catalogue makes all
       ten sessions stale (17.5 min). SIGINT to make alone leaves the
       characteriser running for 3 min, and two runs in one folder write the
       same files.
     - medium
     - Inputs are checked before any work, a session goes stale only when
       its cell's own entry changes, and the characteriser handles signals
       and locks its folder.
     - Not built yet: ``make char`` runs ``signoff extract`` before any
       check of the CDL or the corners, the characteriser's staleness hash
       covers the whole catalogue file, and it has no signal handling and no
       lock. Pending: ``itty:proof:char_inputs``.
   * - 27
     - The behavioural row was a + b + cin held as synthesised (3.190 ns at
       tt). The platform's own flow with its arithmetic operators swapped
       reaches 1.590 ns at tt and 3.099 ns at ss, so the block at 2.691 ns
       looked 16% faster than the adder a user would get, when it is 69%
       slower.
     - high
     - The anchor runs the platform's repairing flow with
       SWAP_ARITH_OPERATORS at a fixed list of periods, and the held row is
       named as held.
     - Not built yet: ``make reference-behavioural`` still runs
       rtl/ks16_behavioural.v through the ks16 flow with repair off, and
       reports/block/behavioural.csv gives the held adder as
       ``behavioural``. Pending: ``itty:proof:behavioural_anchor``.
   * - 28
     - The largest time step grew with the load and was not held to the
       ramp. At 23 ps slew and 32 fF on itc_sumx_1 at tt it allowed 20 ps
       steps during a 38 ps ramp, and halving the step moved that delay by
       3.7 ps (0.79%), while the halving check ran at mid-table only, where
       nothing moved by more than 0.152 ps.
     - medium
     - The step is also bounded by a fraction of the ramp, and the halving
       check runs at each table's corner points and at mid-table.
     - Not built yet: the largest step is still 3% of the ramp plus
       20 ns/pF of load, at most 20 ps, and ``--halving`` runs the
       mid-table point alone. Pending: ``itty:proof:time_step``.
   * - 29
     - The leakage correction took the supply current at the window's end as
       leakage. Where the output was still charging, a window cut 20% short
       moved one entry of itc_blkn_1 at ss by 77%.
     - medium
     - Each energy is taken over a window in which the supply current has
       returned to leakage within a stated bound.
     - Not built yet: the characteriser still takes the supply current at
       the stop as leakage from the input's midpoint on, and no test sets an
       entry beside the same event with a window twice as long. Pending:
       ``itty:proof:energy_window``.
   * - 30
     - The first step of the second release, the first release's library
       with itc_majn_1 and the committed drive table, sends t_rip3 and
       c_rip3 to itc_majn_2, which maps to sky130_fd_sc_hd__maj3_2. Only the
       kind is swapped, so CI and CON drive nothing. With the pins mapped by
       hand the polarity is still wrong, because the ripple's operand
       inversion follows the library and not the instance. 0 + 0 + 0 then
       gives 0x00010, and every vector of the three sets fails. itc_gryn_1
       ahead of itc_gryn_2 does the same to c_n4_l1.
     - high
     - The generator applies the drive table first, chooses each stage's
       operand polarity from the instance's final cell, and sends every
       stand-in through its pin map. An undrawn drive-2 cell takes its drawn
       drive-1 cell, because a kit stand-in would put a restoring stage back
       on the carry path.
     - Not built yet: ``python -m itty_carry.adder`` places every cell from
       the library list and then swaps the kind of each instance that the
       drive table names, pins unchanged, and an undrawn drive-2 cell still
       maps to its kit stand-in.
       tests/test_adder.py::test_itc_majn_drawn_alternates_the_ripple draws
       itc_majn_1 without the drive table and checks the true ripple's
       carry nets alone. Pending: ``itty:proof:interim_libraries``.
   * - 31
     - The ratio band allows a factor of 1.35 between corners, while the
       ratio moves by 1.36 to 1.68 between ss and ff in the kit's own
       Liberty and by 1.51 to 1.65 on the project's schematics. ss needs a
       tt ratio of at least about 1.02 and ff one of at most about 0.90, so
       no sizing meets tt, ss and ff at once.
     - high, next release
     - The statement of work names no corner for the target, so it binds at
       tt and ss, where the cells are sized and characterised in CI. The
       ratio at ff and the other corners is reported in the datasheet beside
       the kit cell's.
     - The ratio rows name no corners of their own, so signoff judges each
       at the two corners of the sign-off configuration, tt and ss, and
       tests/test_decks.py::test_committed_rows_name_every_printed_ratio
       fails a row that names corners or a stretch. Not built yet: the
       reason beside the rows, and the datasheet with its ff column.
       Pending: ``itty:view:datasheet``, ``itty:release:ff_corner``.
   * - 32
     - 24 sessions at the 60 s limit on 2 cores take 720 s before extraction
       and the spot check, against a char budget of 600 s. The profile's
       measures bring itc_blkn_1 at ss to about 75 s of solving, and
       itc_blki_2 and itc_blkn_2 hold twice the fingers.
     - medium
     - Sessions must average at most 45 s on one idle core, and the largest
       session is profiled again on the drive-2 cells.
     - Not built yet: nothing holds the sessions to that average, and the
       drive-2 cells are not drawn. The char group's time stands in
       reports/ci_times.csv, and
       tests/test_budget.py::test_committed_reference_and_pending_agree
       keeps its row listed while the group is over budget. Pending:
       ``itty:budget:char``, ``itty:cell:itc_blki_2``,
       ``itty:cell:itc_blkn_2``.
   * - 33
     - The platform times the anchor on the kit's published tables, which
       run 4% to 18% faster at tt than the project's own characterisation of
       the same kit cells, while the library's cells have only their own. Its
       1.590 ns then stands for about 1.66 to 1.87 ns on the block's footing,
       a bias as large as the gap between the repaired blocks, and at ss the
       bias runs both ways (0.80 to 1.05).
     - medium
     - ``make kitchar`` covers the anchor's kit cells, and every block is
       timed on the project's own characterisation of every cell, with the
       kit-table figure in a column of its own.
     - Not built yet: ``make sta`` times each block with the kit's Liberty
       for kit cells, and ``make kitchar`` holds the fourteen kit cells of
       the comparisons and the block, not those of the anchor (row 27).
       Pending: ``itty:target:spread/ks16``, which waits for that timing
       run, and ``itty:proof:behavioural_anchor``.
