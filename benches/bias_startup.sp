* bias_startup: bias generator start-up after power-down release and after a slow supply ramp

* loads of each generator: the two OTA reference diodes, the four cascode gates of both OTAs
* on vcas and about the capacitor-array top plates on vcmi
.subckt bias_load ibias1 ibias2 vcmi vcas vload vdd vss
xd1 ibias1 ibias1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 ibias2 ibias2 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg1 vload vcas vload vload sky130_fd_pr__pfet_01v8_lvt l=1 w=40 m=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xg2 vload vcas vload vload sky130_fd_pr__pfet_01v8_lvt l=1 w=40 m=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xct vcmi vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1
.ends bias_load

* case 1: supply on, pd released at 1 us
vsup1 sup1 0 {vdd}
vsup1l sup1l 0 {vdd}
vpd1 pd1d 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)
rpd1 pd1d pd1 100
vpdb1 pdb1d 0 pwl(0 0 1u 0 1.0002u {vdd})
rpdb1 pdb1d pdb1 100
vload1 vload1 0 0.9
xbias1 pd1 pdb1 i11 i12 vcmi1 vcas1 sup1 0 bias
vs11 l11 i11 0
vs12 l12 i12 0
xload1 l11 l12 vcmi1 vcas1 vload1 sup1l 0 bias_load

* case 2: supply ramps from 0 to vdd in 10 us with pd low
vsup2 sup2 0 pwl(0 0 10u {vdd})
vpdb2 pdb2 sup2 0
rpd2 pd2 0 100
vload2 vload2 0 0.9
xbias2 pd2 pdb2 i21 i22 vcmi2 vcas2 sup2 0 bias
vs21 l21 i21 0
vs22 l22 i22 0
xload2 l21 l22 vcmi2 vcas2 vload2 sup2 0 bias_load

* gear integration: the trapezoidal rule rings point to point on the sensed currents
.option method=gear
.tran 2n 15u
.save i(vs11) i(vs12) i(vs21) i(vs22) v(sup2) i(vsup1)

.control
run

* final currents over the last 2 us; a generator that never started voids the figure
meas tran f11 avg i(vs11) from=13u to=15u
meas tran f12 avg i(vs12) from=13u to=15u
meas tran f21 avg i(vs21) from=13u to=15u
meas tran f22 avg i(vs22) from=13u to=15u
let dead = (f11 lt 1e-6) + (f12 lt 1e-6) + (f21 lt 1e-6) + (f22 lt 1e-6)

* last exit from a 2 % band around the final current
let e11 = abs(i(vs11)/f11 - 1) - 0.02
let e12 = abs(i(vs12)/f12 - 1) - 0.02
let e21 = abs(i(vs21)/f21 - 1) - 0.02
let e22 = abs(i(vs22)/f22 - 1) - 0.02
meas tran s11 when e11=0 cross=last
meas tran s12 when e12=0 cross=last
meas tran s21 when e21=0 cross=last
meas tran s22 when e22=0 cross=last
let vmin = 1.71
meas tran ramp when v(sup2)=vmin rise=1

let t1 = s11*(s11 ge s12) + s12*(s11 lt s12) - 1e-6
let t2 = s21*(s21 ge s22) + s22*(s21 lt s22) - ramp
* already inside the band when the supply reaches 1.71 V counts as zero
let t2 = (t2 + abs(t2))/2
let ton = t1*(t1 ge t2) + t2*(t1 lt t2) + 1*dead
let ton_us = ton*1e6
let t1_us = t1*1e6
let t2_us = t2*1e6
echo "t_on_us = $&ton_us"
echo "t_on_release_us = $&t1_us"
echo "t_on_ramp_us = $&t2_us"

* bias generator's own supply current, case 1 (reference currents come from the loads)
meas tran isup avg i(vsup1) from=13u to=15u
let iown = -isup*1e6
echo "i_supply_ua = $&iown"
.endc

.end
