# itty-carry

itty-carry is a SKY130 standard-cell library for the carry path of a 16-bit hybrid adder: a 4-bit ripple slice under a Kogge-Stone prefix tree whose levels alternate in polarity. Every cell is one or two inverting static CMOS stages on the sky130_fd_sc_hd row, so it abuts the kit's cells in any order and flip, and the library comes with every view that a block flow needs.

## 1 Cells

The catalogue (cells/catalog.toml) holds twelve cells. The five cells of release 1 come first, and the other seven follow in release 2. Each is set beside the kit cell of the same function.

| cell | function | kit cell | release | state |
|---|---|---|---|---|
| itc_gryi_1 | GN = !(GI \| PI&GJ) | sky130_fd_sc_hd__a21oi_1 | 1 | drawn and signed off in drc, abutment, lvs, pex, lef, original and logic |
| itc_pgn_1 | GN = !(A&B), PN = !(A^B) | sky130_fd_sc_hd__ha_1 | 1 | in the catalogue |
| itc_blki_1 | GN = !(GI \| PI&GJ), PN = !(PI&PJ) | sky130_fd_sc_hd__a21oi_1 and nand2_1 | 1 | in the catalogue |
| itc_blkn_1 | G = !(GIN&(PIN\|GJN)), P = !(PIN\|PJN) | sky130_fd_sc_hd__o21ai_1 and nor2_1 | 1 | in the catalogue |
| itc_sumx_1 | S = P^C | sky130_fd_sc_hd__xor2_1 | 1 | in the catalogue |
| itc_blki_2, itc_blkn_2, itc_gryi_2 | as drive 1, twice the width | a21oi_2, nand2_2, o21ai_2, nor2_2 | 2 | in the catalogue |
| itc_gryn_1, itc_gryn_2 | G = !(GIN&(PIN\|GJN)) | o21ai_1, o21ai_2 | 2 | in the catalogue |
| itc_majn_1, itc_majn_2 | CON = !maj(A,B,CI) | maj3_1, maj3_2 | 2 | in the catalogue |

Pins follow the kit's order: inputs, then VGND VNB VPB VPWR, then outputs. nfets are sky130_fd_pr__nfet_01v8 and pfets sky130_fd_pr__pfet_01v8_hvt, both 0.15 um long, and every finger lies between 0.42 um and the row's diffusion height (0.65 um for nfets, 1.00 um for pfets).

## 2 Physical data

The table below is printed by `python -m itty_carry.area` at the end of `make test`, from the built LEF and the figures of the whole `signoff run`. The area is the width in sites times 0.46 um times 2.72 um, and it must equal signoff's CELL.area_um2.

| cell | width | area | kit cell | kit area | engine |
|---|---|---|---|---|---|
| itc_gryi_1 | 8 sites (3.68 um) | 10.0096 um2 | sky130_fd_sc_hd__a21oi_1 | 5.0048 um2 (4 sites) | gdstk generator |

itc_gryi_1 takes twice the area of a21oi_1 because each of its three pfets is 2.00 um wide in two fingers, against 1.00 um in the kit cell, and its gate pitch is 0.48 um. The wider pfets bring the rise/fall ratio towards the 0.85 to 1.15 target, and the sizing bench sets the final widths.

The layout record (layout/records/itc_gryi_1.json) names the engine. lclayout 0.0.18 makes itc_gryi_1 on the 2.72 um row with the project's technology file (4.9 s of wall time in the 2-core run of section 6), and its result matches the schematic in LVS. It fails DRC in difftap.3, li.3 and poly.4, so the cell is drawn by the gdstk generator, which the record names with those items.

## 3 Set-up

The project needs these tools on PATH, with PDK_ROOT and FLOW_HOME set: ngspice, magic, netgen, klayout, yosys, openroad, sta, iverilog, vvp and `signoff`, the sign-off command. Two commands set up and use the project.

| command | what it does |
|---|---|
| `make all` | the main job: builds every view of every cell in the library list |
| `make test` | makes .venv, runs the unit tests, the layout trials and every build, then `signoff run signoff/itc.toml`, and prints the pending list |

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, and none of those items is signed off.

## 4 Commands

The other commands serve these two.

| command | what it does |
|---|---|
| `make setup` | makes .venv with Python 3.11 and checks every tool above |
| `make cell CELL=itc_gryi_1` | writes the schematic CDL, the layout netlist and the Verilog model, draws the cell with the engine its layout record names, and has Magic write the .mag, GDS and LEF |
| `make trial CELL=itc_gryi_1` | runs lclayout on the cell and signoff's drc and lvs on its result, and writes build/records/CELL.json |
| `make cells` | `make cell` for every cell of the library list, one job a core |
| `make check CELL=itc_gryi_1` | builds the cell, then `signoff run signoff/itc.toml --only drc,abutment,lvs,lef,original` |
| `make views` | copies the built CDL, Verilog, LEF and layout records over the committed ones |

Committed views are written only by `make views`, and CI never runs it, so signoff's `rebuilt` check compares them with what CI has just built.

## 5 Sign-off

signoff/itc.toml configures `signoff run` for the library, and includes the locked limits in signoff/itc.limits.toml. The planted faults of table 5.1 must each fail a check in every whole run.

| fault | planted as | caught by |
|---|---|---|
| PI and GJ swapped in itc_gryi_1 | tests/faults/gryi_pi_gj_swap.patch on the netlist writer, rebuilt by `make cell CELL=itc_gryi_1` | `lvs:itc_gryi_1` |

signoff/pending is the one list of what is not built or not met, a row each with its reason, and `make test` prints it at its end. No release is cut while it holds a row.

## 6 CI budgets

.ci/run calls `make test`, which writes each step's wall time to reports/ci_times.csv. The budgets hold on 2 cores, and a step over its budget must stand in signoff/pending as `itty:budget:STEP`.

| step | budget on 2 cores | measured on 2 cores |
|---|---|---|
| setup and unit tests (setup_unit) | 4 min | 54 s |
| layout trials and `make cells` (trials, cells) | 8 min | 12 s |
| `signoff run`, whole, with its faults (signoff) | 16 min | 13 s |

The measured column is reports/ci_times.csv, from `taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME. Characterisation, the blocks and the proofs of the later steps are not built yet, so their budgets are not measured.
