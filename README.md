# itty-carry

itty-carry is a SKY130 standard-cell library for the carry path of a 16-bit hybrid adder: a 4-bit ripple slice under a Kogge-Stone prefix tree whose levels alternate in polarity. Every cell is one or two inverting static CMOS stages on the sky130_fd_sc_hd row, so it abuts the kit's cells in any order and flip, and the library comes with every view that a block flow needs.

## 1 Cells

The catalogue (cells/catalog.toml) holds twelve cells. The first release is the five cells marked 1, and the other seven follow in the second. Each is set beside the kit cell of the same function.

| cell | function | kit cell | release | state |
|---|---|---|---|---|
| itc_gryi_1 | GN = !(GI \| PI&GJ) | sky130_fd_sc_hd__a21oi_1 | 1 | drawn, signed off in drc, abutment, lvs, pex, lef and original |
| itc_pgn_1 | GN = !(A&B), PN = !(A^B) | sky130_fd_sc_hd__ha_1 | 1 | in the catalogue |
| itc_blki_1 | GN = !(GI \| PI&GJ), PN = !(PI&PJ) | sky130_fd_sc_hd__a21oi_1 and nand2_1 | 1 | in the catalogue |
| itc_blkn_1 | G = !(GIN&(PIN\|GJN)), P = !(PIN\|PJN) | sky130_fd_sc_hd__o21ai_1 and nor2_1 | 1 | in the catalogue |
| itc_sumx_1 | S = P^C | sky130_fd_sc_hd__xor2_1 | 1 | in the catalogue |
| itc_blki_2, itc_blkn_2, itc_gryi_2 | as drive 1, twice the width | a21oi_2, nand2_2, o21ai_2, nor2_2 | 2 | in the catalogue |
| itc_gryn_1, itc_gryn_2 | G = !(GIN&(PIN\|GJN)) | o21ai_1, o21ai_2 | 2 | in the catalogue |
| itc_majn_1, itc_majn_2 | CON = !maj(A,B,CI) | maj3_1, maj3_2 | 2 | in the catalogue |

Pins follow the kit's order: inputs, then VGND VNB VPB VPWR, then outputs. nfets are sky130_fd_pr__nfet_01v8 and pfets sky130_fd_pr__pfet_01v8_hvt, both 0.15 um long, and every finger lies between 0.42 um and the row's diffusion height (0.65 um nfet, 1.00 um pfet).

## 2 Physical data

The figures below come from the `signoff run` of the landing that committed this file (build/signoff/itc/report.json).

| cell | width | area | kit cell area | engine |
|---|---|---|---|---|
| itc_gryi_1 | see section 6 | | 5.0048 um2 (a21oi_1, 4 sites) | see layout/records/itc_gryi_1.json |

## 3 Set-up

The project needs these tools on PATH, with PDK_ROOT and FLOW_HOME set: ngspice, magic, netgen, klayout, yosys, openroad, sta, iverilog, vvp and `signoff`, the sign-off command. Two commands set up and use the project.

| command | what it does |
|---|---|
| `make all` | the main job: builds every view of every cell in the library list |
| `make test` | makes .venv, runs the unit tests, the layout trials and every build, then `signoff run signoff/itc.toml`, and prints the pending list |

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, and those items are not signed off.

## 4 Commands

The other commands serve these two.

| command | what it does |
|---|---|
| `make setup` | makes .venv with Python 3.11 and checks every tool above |
| `make cell CELL=itc_gryi_1` | writes the schematic CDL, the layout netlist and the Verilog model, draws the cell with the engine its layout record names, and has Magic write the .mag, GDS and LEF |
| `make trial CELL=itc_gryi_1` | runs lclayout on the cell and signoff's drc and lvs on its result, and writes build/records/CELL.json |
| `make cells` | `make cell` for every cell of the library list, one job a core |
| `make check CELL=itc_gryi_1` | `signoff run signoff/itc.toml --only drc,abutment,lvs,lef,original` |
| `make views` | copies the built CDL, Verilog, LEF and layout records over the committed ones |

## 5 Open items

signoff/pending is the one list of what is not built or not met, a row each with its reason, and `make test` prints it at its end. No release is cut while it holds a row.
