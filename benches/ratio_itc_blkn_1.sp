* ratio_itc_blkn_1.sp : rise/fall ratio of each itc_blkn_1 arc at mid-table
* written by python -m itty_carry.decks from cells/catalog.toml

.param load = 0.00608965p

Vdd vdd 0 {vdd}
X0 in0 0 vdd 0 0 0 vdd vdd out0_G out0_P itc_blkn_1
V0 in0 0 PWL(0 0 1e-10 0 3.04123e-10 {vdd})
C0_G out0_G 0 {load}
C0_P out0_P 0 {load}
X1 in1 0 vdd 0 0 0 vdd vdd out1_G out1_P itc_blkn_1
V1 in1 0 PWL(0 {vdd} 1e-10 {vdd} 3.04123e-10 0)
C1_G out1_G 0 {load}
C1_P out1_P 0 {load}
X2 in2 vdd 0 0 0 0 vdd vdd out2_G out2_P itc_blkn_1
V2 in2 0 PWL(0 0 1e-10 0 3.04123e-10 {vdd})
C2_G out2_G 0 {load}
C2_P out2_P 0 {load}
X3 in3 vdd 0 0 0 0 vdd vdd out3_G out3_P itc_blkn_1
V3 in3 0 PWL(0 {vdd} 1e-10 {vdd} 3.04123e-10 0)
C3_G out3_G 0 {load}
C3_P out3_P 0 {load}
X4 in4 vdd vdd 0 0 0 vdd vdd out4_G out4_P itc_blkn_1
V4 in4 0 PWL(0 0 1e-10 0 3.04123e-10 {vdd})
C4_G out4_G 0 {load}
C4_P out4_P 0 {load}
X5 in5 vdd vdd 0 0 0 vdd vdd out5_G out5_P itc_blkn_1
V5 in5 0 PWL(0 {vdd} 1e-10 {vdd} 3.04123e-10 0)
C5_G out5_G 0 {load}
C5_P out5_P 0 {load}
X6 vdd in6 0 vdd 0 0 vdd vdd out6_G out6_P itc_blkn_1
V6 in6 0 PWL(0 0 1e-10 0 3.04123e-10 {vdd})
C6_G out6_G 0 {load}
C6_P out6_P 0 {load}
X7 vdd in7 0 vdd 0 0 vdd vdd out7_G out7_P itc_blkn_1
V7 in7 0 PWL(0 {vdd} 1e-10 {vdd} 3.04123e-10 0)
C7_G out7_G 0 {load}
C7_P out7_P 0 {load}
X8 vdd 0 in8 0 0 0 vdd vdd out8_G out8_P itc_blkn_1
V8 in8 0 PWL(0 0 1e-10 0 3.04123e-10 {vdd})
C8_G out8_G 0 {load}
C8_P out8_P 0 {load}
X9 vdd 0 in9 0 0 0 vdd vdd out9_G out9_P itc_blkn_1
V9 in9 0 PWL(0 {vdd} 1e-10 {vdd} 3.04123e-10 0)
C9_G out9_G 0 {load}
C9_P out9_P 0 {load}
X10 0 in10 0 0 0 0 vdd vdd out10_G out10_P itc_blkn_1
V10 in10 0 PWL(0 0 1e-10 0 3.04123e-10 {vdd})
C10_G out10_G 0 {load}
C10_P out10_P 0 {load}
X11 0 in11 0 0 0 0 vdd vdd out11_G out11_P itc_blkn_1
V11 in11 0 PWL(0 {vdd} 1e-10 {vdd} 3.04123e-10 0)
C11_G out11_G 0 {load}
C11_P out11_P 0 {load}
X12 0 0 0 in12 0 0 vdd vdd out12_G out12_P itc_blkn_1
V12 in12 0 PWL(0 0 1e-10 0 3.04123e-10 {vdd})
C12_G out12_G 0 {load}
C12_P out12_P 0 {load}
X13 0 0 0 in13 0 0 vdd vdd out13_G out13_P itc_blkn_1
V13 in13 0 PWL(0 {vdd} 1e-10 {vdd} 3.04123e-10 0)
C13_G out13_G 0 {load}
C13_P out13_P 0 {load}

.control
set num_threads=1
tran 1e-12 3.30412e-09 0 1e-12
let half = 0.5 * v(vdd)[0]
meas tran d0 trig v(in0) val=$&half rise=1 targ v(out0_G) val=$&half fall=last
meas tran d1 trig v(in1) val=$&half fall=1 targ v(out1_G) val=$&half rise=last
meas tran d2 trig v(in2) val=$&half rise=1 targ v(out2_G) val=$&half fall=last
meas tran d3 trig v(in3) val=$&half fall=1 targ v(out3_G) val=$&half rise=last
meas tran d4 trig v(in4) val=$&half rise=1 targ v(out4_G) val=$&half fall=last
meas tran d5 trig v(in5) val=$&half fall=1 targ v(out5_G) val=$&half rise=last
meas tran d6 trig v(in6) val=$&half rise=1 targ v(out6_G) val=$&half fall=last
meas tran d7 trig v(in7) val=$&half fall=1 targ v(out7_G) val=$&half rise=last
meas tran d8 trig v(in8) val=$&half rise=1 targ v(out8_G) val=$&half fall=last
meas tran d9 trig v(in9) val=$&half fall=1 targ v(out9_G) val=$&half rise=last
meas tran d10 trig v(in10) val=$&half rise=1 targ v(out10_P) val=$&half fall=last
meas tran d11 trig v(in11) val=$&half fall=1 targ v(out11_P) val=$&half rise=last
meas tran d12 trig v(in12) val=$&half rise=1 targ v(out12_P) val=$&half fall=last
meas tran d13 trig v(in13) val=$&half fall=1 targ v(out13_P) val=$&half rise=last

* GI_N->G
let slow_rise = d1
if d3 gt slow_rise
  let slow_rise = d3
end
if d5 gt slow_rise
  let slow_rise = d5
end
let slow_fall = d0
if d2 gt slow_fall
  let slow_fall = d2
end
if d4 gt slow_fall
  let slow_fall = d4
end
let ratio_GI_N_G = slow_rise / slow_fall
print ratio_GI_N_G

* PI_N->G
let slow_rise = d7
let slow_fall = d6
let ratio_PI_N_G = slow_rise / slow_fall
print ratio_PI_N_G

* GJ_N->G
let slow_rise = d9
let slow_fall = d8
let ratio_GJ_N_G = slow_rise / slow_fall
print ratio_GJ_N_G

* PI_N->P
let slow_rise = d11
let slow_fall = d10
let ratio_PI_N_P = slow_rise / slow_fall
print ratio_PI_N_P

* PJ_N->P
let slow_rise = d13
let slow_fall = d12
let ratio_PJ_N_P = slow_rise / slow_fall
print ratio_PJ_N_P
quit
.endc
.end
