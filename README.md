# itty-carry

itty-carry is a SKY130 standard-cell library for the carry path of a 16-bit hybrid adder: a 4-bit ripple slice under a Kogge-Stone prefix tree whose levels alternate in polarity. Every cell is one or two inverting static CMOS stages on the sky130_fd_sc_hd row, so it abuts the kit's cells in any order and flip, and the library comes with every view that a block flow needs.

## 1 Cells

The catalogue (cells/catalog.toml) holds twelve cells. The five cells of release 1 come first, and the other seven follow in release 2. Each is set beside the kit cell of the same function.

| cell | function | kit cell | release | state |
|---|---|---|---|---|
| itc_gryi_1 | GN = !(GI \| PI&GJ) | sky130_fd_sc_hd__a21oi_1 | 1 | sized, drawn, characterised at tt and ss, and signed off in drc, abutment, lvs, pex, lef, original, logic, liberty and arcs |
| itc_pgn_1 | GN = !(A&B), PN = !(A^B) | sky130_fd_sc_hd__ha_1 | 1 | as itc_gryi_1, drawn with one met1 jumper, and in the pgn_gn_load row |
| itc_blki_1 | GN = !(GI \| PI&GJ), PN = !(PI&PJ) | sky130_fd_sc_hd__a21oi_1 and nand2_1 | 1 | as itc_gryi_1 |
| itc_blkn_1 | G = !(GI_N&(PI_N\|GJ_N)), P = !(PI_N\|PJ_N) | sky130_fd_sc_hd__o21ai_1 and nor2_1 | 1 | as itc_gryi_1 |
| itc_sumx_1 | S = P^C | sky130_fd_sc_hd__xor2_1 | 1 | as itc_gryi_1 |
| itc_blki_2, itc_blkn_2, itc_gryi_2 | as drive 1, twice the width | a21oi_2, nand2_2, o21ai_2, nor2_2 | 2 | in the catalogue |
| itc_gryn_1, itc_gryn_2 | G = !(GI_N&(PI_N\|GJ_N)) | o21ai_1, o21ai_2 | 2 | in the catalogue |
| itc_majn_1, itc_majn_2 | CON = !maj(A,B,CI) | maj3_1, maj3_2 | 2 | in the catalogue |

Pins follow the kit's order: inputs, then VGND VNB VPB VPWR, then outputs. An active-low input takes the kit's suffix _N (A_N of sky130_fd_sc_hd__nand2b_1), so the inputs of itc_blkn and itc_gryn are GI_N, PI_N, GJ_N and PJ_N. ABC reads a Liberty function through its genlib parser, in which PIN is a keyword, and with an input named PIN it refused the whole of itc_blkn_1 (`Cannot parse cell itc_blkn_1`). `make lib` therefore reads every built Liberty with `yosys-abc read_lib` after the kit's tt Liberty and fails unless ABC takes every cell of it, and tests/test_abcread.py does the same with every committed Liberty, the kit comparison set read alone because it keeps the kit's cell names. nfets are sky130_fd_pr__nfet_01v8 and pfets sky130_fd_pr__pfet_01v8_hvt, both 0.15 um long, and every finger lies between 0.42 um and the row's diffusion height (0.65 um for nfets, 1.00 um for pfets).

### 1.1 Sizing

`make size CELL=...` sets the device widths in the catalogue. nfets follow a fixed rule. In a carry-path stage an nfet in a series stack is 0.65 um and an nfet alone on its path is 0.42 um, and every nfet of a sum-path stage (itc_sumx_1, and the X and PN stages of itc_pgn_1) is 0.42 um. The pfet widths are then searched on the 0.005 um grid, with one ngspice run of the whole schematic at tt for each step, until the rise/fall ratio of every arc at mid-table (0.122474 ns input, 0.0060897 pF load) lies near 1.0. A last step drops a pfet finger wherever every ratio stays within 0.90 to 1.10, which leaves room for extraction and the ss corner. The table below gives the range of the arcs' ratios that the bench reached, from reports/sizing.csv. The pin names of itc_blkn_1 in that file were changed to the _N suffix in place, and its figures are those of the run that wrote it, because `make size` can no longer run whole: its search stops with a NameError (PFET_MAX in itty_carry/size/search.py) once a pfet reaches 4.00 um, which the rerun of itc_blkn_1 did.

| cell | pfet widths (fingers) | ratios at tt |
|---|---|---|
| itc_gryi_1 | GI 4.00 (4), PI 2.00 (2), GJ 2.505 (3) | 0.978 to 1.038 |
| itc_blki_1 | GN as itc_gryi_1; PN: PI 2.00 (2), PJ 2.00 (2) | 0.975 to 1.055 |
| itc_blkn_1 | G: GI_N 1.00 (1), PI_N 4.00 (4), GJ_N 2.57 (3); P: PI_N 4.00 (4), PJ_N 2.00 (2) | 0.962 to 1.064 |
| itc_pgn_1 | GN: A 2.00 (2), B 2.00 (2); X: 0.42, 0.42; PN: X 0.54, A 0.94, B 0.985 | 0.975 to 1.055 |
| itc_sumx_1 | N: P 0.42, C 0.42; S: N 1.00, P 0.53, C 0.54 | 1.063 to 1.070 |

In a stage whose pull-up or pull-down holds a parallel pair in series with one more device, the catalogue writes the lone device first, so the netlist writer puts it at the output and the pair at the rail (PN = !(X & (A | B)) in itc_pgn_1, S = !(N | P & C) in itc_sumx_1). The late inner net then drives the device nearest the output, and the doubled node of the pair's Euler trail is the rail, which the gdstk generator can route around on li1. A pair at the output leaves the output's contact inside a loop of the inner node, which no li1 routing can leave.

