* pgn_gn_load : PN delay of itc_pgn against the load on GN
.lib {models} tt
.param cgn=0.5f

* ------------------------------------------------------------------
* stages, first-sizing widths
* ------------------------------------------------------------------
.subckt nand2 A B Y VDD VSS
XN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

* Y = !((A | B) & X)
.subckt pnstage A B X Y VDD VSS
XN1 Y X n1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 n1 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y X VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 Y A p1 VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP3 p1 B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

* ------------------------------------------------------------------
* shared: PN reads the GN pin; separate: PN has its own NAND
* ------------------------------------------------------------------
XG1 a vdd gn1 vdd1 0 nand2
XO1 a vdd gn1 pn1 vdd1 0 pnstage
XG2 a vdd gn2 vdd2 0 nand2
XX2 a vdd x2 vdd2 0 nand2
XO2 a vdd x2 pn2 vdd2 0 pnstage
Cg1 gn1 0 {cgn}
Cg2 gn2 0 {cgn}
Cp1 pn1 0 6.08965f
Cp2 pn2 0 6.08965f
Vdd vdd 0 1.8
Vs1 vdd1 0 1.8
Vs2 vdd2 0 1.8

* mid-table ramp, 0.122474 ns from 20% to 80%
Va a 0 PWL(0 0 1n 0 1.2041n 1.8)

.control
set num_threads=1
foreach load 0.5f 10f 74.1677f
  alterparam cgn=$load
  reset
  tran 1p 4n
  meas tran shared trig v(a) val=0.9 rise=1 targ v(pn1) val=0.9 rise=1
  meas tran separate trig v(a) val=0.9 rise=1 targ v(pn2) val=0.9 rise=1
  meas tran gn_fall trig v(a) val=0.9 rise=1 targ v(gn2) val=0.9 fall=1
  meas tran charge integ i(Vs2) from=0.9n to=4n
  echo "load $load shared $&shared separate $&separate gn_fall $&gn_fall charge $&charge"
end
quit
.endc
.end
