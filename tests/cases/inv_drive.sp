* inv_drive : drain currents of the sizing test's inverter devices at Vgs = VDD
.lib {models} tt
.temp 25

* ------------------------------------------------------------------
* nfet 0.42 um, drain at VDD and VDD/2
* ------------------------------------------------------------------
XN1 dn1 g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 dn2 g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Vg  g   0 1.8
Vn1 dn1 0 1.8
Vn2 dn2 0 0.9

* ------------------------------------------------------------------
* pfet_01v8_hvt 0.42 um, source at VDD, drain at 0 and VDD/2
* ------------------------------------------------------------------
XP1 dp1 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2 dp2 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Vdd vdd 0 1.8
Vp1 dp1 0 0
Vp2 dp2 0 0.9

.control
set num_threads=1
op
let nfet_full = abs(i(Vn1))
let nfet_half = abs(i(Vn2))
let pfet_full = abs(i(Vp1))
let pfet_half = abs(i(Vp2))
echo "current nfet $&nfet_full $&nfet_half"
echo "current pfet $&pfet_full $&pfet_half"
quit
.endc
.end