The ratios above are those of the schematic at tt. `make ratios` runs the same measurement on the netlists that `signoff extract` writes, at both corners of the specification, into reports/ratios_extracted.csv. After extraction the five drawn cells lie between 0.875 and 1.116 at tt and between 0.810 and 0.996 at ss, where each ratio is lower than at tt. Seven arcs of itc_pgn_1, itc_blki_1 and itc_sumx_1 miss 0.85 at ss, and they stand in signoff/pending. The Liberty of section 1.2 gives the same ratios within 0.01, and signoff's own ratio benches of section 5 give the same figures to 0.001.

### 1.2 Characterisation

`make char` characterises every cell of the library list at tt and ss from the netlists that `signoff extract` writes with RC parasitics, then writes one Liberty file for each cell and corner (lib/tt, lib/ss) and the Verilog models. The tables use the kit's grids and thresholds, which the table below gives.

| item | value |
|---|---|
| input transition (index_1) | 0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5 ns, from 20% to 80% of a straight ramp |
| output load (index_2) | 0.0005, 0.00115039, 0.00264678, 0.00608965, 0.0140109, 0.032236, 0.0741677 pF, the index of sky130_fd_sc_hd__a21oi_1 |
| delay | 50% of the swing on input and output |
| corners | tt_025C_1v80 (tt, 1.80 V, 25 C) and ss_100C_1v60 (ss, 1.60 V, 100 C) |
| units | 1 ns, 1 pF, 1 V, 1 mA, 1 nW, and energy in pJ |

Each cell and corner is one ngspice session, one thread, with the kit's combined models loaded once and the KLU solver. The session holds one instance of the cell for each probe, which is one input edge in one sensitising state of the other inputs with the load on one output, and each instance has its own supply and input sources. An input outside the function of an output takes the value that keeps the other output still (PJ = 0 for GN of itc_blki_1, for example), so only itc_pgn_1 has events that switch both outputs. The session first takes the leakage of every input state from DC operating points, then runs two settling transients, and then one transient for each of the 49 table points. Each delay table and each transition table keeps its slowest probe at every point.

Two settling transients drive the fastest ramp into the least and the largest load and find the latest time after the ramp's start at which an output comes within 1% of its rail. A table point's window then runs 0.1 ns plus 1.25 times that settling time, on a straight line through the two loads, past the end of its own ramp. In the runs of `make char` at commit 8e61de1, the settling times lie between 0.28 ns (itc_pgn_1 at tt, least load) and 10.1 ns (itc_sumx_1 at ss, largest load). Every output must lie within 2% of its rail at the stop, or the session fails. The largest time step is 3% of the sum of the ramp and 20 ns/pF times the load, and never less than 1 ps or more than 20 ps. `python -m itty_carry.char CELLS --halving` runs the mid-table point with every step halved. Its run at commit 1fb67b2 moved no mid-table delay of the five cells at either corner by more than 0.152 ps (itc_blkn_1 at tt, GI_N to G falling).

A power table holds the energy that the supply delivers in the event, less leakage and less the charge that the supply puts on a rising load. Where an event switches both outputs (itc_pgn_1 with the other input high), each output's table holds its own probe's energy less half of the event's energy at the least load, so a tool that adds the two arcs counts the event once. Where more than one state of an arc's side inputs sensitises it, the arc's power tables are given for each such state under a `when` condition, because the states switch different inner nets, and PN of itc_pgn_1 switches alone in one state of the other input and together with GN in the other. Pin capacitance is the largest input charge over the swing among the pin's probes at mid-table, for each edge, and leakage is given for every input state with their mean as the cell's figure.

The table below gives each arc's rise and fall delay at mid-table from the committed Liberty, which `make char` wrote at commit 8e61de1, and their ratio.

| cell | arc | tt rise / fall (ps) | tt ratio | ss rise / fall (ps) | ss ratio |
|---|---|---|---|---|---|
| itc_pgn_1 | A to GN | 102.2 / 107.0 | 0.955 | 123.3 / 151.5 | 0.814 |
| itc_pgn_1 | B to GN | 111.3 / 112.4 | 0.990 | 135.9 / 166.9 | 0.814 |
| itc_pgn_1 | A to PN | 240.0 / 272.3 | 0.881 | 362.5 / 431.8 | 0.839 |
| itc_pgn_1 | B to PN | 239.5 / 271.1 | 0.884 | 368.2 / 427.2 | 0.862 |
| itc_blki_1 | GI to GN | 125.9 / 114.9 | 1.096 | 160.6 / 167.5 | 0.959 |
| itc_blki_1 | PI to GN | 167.9 / 150.2 | 1.118 | 222.7 / 223.6 | 0.996 |
| itc_blki_1 | GJ to GN | 163.7 / 160.1 | 1.022 | 218.1 / 247.3 | 0.882 |
| itc_blki_1 | PI to PN | 100.8 / 103.6 | 0.973 | 121.5 / 145.4 | 0.835 |
| itc_blki_1 | PJ to PN | 104.6 / 105.7 | 0.989 | 126.3 / 156.1 | 0.809 |
| itc_blkn_1 | GI_N to G | 147.2 / 139.9 | 1.052 | 187.9 / 209.4 | 0.897 |
| itc_blkn_1 | PI_N to G | 129.9 / 126.4 | 1.028 | 164.0 / 190.2 | 0.862 |
| itc_blkn_1 | GJ_N to G | 158.2 / 150.7 | 1.050 | 209.3 / 232.7 | 0.899 |
| itc_blkn_1 | PI_N to P | 126.9 / 120.2 | 1.056 | 161.4 / 173.3 | 0.931 |
| itc_blkn_1 | PJ_N to P | 161.8 / 146.3 | 1.106 | 213.2 / 220.9 | 0.965 |
| itc_gryi_1 | GI to GN | 127.0 / 115.9 | 1.095 | 163.1 / 169.6 | 0.962 |
| itc_gryi_1 | PI to GN | 171.1 / 154.5 | 1.107 | 227.9 / 231.3 | 0.985 |
| itc_gryi_1 | GJ to GN | 163.2 / 160.4 | 1.018 | 217.5 / 246.7 | 0.882 |
| itc_sumx_1 | P to S | 318.2 / 338.9 | 0.939 | 471.6 / 562.0 | 0.839 |
| itc_sumx_1 | C to S | 335.1 / 351.8 | 0.952 | 477.1 / 584.2 | 0.817 |

