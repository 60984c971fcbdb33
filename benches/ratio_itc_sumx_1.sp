* ratio_itc_sumx_1.sp : rise/fall ratio of each itc_sumx_1 arc at mid-table
* written by python -m itty_carry.decks from cells/catalog.toml

.param load = 0.00608965p

Vdd vdd 0 {vdd}
X0 in0 0 0 0 vdd vdd out0_S itc_sumx_1
V0 in0 0 PWL(0 0 1e-10 0 3.04123e-10 {vdd})
C0_S out0_S 0 {load}
X1 in1 0 0 0 vdd vdd out1_S itc_sumx_1
V1 in1 0 PWL(0 {vdd} 1e-10 {vdd} 3.04123e-10 0)
C1_S out1_S 0 {load}
X2 in2 vdd 0 0 vdd vdd out2_S itc_sumx_1
V2 in2 0 PWL(0 0 1e-10 0 3.04123e-10 {vdd})
C2_S out2_S 0 {load}
X3 in3 vdd 0 0 vdd vdd out3_S itc_sumx_1
V3 in3 0 PWL(0 {vdd} 1e-10 {vdd} 3.04123e-10 0)
C3_S out3_S 0 {load}
X4 0 in4 0 0 vdd vdd out4_S itc_sumx_1
V4 in4 0 PWL(0 0 1e-10 0 3.04123e-10 {vdd})
C4_S out4_S 0 {load}
X5 0 in5 0 0 vdd vdd out5_S itc_sumx_1
V5 in5 0 PWL(0 {vdd} 1e-10 {vdd} 3.04123e-10 0)
C5_S out5_S 0 {load}
X6 vdd in6 0 0 vdd vdd out6_S itc_sumx_1
V6 in6 0 PWL(0 0 1e-10 0 3.04123e-10 {vdd})
C6_S out6_S 0 {load}
X7 vdd in7 0 0 vdd vdd out7_S itc_sumx_1
V7 in7 0 PWL(0 {vdd} 1e-10 {vdd} 3.04123e-10 0)
C7_S out7_S 0 {load}

.control
set num_threads=1
tran 1e-12 3.30412e-09 0 1e-12
let half = 0.5 * v(vdd)[0]
meas tran d0 trig v(in0) val=$&half rise=1 targ v(out0_S) val=$&half rise=last
meas tran d1 trig v(in1) val=$&half fall=1 targ v(out1_S) val=$&half fall=last
meas tran d2 trig v(in2) val=$&half rise=1 targ v(out2_S) val=$&half fall=last
meas tran d3 trig v(in3) val=$&half fall=1 targ v(out3_S) val=$&half rise=last
meas tran d4 trig v(in4) val=$&half rise=1 targ v(out4_S) val=$&half rise=last
meas tran d5 trig v(in5) val=$&half fall=1 targ v(out5_S) val=$&half fall=last
meas tran d6 trig v(in6) val=$&half rise=1 targ v(out6_S) val=$&half fall=last
meas tran d7 trig v(in7) val=$&half fall=1 targ v(out7_S) val=$&half rise=last

* P->S
let slow_rise = d0
if d3 gt slow_rise
  let slow_rise = d3
end
let slow_fall = d1
if d2 gt slow_fall
  let slow_fall = d2
end
let ratio_P_S = slow_rise / slow_fall
print ratio_P_S

* C->S
let slow_rise = d4
if d7 gt slow_rise
  let slow_rise = d7
end
let slow_fall = d5
if d6 gt slow_fall
  let slow_fall = d6
end
let ratio_C_S = slow_rise / slow_fall
print ratio_C_S
quit
.endc
.end
