* ratio_itc_pgn_1.sp : rise/fall ratio of each itc_pgn_1 arc at mid-table
* written by python -m itty_carry.decks from cells/catalog.toml

.param load = 0.00608965p

Vdd vdd 0 {vdd}
X0 in0 vdd 0 0 vdd vdd out0_GN out0_PN itc_pgn_1
V0 in0 0 PWL(0 0 1e-10 0 3.04123e-10 {vdd})
C0_GN out0_GN 0 {load}
C0_PN out0_PN 0 {load}
X1 in1 vdd 0 0 vdd vdd out1_GN out1_PN itc_pgn_1
V1 in1 0 PWL(0 {vdd} 1e-10 {vdd} 3.04123e-10 0)
C1_GN out1_GN 0 {load}
C1_PN out1_PN 0 {load}
X2 vdd in2 0 0 vdd vdd out2_GN out2_PN itc_pgn_1
V2 in2 0 PWL(0 0 1e-10 0 3.04123e-10 {vdd})
C2_GN out2_GN 0 {load}
C2_PN out2_PN 0 {load}
X3 vdd in3 0 0 vdd vdd out3_GN out3_PN itc_pgn_1
V3 in3 0 PWL(0 {vdd} 1e-10 {vdd} 3.04123e-10 0)
C3_GN out3_GN 0 {load}
C3_PN out3_PN 0 {load}
X4 in4 vdd 0 0 vdd vdd out4_GN out4_PN itc_pgn_1
V4 in4 0 PWL(0 0 1e-10 0 3.04123e-10 {vdd})
C4_GN out4_GN 0 {load}
C4_PN out4_PN 0 {load}
X5 in5 vdd 0 0 vdd vdd out5_GN out5_PN itc_pgn_1
V5 in5 0 PWL(0 {vdd} 1e-10 {vdd} 3.04123e-10 0)
C5_GN out5_GN 0 {load}
C5_PN out5_PN 0 {load}
X6 vdd in6 0 0 vdd vdd out6_GN out6_PN itc_pgn_1
V6 in6 0 PWL(0 0 1e-10 0 3.04123e-10 {vdd})
C6_GN out6_GN 0 {load}
C6_PN out6_PN 0 {load}
X7 vdd in7 0 0 vdd vdd out7_GN out7_PN itc_pgn_1
V7 in7 0 PWL(0 {vdd} 1e-10 {vdd} 3.04123e-10 0)
C7_GN out7_GN 0 {load}
C7_PN out7_PN 0 {load}
X8 in8 0 0 0 vdd vdd out8_GN out8_PN itc_pgn_1
V8 in8 0 PWL(0 0 1e-10 0 3.04123e-10 {vdd})
C8_GN out8_GN 0 {load}
C8_PN out8_PN 0 {load}
X9 in9 0 0 0 vdd vdd out9_GN out9_PN itc_pgn_1
V9 in9 0 PWL(0 {vdd} 1e-10 {vdd} 3.04123e-10 0)
C9_GN out9_GN 0 {load}
C9_PN out9_PN 0 {load}
X10 0 in10 0 0 vdd vdd out10_GN out10_PN itc_pgn_1
V10 in10 0 PWL(0 0 1e-10 0 3.04123e-10 {vdd})
C10_GN out10_GN 0 {load}
C10_PN out10_PN 0 {load}
X11 0 in11 0 0 vdd vdd out11_GN out11_PN itc_pgn_1
V11 in11 0 PWL(0 {vdd} 1e-10 {vdd} 3.04123e-10 0)
C11_GN out11_GN 0 {load}
C11_PN out11_PN 0 {load}

.control
set num_threads=1
tran 1e-12 3.30412e-09 0 1e-12
let half = 0.5 * v(vdd)[0]
meas tran d0 trig v(in0) val=$&half rise=1 targ v(out0_GN) val=$&half fall=last
meas tran d1 trig v(in1) val=$&half fall=1 targ v(out1_GN) val=$&half rise=last
meas tran d2 trig v(in2) val=$&half rise=1 targ v(out2_GN) val=$&half fall=last
meas tran d3 trig v(in3) val=$&half fall=1 targ v(out3_GN) val=$&half rise=last
meas tran d4 trig v(in4) val=$&half rise=1 targ v(out4_PN) val=$&half rise=last
meas tran d5 trig v(in5) val=$&half fall=1 targ v(out5_PN) val=$&half fall=last
meas tran d6 trig v(in6) val=$&half rise=1 targ v(out6_PN) val=$&half rise=last
meas tran d7 trig v(in7) val=$&half fall=1 targ v(out7_PN) val=$&half fall=last
meas tran d8 trig v(in8) val=$&half rise=1 targ v(out8_PN) val=$&half fall=last
meas tran d9 trig v(in9) val=$&half fall=1 targ v(out9_PN) val=$&half rise=last
meas tran d10 trig v(in10) val=$&half rise=1 targ v(out10_PN) val=$&half fall=last
meas tran d11 trig v(in11) val=$&half fall=1 targ v(out11_PN) val=$&half rise=last

* A->GN
let slow_rise = d1
let slow_fall = d0
let ratio_A_GN = slow_rise / slow_fall
print ratio_A_GN

* B->GN
let slow_rise = d3
let slow_fall = d2
let ratio_B_GN = slow_rise / slow_fall
print ratio_B_GN

* A->PN
let slow_rise = d4
if d9 gt slow_rise
  let slow_rise = d9
end
let slow_fall = d5
if d8 gt slow_fall
  let slow_fall = d8
end
let ratio_A_PN = slow_rise / slow_fall
print ratio_A_PN

* B->PN
let slow_rise = d6
if d11 gt slow_rise
  let slow_rise = d11
end
let slow_fall = d7
if d10 gt slow_fall
  let slow_fall = d10
end
let ratio_B_PN = slow_rise / slow_fall
print ratio_B_PN
quit
.endc
.end