The sizing bench balances delays, not transitions. Over the whole tt table of the committed Liberty, the rise transition of S on itc_sumx_1 is 1.20 to 2.83 times its fall transition on P to S and 1.46 to 2.83 times on C to S (321 ps against 118 ps at mid-table on either arc), while the table above shows its delays nearly balanced at mid-table. A reader of S sees that slow edge.

In the CI run of section 6 on 2 cores, a session took 35 s (itc_sumx_1 at ss) to 203 s (itc_blkn_1 at ss), and itc_blki_1 at tt took 138 s alone on one core of this host while other work ran on the other cores. Cost follows the number of probes times the devices of the extracted cell.

Each kind of figure has a second source in the unit tests. tests/test_char_sources.py runs the characteriser on a linear cell (an ideal inverter and 10 kohm into the load, with 3 fF on its input and a switch from VPWR to VGND) and holds its delay and transition to the RC response of a ramp worked by hand within 1%, its pin capacitance to the capacitor within 1%, and its leakage in each state to V squared over the switch's resistance. On the schematic of itc_pgn_1 it sets the GN fall_power and the PN rise_power (when B) of A, at 1.5 ns and two unequal loads, beside one event of B = 1 and A rising simulated whole, within 10%, and the leakage of !A&!B beside the supply current of a DC operating point within 1%. tests/test_liberty.py computes one rise/fall ratio from two mid-table entries of the committed tt Liberty and holds it within 2% of reports/ratios_extracted.csv.

### 1.3 Simulation code

Sizing, the extracted ratios and characterisation run ngspice through one module, itty_carry/spice.py. It holds the specification's corners and the kit's other corners, the path of the combined models, the reader of an extracted netlist, the runner (one batch ngspice run a folder, one thread) and the event list. An event is one input edge in one sensitising state of the other inputs, with every output that it switches, and a probe is an event with the one output that it measures. An input outside the function of the measured output takes the first value that keeps the other outputs still, where one does.

itty_carry/bench.py is the mid-table rise/fall bench that `make size` and `make ratios` run, one instance a probe. The sizing command (itty_carry/size) holds the device rules, the Newton search, the finger trim and the catalogue and report writers, and no other module imports it. The characteriser (itty_carry/char) holds the deck, the reading of a session, the Liberty tables and the session with its raw files. The catalogue parses every function and stage once, when it is read, and characterisation and the Liberty and Verilog writers take the parsed expressions from it.

### 1.4 Kit comparison

Every comparison with a kit cell is made like for like. `make kitchar` runs the project's characteriser on fourteen sky130_fd_sc_hd cells (a21oi_1, a21oi_2, o21ai_1, o21ai_2, nand2_1, nand2_2, nor2_1, nor2_2, maj3_1, maj3_2, xor2_1, ha_1, inv_1 and buf_2), the kit cells of section 1 and those that the block uses, on the netlists that `signoff extract` writes from the kit's layouts, at tt and ss. Each kit cell takes its pins and functions from the kit's tt Liberty and the load index of its drive, so its tables share every point with the project's cells of that drive. The Liberty that it writes is committed under reports/kitchar, whose README gives the command and each session's time. A slow ramp into a light load can switch a kit cell's output before the input's midpoint, as the kit's own tables show, so the characteriser keeps a delay that is negative but refuses an output midpoint before the input ramp starts.

CI characterises sky130_fd_sc_hd__a21oi_1 again at tt (`make kitcheck`), and `rebuilt` holds it to the committed copy within 1%. Beside the kit's own Liberty, its A1 to Y cell_rise at mid-table is 0.2070 ns against the kit's 0.1953 ns, 6.0% slower, inside the 5% to 25% by which the kit's tables run faster than ngspice on its extracted cells (tests/test_kitchar.py).

`make compare` writes reports/kit_comparison.csv from the built Liberty of the library and the committed Liberty of the kit set: for each first-release cell and each kit cell beside it, at tt and ss, the area, the worst edge at mid-table (the slower of cell_rise and cell_fall over every arc), each arc's rise/fall ratio, the mean input pin capacitance, the mean leakage over input states and the mean internal energy of an output transition at mid-table. The kit's published worst edge, read from the kit's own Liberty between its points at the same slew and load, stands in a column of its own. The table below gives the tt rows.

