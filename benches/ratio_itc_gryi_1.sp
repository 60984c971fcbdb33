* ratio_itc_gryi_1.sp : rise/fall ratio of each itc_gryi_1 arc at mid-table
* written by python -m itty_carry.decks from cells/catalog.toml

.param load = 0.00608965p

Vdd vdd 0 {vdd}
X0 in0 0 0 0 0 vdd vdd out0_GN itc_gryi_1
V0 in0 0 PWL(0 0 1e-10 0 3.04123e-10 {vdd})
C0_GN out0_GN 0 {load}
X1 in1 0 0 0 0 vdd vdd out1_GN itc_gryi_1
V1 in1 0 PWL(0 {vdd} 1e-10 {vdd} 3.04123e-10 0)
C1_GN out1_GN 0 {load}
X2 in2 0 vdd 0 0 vdd vdd out2_GN itc_gryi_1
V2 in2 0 PWL(0 0 1e-10 0 3.04123e-10 {vdd})
C2_GN out2_GN 0 {load}
X3 in3 0 vdd 0 0 vdd vdd out3_GN itc_gryi_1
V3 in3 0 PWL(0 {vdd} 1e-10 {vdd} 3.04123e-10 0)
C3_GN out3_GN 0 {load}
X4 in4 vdd 0 0 0 vdd vdd out4_GN itc_gryi_1
V4 in4 0 PWL(0 0 1e-10 0 3.04123e-10 {vdd})
C4_GN out4_GN 0 {load}
X5 in5 vdd 0 0 0 vdd vdd out5_GN itc_gryi_1
V5 in5 0 PWL(0 {vdd} 1e-10 {vdd} 3.04123e-10 0)
C5_GN out5_GN 0 {load}
X6 0 in6 vdd 0 0 vdd vdd out6_GN itc_gryi_1
V6 in6 0 PWL(0 0 1e-10 0 3.04123e-10 {vdd})
C6_GN out6_GN 0 {load}
X7 0 in7 vdd 0 0 vdd vdd out7_GN itc_gryi_1
V7 in7 0 PWL(0 {vdd} 1e-10 {vdd} 3.04123e-10 0)
C7_GN out7_GN 0 {load}
X8 0 vdd in8 0 0 vdd vdd out8_GN itc_gryi_1
V8 in8 0 PWL(0 0 1e-10 0 3.04123e-10 {vdd})
C8_GN out8_GN 0 {load}
X9 0 vdd in9 0 0 vdd vdd out9_GN itc_gryi_1
V9 in9 0 PWL(0 {vdd} 1e-10 {vdd} 3.04123e-10 0)
C9_GN out9_GN 0 {load}

.control
set num_threads=1
tran 1e-12 3.30412e-09 0 1e-12
let half = 0.5 * v(vdd)[0]
meas tran d0 trig v(in0) val=$&half rise=1 targ v(out0_GN) val=$&half fall=last
meas tran d1 trig v(in1) val=$&half fall=1 targ v(out1_GN) val=$&half rise=last
meas tran d2 trig v(in2) val=$&half rise=1 targ v(out2_GN) val=$&half fall=last
meas tran d3 trig v(in3) val=$&half fall=1 targ v(out3_GN) val=$&half rise=last
meas tran d4 trig v(in4) val=$&half rise=1 targ v(out4_GN) val=$&half fall=last
meas tran d5 trig v(in5) val=$&half fall=1 targ v(out5_GN) val=$&half rise=last
meas tran d6 trig v(in6) val=$&half rise=1 targ v(out6_GN) val=$&half fall=last
meas tran d7 trig v(in7) val=$&half fall=1 targ v(out7_GN) val=$&half rise=last
meas tran d8 trig v(in8) val=$&half rise=1 targ v(out8_GN) val=$&half fall=last
meas tran d9 trig v(in9) val=$&half fall=1 targ v(out9_GN) val=$&half rise=last

* GI->GN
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
let ratio_GI_GN = slow_rise / slow_fall
print ratio_GI_GN

* PI->GN
let slow_rise = d7
let slow_fall = d6
let ratio_PI_GN = slow_rise / slow_fall
print ratio_PI_GN

* GJ->GN
let slow_rise = d9
let slow_fall = d8
let ratio_GJ_GN = slow_rise / slow_fall
print ratio_GJ_GN
quit
.endc
.end