| cell | area (um2) | worst edge (ps) | kit's published (ps) | rise/fall ratios | pin cap (fF) | leakage (nW) | energy (fJ) |
|---|---|---|---|---|---|---|---|
| itc_pgn_1 | 18.77 | 272.3, A to PN fall | | 0.881 to 0.990 | 7.52 | 0.0270 | 7.96 |
| ha_1 | 12.51 | 350.9, A to SUM rise | 336.5 | 0.767 to 1.046 | 3.23 | 0.0283 | 11.22 |
| itc_blki_1 | 20.02 | 167.9, PI to GN rise | | 0.973 to 1.118 | 5.05 | 0.0291 | 10.01 |
| a21oi_1 | 5.00 | 226.5, A2 to Y rise | 213.0 | 2.019 to 2.790 | 2.51 | 0.0075 | 5.14 |
| nand2_1 | 3.75 | 130.9, B to Y rise | 116.6 | 1.337 to 1.460 | 2.45 | 0.0068 | 4.21 |
| itc_blkn_1 | 23.77 | 161.8, PJ_N to P rise | | 1.028 to 1.106 | 5.36 | 0.0354 | 10.90 |
| o21ai_1 | 5.00 | 224.4, A1 to Y rise | 196.2 | 1.483 to 2.233 | 2.42 | 0.0078 | 4.90 |
| nor2_1 | 3.75 | 194.7, A to Y rise | 165.6 | 2.519 to 2.526 | 2.47 | 0.0067 | 4.40 |
| itc_gryi_1 | 15.01 | 171.1, PI to GN rise | | 1.018 to 1.107 | 4.52 | 0.0194 | 11.33 |
| itc_sumx_1 | 11.26 | 351.8, C to S fall | | 0.939 to 0.952 | 3.02 | 0.0159 | 9.05 |
| xor2_1 | 8.76 | 234.5, A to X rise | 218.4 | 1.106 to 1.120 | 4.39 | 0.0155 | 10.79 |

At tt the three carry cells take 0.72 to 0.76 of the worst edge of a21oi_1 or o21ai_1, at 2.3 to 3.0 times the area of the kit cells that they replace (a21oi_1 with nand2_1 for itc_blki_1, and o21ai_1 with nor2_1 for itc_blkn_1), because their rise and fall are balanced while the kit's cells rise 1.3 to 2.8 times slower than they fall. itc_sumx_1 is 1.50 times slower than xor2_1, and itc_pgn_1 0.78 of ha_1. The kit's own tables lie 4% to 15% under the project's figures for the same kit cells at tt.

## 2 Physical data

The table below is printed by `python -m itty_carry.area` at the end of `make test`, from the built LEF and the figures of the whole `signoff run` of section 6, with the kit's own areas from its tt Liberty. The area is the width in sites times 0.46 um times 2.72 um, and it must equal signoff's CELL.area_um2.

| cell | width | area | kit cells, drive 1 | kit cells, drive 2 | engine |
|---|---|---|---|---|---|
| itc_pgn_1 | 15 sites (6.90 um) | 18.7680 um2 | ha_1, 12.5120 um2 | no drive-2 cell in the catalogue | gdstk generator, one met1 jumper |
| itc_blki_1 | 16 sites (7.36 um) | 20.0192 um2 | a21oi_1 and nand2_1, 8.7584 um2 | a21oi_2 and nand2_2, 15.0144 um2 | gdstk generator |
| itc_blkn_1 | 19 sites (8.74 um) | 23.7728 um2 | o21ai_1 and nor2_1, 8.7584 um2 | o21ai_2 and nor2_2, 15.0144 um2 | gdstk generator |
| itc_gryi_1 | 12 sites (5.52 um) | 15.0144 um2 | a21oi_1, 5.0048 um2 | a21oi_2, 8.7584 um2 | gdstk generator |
| itc_sumx_1 | 9 sites (4.14 um) | 11.2608 um2 | xor2_1, 8.7584 um2 | no drive-2 cell in the catalogue | gdstk generator |

The carry cells are two to three times the area of the kit's drive-1 cells because their rise and fall are balanced. Where two hvt pfets in series must match a single nfet, as on the GI arc of itc_gryi_1, the series pfets reach 4.00 um in four fingers, against 1.00 um in the kit's cells, and every finger takes a gate column of 0.51 um.

Four cells have no met1 inside except the two rails, so their LEF obstructs only li1 and a router sees every met1 track free. itc_pgn_1 holds one met1 jumper on its inner net X, from (3.315, 0.395) to (6.375, 1.135) um, which its LEF gives as a met1 obstruction. Its three stages each carry an output from the nfets to the pfets across the cell, and A and B drive all three, which leaves A and B little room to cross the outputs' li1. The generator's bounded search (16 placements a width) routes none of them on li1 alone at 13, 14 or 15 sites, and two longer runs of the li1 router while the cell was designed, over about 2,000 placements at 12 to 14 sites and about 1,500 at 15 sites, found none either. Those runs are not repeated in CI. The kit's sky130_fd_sc_hd__ha_1 does without met1 because it also routes on poly between its diffusion strips, which the generator does not draw.

The layout record (layout/records/CELL.json) names the engine. Every cell is first given to lclayout 0.0.18 with the project's technology file, its SMT placer bounded by a Z3 resource count of 30,000,000 at each cell width. In the trials of the reference run of section 6, lclayout placed and routed itc_gryi_1, whose result fails DRC in li.3, li.c2 and poly.4, placed itc_sumx_1 but could not route it at any of its three widths, and found no placement of itc_blki_1, itc_blkn_1 or itc_pgn_1 within that bound. The gdstk generator draws all five.

`make trial` runs lclayout at three placer widths, centred on the width of the cell's recorded arrangement (a placement of w transistor columns is w + 1 sites wide in lclayout), and never below the number of fingers in the larger row. The record names the widths it ran. The trial then copies the generator's arrangement from the committed record into the record it writes, because only `make search` changes it.

The trial must give the same record whatever folder, user or host runs it, because `rebuilt` compares it. lclayout runs with PYTHONHASHSEED fixed, from its own folder, with relative names and a fixed environment, through itty_carry/layout/launch.py. CPython 3.11 hashes None by its address in libpython, and two hashes of lclayout take None in: a transistor's, whose threshold voltage is always None, orders the set of placed transistors and with it the routing graph, and the corner-avoiding router's nodes are pairs of an orientation and a node, with None for a node of one orientation. Where libpython was loaded therefore ordered the route. Address randomisation off did not settle it, since the load address still moved with the stack limit (under `ulimit -s unlimited` the record of itc_gryi_1 held 9 Magic li.3 markers and 2 li.c2 against 6 and none), and the clean clone of f653417 whose CI run failed `rebuilt` drew a third route (3 KLayout li.3, 11 Magic li.3 and 2 li.c2). The launcher replaces both hashes by hashes of names and numbers, which PYTHONHASHSEED alone fixes. Since then lclayout has drawn one GDS of itc_gryi_1 in eight folders of different length with address randomisation on and under `ulimit -s unlimited`, and the trial has written one record in three clean clones. tests/test_lclayout.py runs the trial of itc_gryi_1 from two folders of different length and holds both records to the committed one, builds it twice with randomised addresses and compares the GDS and LEF byte for byte, and checks in two processes whose None lies at different addresses that lclayout's own hash moves while the launcher's does not.

### 2.1 Layout generator

The gdstk generator (`itty_carry/layout`) works in four steps with a narrow type between each. `read` turns the layout netlist into fingers. `place` covers each diffusion row with Euler trails, stage by stage and whole, and merges both rows into gate columns, so that an input shared by two stages can meet at the seam. `route` joins every net on li1 by negotiated rip-up and reroute, and grows each pin until it covers two met1 track crossings. Its cells are 0.17 um squares on columns 0.17 um apart. Their rows are those of the met1 tracks and of every licon height, so that li1 can pass over a diffusion beside a contact near the rail, and two nets' cells keep li.3's 0.17 um apart by their true positions. A licon takes li1 on either side (li.5) where a row beside it would come too near the rail. A supply node wide enough for five licon columns, as where a diffusion break joins two stages, takes a licon at each end, so that the stages on either side do not share one path through diffusion to the rail; a single licon there let GN's load on itc_pgn_1 slow PN by 5% through the shared VPWR path. Where no placement routes on li1 alone, inner nets may also jump on met1 through mcons on every third column at four heights, which keeps ct.2 and met1.2 by construction, and met1 never passes over a pin. `draw` and `write` turn the placement and the routing into GDS. Gates stand 0.51 um apart, and a diffusion break between two strips costs 1.19 um from gate to gate.

The search for a placement that routes runs at design time. `make search CELL=...` writes its result into the layout record: the width in sites, the gate columns with the finger in each row, the diffusion strips of each row, whether met1 jumpers were allowed, and a fingerprint of the layout netlist. `make cell` rebuilds the placement from the record and routes it once, which takes seconds, where the `make search` run that wrote the committed record of itc_pgn_1 took 433 s. The fingerprint is a hash of each finger's name, kind, width and diffusion nets. Gate nets are left out, so the planted PI/GJ swap still draws. Where the fingerprint differs from the layout netlist, or the recorded placement no longer routes, `make cell` stops with "stale layout record, run make search". `make size` runs `make search` after it writes new widths. tests/test_record.py holds every committed record to the catalogue, and a catalogue with one finger count changed fails it.

## 3 Set-up

The project needs these tools on PATH, with PDK_ROOT and FLOW_HOME set: ngspice, magic, netgen, klayout, yosys, yosys-abc, openroad, sta, iverilog, vvp and `signoff`, the sign-off command. Two commands set up and use the project.

| command | what it does |
|---|---|
| `make all` | the main job: builds every view of every cell in the library list |
| `make test` | makes .venv, runs the unit tests, the layout trials and every build, then `signoff run signoff/itc.toml`, and prints each step's time beside its budget (section 6) and the pending list |

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, and none of those items is signed off.

## 4 Commands

The other commands serve these two.

| command | what it does |
|---|---|
| `make setup` | makes .venv with Python 3.11 and checks every tool above |
| `make cell CELL=itc_gryi_1` | writes the schematic CDL and the layout netlist, draws the cell with the engine its layout record names (for the gdstk generator, the arrangement the record holds), and has Magic write the .mag, GDS and LEF; a cell that fails leaves none of its build files |
| `make size CELL=itc_gryi_1` | sizes the cell's devices with ngspice at tt, writes the widths into cells/catalog.toml and the ratios into reports/sizing.csv, then runs `make search` |
| `make search CELL=itc_gryi_1` | the gdstk generator's search for the narrowest arrangement that routes, written with the fingerprint of the layout netlist into layout/records/CELL.json (and into build/records/CELL.json where a trial has written one) |
| `make ratios` | extracts every cell of the library list and writes its ratios at tt and ss into reports/ratios_extracted.csv |
| `make trial CELL=itc_gryi_1` | runs lclayout on the cell at three placer widths around the recorded arrangement, and signoff's drc and lvs on its result, and writes build/records/CELL.json with the arrangement of the committed record |
| `make trials` | `make trial` for every cell of the library list, one job a core |
| `make cells` | `make cell` for every cell of the library list, one job a core, then `python -m itty_carry.layout.access`, which fails where a pin covers fewer than two met1 track crossings clear of met1, or met1 off the rails is not a jumper between two mcons or lies over a pin |
| `make char` | `signoff extract` on every cell of the library list, one ngspice session for each cell and corner of CORNERS (default tt ss) whose extracted netlist or characteriser changed since its raw tables were written, one job a core, into build/char/CORNER/CELL.json, then `make lib` and `make verilog`; `CHARFLAGS=--force` reruns every session |
| `make char-all` | `make char` on every other corner of the kit's hd Liberty, into folders named as the kit names the corner |
| `make lib` | the Liberty writer alone, from the raw tables, into build/lib/CORNER/CELL.lib, then `python -m itty_carry.abcread`, which fails unless ABC takes every cell of each built Liberty read after the kit's tt Liberty |
| `make kitchar` | the characteriser on the fourteen kit cells at CORNERS, into build/kitchar, and their Liberty copied into reports/kitchar (design time) |
| `make kitcheck` | sky130_fd_sc_hd__a21oi_1 again at tt, which `rebuilt` holds to the committed copy within 1% |
| `make compare` | the first-release cells beside their kit cells, from the built Liberty and the committed kit set, into build/reports/kit_comparison.csv |
| `make verilog` | each cell's Verilog model, with the tt delays at mid-table, rounded to 1 ps, in a specify block |
| `make check CELL=itc_gryi_1` | builds the cell, writes build/check/CELL.toml (the library's configuration with this cell as its only library cell, from `python -m itty_carry.check`), and runs `signoff run` on it with `--only drc,abutment,lvs,lef,original`; abutment then sets the cell beside itself and the kit's cells, and only `make signoff` sets it beside the other library cells |
| `make benches` | writes signoff's ratio deck of every cell of the library list and their [[bench]] and [[spec]] rows into build/benches |
| `make rtl` | the adder generator, into build/rtl/ks16.v and build/reports/ks16_netlist.txt |
| `make drive` | the fanout step of the drive pass, into flow/ks16.drive.toml (design time) |
| `make sim` | Icarus Verilog on the built RTL over the three input sets of section 7 |
| `make targets` | the restoring stages between carry cells, held to their row in signoff/pending |
| `make block` | the adder block through OpenROAD-flow-scripts, held to its synthesised netlist by netcompare |
| `make reference` | the hd-only reference through the same flow |
| `make reference-behavioural` | a + b + cin through the same flow, and its rows into reports/block/behavioural.csv (design time) |
| `make sta` and `make summary` | each routed block's arrivals at tt and ss, and the blocks side by side in build/reports/block_summary.csv |
| `make views` | copies the built CDL, Verilog, LEF, Liberty, layout records, ratio decks and their rows over the committed ones |

Committed views are written only by `make views`, and CI never runs it, so signoff's `rebuilt` check compares them with what CI has just built.

## 5 Sign-off

signoff/itc.toml configures `signoff run` for the library, and includes the locked limits in signoff/itc.limits.toml with their two corners, to which it adds the built Liberty of each. The planted faults of the table below must each fail a check in every whole run.

| fault | planted as | caught by |
|---|---|---|
| PI and GJ swapped in itc_gryi_1 | tests/faults/gryi_pi_gj_swap.patch on the netlist writer, rebuilt by `make cell CELL=itc_gryi_1` | `lvs:itc_gryi_1` |
| cell_rise with cell_fall and rise_transition with fall_transition exchanged on C to S of itc_sumx_1 | tests/faults/rise_fall_exchange.patch on the Liberty writer, rebuilt by `make lib` | `arcs` |

An exchanged arc can hide inside the arcs band (5% or 2 ps) where rise and fall are balanced, so the fault's arc must differ by more than twice the band at every grid point of one corner. No arc's delay tables do, since the cells are balanced (the largest least margin is 0.64, on C to S of itc_sumx_1 at ss), but the transition tables of C to S differ by 3.1 times twice the band at the least point at tt, and tests/test_liberty.py holds the committed tables to that.

One [[spec]] row is signoff's own simulation of a project bench on the extracted cells at tt and ss. The row pgn_gn_load runs benches/pgn_gn_load.sp, which switches A with B high and B with A high into the mid-table load on PN, steps GN's load over the drive-1 index from 0.0005 to 0.0741677 pF, and prints the largest shift of PN's delay from its value at the lightest load, in units of the arcs band (5% or 2 ps, whichever is larger). The row holds it to at most 1.0. The extracted itc_pgn_1 gives 0.404 at tt and 0.408 at ss in the run of section 6, and its schematic 0.0004 at tt, while a cell whose PN stage reads GN gives 73 (tests/test_pgn_gn_load.py).

Each cell of the library list has a ratio bench, benches/ratio_CELL.sp, which `make benches` (`python -m itty_carry.decks`) writes from the catalogue together with its rows in signoff/itc.ratio.toml, a file that signoff/itc.toml includes. The deck holds one instance of the cell for each probe of section 1.3, drives the probe's input with the mid-table ramp (0.122474 ns from 20% to 80%) into the mid-table load of the cell's drive, and prints the ratio of the slowest rise to the slowest fall of each arc as ratio_ARC (ratio_GI_GN, for example). Each arc is a binding [[spec]] row from 0.85 to 1.15 at both corners, so signoff simulates the target itself on the extracted cells, and two [[rebuilt]] entries hold the committed decks and rows to the catalogue. In the reference run of section 6 (commit 5fad9d5), twelve of the nineteen rows are met and seven miss at ss, from 0.810 (PJ to PN of itc_blki_1) to 0.839 (P to S of itc_sumx_1), and those seven stand in signoff/pending with their figures.

signoff/pending is the one list of what is not built or not met, a row each with its reason, and `make test` prints it at its end. No release is cut while it holds a row.

## 6 CI times

.ci/run calls `make test`. Each step prints its wall time as it ends and writes it to build/ci_times.csv, and at the end of the run `python -m itty_carry.budget print` sets each group beside its budget. The budgets are benchmark figures, not a gate: no wall time fails `make test`, because the hosts are shared and idle machines of one kind have differed by about two times over the same work. The budgets are idle figures on 2 cores, and they sum to 30 minutes, half of the 60 minutes that CI allows.

The table below sets each budget beside the reference run, reports/ci_times.csv. That file is one run of `taskset -c 0,1 bash .ci/run` on a clean clone of commit 5fad9d5, with an empty HOME and no other work on the host.

| step (group) | budget on 2 cores | reference run |
|---|---|---|
| setup and unit tests (setup_unit) | 3 min | 132 s |
| layout trials and `make cells` (cells) | 2 min | 342 s (trials 333 s, cells 9 s), over budget |
| `signoff extract`, `make char` at tt and ss and `make kitcheck` (char) | 10 min | 827 s, over budget |
| `make block` and `make reference` (block) | 7 min | 152 s |
| `make rtl`, `make sim`, `make targets` and `make summary` (sim) | 3 min | 16 s |
| `make benches`, `make compare` and the whole `signoff run` with its faults (signoff) | 5 min | 274 s |
| whole run (total) | 30 min | 1743 s |

signoff/pending holds an `itty:budget:GROUP` row for each group over its budget in the reference run, and `itty:budget:total` while the whole run stands over 30 minutes. tests/test_budget.py holds the list to reports/ci_times.csv both ways, so a group over budget without its row fails, and so does a row for a group within budget. A step that is new since the reference run stands on the list until the next reference run times it, and that run is committed after the change that adds the step.

Work in CI is bounded by count. `make cells` draws each cell from the arrangement in its layout record and takes 8 s. A clean clone of 83d33cb on this host, run the same way but with other work on the other six cores during its trials and cells, spent 372 s there, most of it in the generator's search for itc_pgn_1, and 644 s in the trials, which ran lclayout's placer up to twice each cell's width. The trials now run three widths a cell, and the step is still over budget because lclayout's router spends its 250 iterations at each width of itc_sumx_1 without finding a route (415 s of one core in the reference run). The char step runs ten ngspice sessions two at a time, the longest first, and a session took 37 s (itc_sumx_1 at tt) to 309 s (itc_blkn_1 at ss) in the reference run, with 18 s more for the spot check of sky130_fd_sc_hd__a21oi_1. The signoff step grew from 110 s to 274 s with the five ratio benches, which its spec check runs at both corners (228 s), and the routed check of the block (46 s). `make char` reruns only the sessions whose extracted netlist or characteriser changed, which serves a designer's rebuilds, while CI starts from an empty build/ and runs them all. The unit tests run one pytest worker a core.

Runs of the same work vary on one host. Clean clones of fee5268 and 64b7c7a on this host, both idle, took 248 s and 163 s for setup and unit tests (the second with two pytest workers), 509 s and 474 s for the trials, and 931 s and 941 s for the char step. A clean clone of 3287cfc, with unit tests on one of the other cores for about six minutes during its trials, took 259 s for setup and unit tests, 591 s for the trials, 1155 s for the char step and 418 s for the signoff step. Its adder tests took 85 s of one core, because each asked the kit's 12.8 MB Liberty for the same cells again, and they take 2 s since each cell is read once a process.

## 7 Adder block

`make rtl` runs `python -m itty_carry.adder`, which writes build/rtl/ks16.v (committed as rtl/ks16.v) from the prefix graph (Kogge-Stone), the width (16), the number of ripple bits (4) and the drive table, and from nothing else. The carry network is built on two rails. The true rail works on a, b and cin, and the complement rail on their inverses, so every finished carry of the complement rail is the inverse of the true rail's at the same place. Prefix levels alternate in polarity, with itc_blkn and itc_gryn on negative inputs and itc_blki and itc_gryi on positive ones, and a node that a level must read in the other polarity comes from the other rail. The complement rail holds the ripple slice and nodes 4 to 6 only, the nodes that such reads need. While itc_majn and itc_gryn are not drawn, sky130_fd_sc_hd__maj3_1 and sky130_fd_sc_hd__o21ai_1 stand in, and because maj3 does not invert, the true ripple takes its operands and cin inverted and the complement ripple takes them as they are. The generator refuses a graph that reads a black node across the rails, and names every such read.

The table below gives the cells of rtl/ks16.v, which reports/ks16_netlist.txt lists with every cross-rail read and the place of every kit inverter.

| cell | count | role |
|---|---|---|
| itc_pgn_1 | 19 | GN and PN of bits 4 to 15 on the true rail and bits 4 to 6 on the complement, and PN of bits 0 to 3 for their sums |
| itc_blkn_1 | 18 | black cells on negative inputs (levels 1 and 3) |
| itc_blki_1 | 9 | black cells on positive inputs (level 2) |
| itc_gryi_1 | 9 | gray cells on positive inputs (levels 2 and 4) |
| itc_sumx_1 | 16 | sums |
| sky130_fd_sc_hd__maj3_1 and maj3_2 | 6 and 2 | the two ripple slices, standing in for itc_majn |
| sky130_fd_sc_hd__o21ai_1 and o21ai_2 | 5 and 1 | gray cells on negative inputs (level 1 and 3), standing in for itc_gryn |
| sky130_fd_sc_hd__inv_1 | 20 | 15 operand and cin inverters at the block's inputs, PN of bits 8 to 11 before their sum cells, and cout |

The six cross-rail reads are those of the architecture: true nodes 5 and 11 read the complement ripple's c4, true node 8 reads the complement's c5n, true nodes 13 and 14 read the complement's c6 and c7, and complement node 5 reads the true ripple's c4n. Bits 0 to 7 read their negative carry with PN, bits 8 to 11 read their positive carry with PN through a kit inverter, off the carry path, and cout is driven by one kit inverter after the last carry cell.

`make drive` writes flow/ks16.drive.toml, the fanout step of the drive pass at design time. A carry-path cell whose output drives more than two cell inputs takes drive 2 where the library list or a stand-in has one, so the two rails' last ripple stages take maj3_2 (c4n drives four inputs and c4 three) and complement node 4 takes o21ai_2 (c5n drives three). Twelve itc_pgn_1 cells drive three inputs and stay at drive 1, since no itc_pgn_2 exists, and the table gives each with its reason.

`make sim` runs tb/adder_tb.v in Icarus Verilog on the built RTL, with the library's models and the kit's own Verilog (primitives.v and sky130_fd_sc_hd.v with FUNCTIONAL). It checks a + b + cin over three input sets and prints one PASS or FAIL line for each: the 512 vectors of the ripple slice with the upper bits at 0 and again with a = 0xFFF0 and b = 0, the directed sums 5 + 7, 7 + 6 and 0xFFFF + 1, and 10,000 random pairs with random cin from the seed 20261219. tests/test_adder.py simulates the committed RTL over the same sets in Python, with each cell's function from the catalogue or the kit's Liberty. The planted fault tests/faults/polarity_level.patch gives true level 4 the cells of the other polarity, and its `make sim` fails all three sets in every whole `signoff run`.

`python -m itty_carry.targets` counts the restoring stages between two carry cells, a stand-in with its inner stages from the kit's CDL. rtl/ks16.v holds no kit inverter between carry cells, and each of the eight maj3 stand-ins holds an output inverter, so the count is 8 and `itty:target:polarity/ks16` stands with it until itc_majn is drawn.

## 8 Adder block, placed and routed

`make block` runs OpenROAD-flow-scripts on the sky130hd platform under FLOW_HOME in build/block/ks16, from flow/ks16/config.mk and flow/adder.sdc. ADDITIONAL_LEFS, ADDITIONAL_LIBS and ADDITIONAL_GDS name the built LEF, tt Liberty and GDS of the library list, so Yosys reads the library's cells from Liberty as black boxes and they stay as instances. The die is 65.32 by 65.28 um, with a core of 20 rows of 118 sites, and OR_SEED is fixed. The kit's tap cells tie the wells. The constraints of the table below are stated once, in flow/adder.sdc.

| item | value |
|---|---|
| clock | a virtual clock, vclk, of 5.0 ns, the reference of the arrivals |
| input and output delay | 0 ns against vclk |
| input driver | sky130_fd_sc_hd__buf_2 |
| output load | 0.005 pF |

No timing or design repair changes a cell. SKIP_CTS_REPAIR_TIMING, SKIP_INCREMENTAL_REPAIR, DONT_BUFFER_PORTS and SKIP_REPAIR_TIE_FANOUT are set, power recovery and timing-driven placement are off, and DONT_USE_CELLS keeps the library's cells from the resizer. The floorplan's repair_timing and the resize step's repair_design have no switch in the installed flow, so flow/hold_netlist.tcl marks every instance and net dont_touch for those two steps alone and flow/release_netlist.tcl lifts it, because dont_touch held through the whole flow stopped replace_arith_modules and timing-driven placement in a trial. `python -m itty_carry.netcompare` then holds the final netlist to the synthesised one instance by instance, tap, fill and decap cells set apart, and fails on any logic cell that the flow added, removed or resized. In the reference run of section 6 the flow changed none of the 105 instances of ks16 or the 191 of the reference.

`make reference` runs the same RTL through the same flow, die, constraints and seed, with the library's built models read as RTL, so that Yosys flattens them and maps them to kit cells. `make reference-behavioural` does the same at design time for a + b + cin (rtl/ks16_behavioural.v), and writes its rows into reports/block/behavioural.csv. On 2 cores the two flows took 152 s together in the reference run of section 6.

signoff's routed check reads the final odb and GDS of ks16 ([routed] in signoff/itc.toml). In the reference run of section 6, every row cell of the library is used as drawn, Magic and the kit's KLayout deck find no violation, and the block's LVS matches 948 devices.

`make sta` runs flow/sta.tcl on each routed block with its SPEF, at tt and ss, with the kit's Liberty for kit cells and the library's own for its cells. It writes each output's latest rise and fall arrival, with its start point and edge, to arrivals.csv, and OpenSTA's own report of the latest path to checks.json. `make summary` runs `python -m itty_carry.blocks`, which sets the critical arrival beside that report within 1 ps, and writes reports/block/summary.csv with the behavioural block's committed rows. The table below gives its figures. The ks16 and hd-only rows are those of the reference run of section 6, whose summary equals the committed file, and the behavioural rows come from `make reference-behavioural` at design time.

| block | corner | critical delay (ns) | critical path | sum-bit spread (ns) | cell area (um2) | cells |
|---|---|---|---|---|---|---|
| ks16 | tt | 2.691 | a[0] rise to s[11] rise | 2.079 | 1471.41 | 105 |
| ks16 | ss | 5.307 | b[0] rise to s[11] fall | 4.250 | 1471.41 | 105 |
| hd-only reference | tt | 2.611 | cin rise to s[14] rise | 2.175 | 1287.48 | 191 |
| hd-only reference | ss | 5.370 | cin rise to s[14] rise | 4.592 | 1287.48 | 191 |
| behavioural | tt | 3.190 | a[0] fall to s[12] rise | 2.619 | 812.03 | 89 |
| behavioural | ss | 6.653 | a[0] fall to s[12] rise | 5.448 | 812.03 | 89 |

The four sky130_fd_sc_hd__maj3 stand-ins of the true ripple dominate the critical path of ks16: they take 1540 ps of its 2691 ps at tt and 3311 ps of its 5307 ps at ss, against 241 ps and 415 ps for its one itty-carry prefix cell (itc_gryi_1), 446 ps and 770 ps for its two o21ai_1 stand-ins, and 360 ps and 622 ps for itc_sumx_1. The hd-only reference shares that ripple, so the two blocks differ only above it. At tt, ks16 is 80 ps slower than the reference and spreads its sum bits 96 ps less, at 1.14 times its cell area.

`make sim` runs the three input sets of section 7 on the RTL, on the synthesised netlist, on the routed netlist with the tt delays of the library's specify blocks, and on the routed reference, and every set passes on each.
