* ota_loop: mdac1 and mdac2 loop gain in the amplifying configuration, two-node current injection

.include $ROOT/spice/mdac2.sp
.include $ROOT/spice/stage2.sp
.include $ROOT/spice/flash4.sp

* KLU finds no operating point for this deck at tt and slow_cold with the extracted mdac1, where
* Sparse does at once, so the deck asks for Sparse. It has no transient, so speed is no concern.
.option sparse

* supply, reference and ladder taps
vdd vdd 0 {vdd}
vrefp refp_drive 0 1.15
rrefp refp_drive vrefp 10
vrefn refn_drive 0 0.65
rrefn refn_drive vrefn 10
vcm cm_drive 0 0.9
rcm cm_drive vcm 10
vtap1 t1d 0 0.68125
rtap1 t1d tap1 250
vtap2 t2d 0 0.7125
rtap2 t2d tap2 250
vtap3 t3d 0 0.74375
rtap3 t3d tap3 250
vtap4 t4d 0 0.775
rtap4 t4d tap4 250
vtap5 t5d 0 0.80625
rtap5 t5d tap5 250
vtap6 t6d 0 0.8375
rtap6 t6d tap6 250
vtap7 t7d 0 0.86875
rtap7 t7d tap7 250
vtap8 t8d 0 0.9
rtap8 t8d tap8 250
vtap9 t9d 0 0.93125
rtap9 t9d tap9 250
vtap10 t10d 0 0.9625
rtap10 t10d tap10 250
vtap11 t11d 0 0.99375
rtap11 t11d tap11 250
vtap12 t12d 0 1.025
rtap12 t12d tap12 250
vtap13 t13d 0 1.05625
rtap13 t13d tap13 250
vtap14 t14d 0 1.0875
rtap14 t14d tap14 250
vtap15 t15d 0 1.11875
rtap15 t15d tap15 250

* static phases: each MDAC amplifies, the stage-2 load samples
vhi hi_drive 0 {vdd}
rhi hi_drive hi 100
vlo lo_drive 0 0
rlo lo_drive lo 100

* bias, one generator per circuit so that each gets its own ibias pin
xbias1 lo hi ibias1 ibias_load vcmi1 vcas1 vdd 0 bias
xbias2 lo hi ibias_spare2 ibias2 vcmi2 vcas2 vdd 0 bias
xspare2 ibias_spare2 ibias_spare2 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mdac1 amplifying with all three units at +Vref (D = 3), so that no bottom plate floats,
* loaded by stage 2 in its sampling phase with its comparators in reset
rin1p vcm in1p 50
rin1n vcm in1n 50
xm1 in1p in1n out1p out1n lo hi lo hi hi lo hi hi hi hi hi hi
+ vrefp vrefn vcmi1 vcm vcas1 ibias1 lo hi vdd 0 mdac1
xload out1p out1n res2p res2n hi lo hi lo lo hi lo l0 l1 l2 l3 l4 l5
+ tap3 tap5 tap7 tap9 tap11 tap13 vrefp vrefn vcmi1 vcm vcas1 ibias_load lo hi hi vdd 0 stage2

* mdac2 amplifying, loaded by the flash in reset
rin2p vcm in2p 50
rin2n vcm in2n 50
xm2 in2p in2n out2p out2n lo hi lo hi hi lo hi hi hi hi hi hi
+ vrefp vrefn vcmi2 vcm vcas2 ibias2 lo hi vdd 0 mdac2
xflash out2p out2n lo f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 hi vdd 0 flash4

* DC operating point only. The summing nodes and the CMFB control node hold charge and have no
* DC path in the amplify phase, so each is tied through 1e12 H to the level that the switched
* circuit leaves on it: vcmi less a tenth of the output difference, so that the differential
* loop is closed at DC as well and a small offset cannot drive the outputs to a rail, and the
* control voltage that puts the output common mode on vcm. The inductors are open above 1 Hz
* and take no part in the loop gain.
* mdac1 is the extracted layout, whose flat netlist names the OTA's nets xota_ctl and so on.
esum1p sum1p_dc 0 vol='v(vcmi1) + 0.1*(v(out1p) - v(out1n))'
esum1n sum1n_dc 0 vol='v(vcmi1) - 0.1*(v(out1p) - v(out1n))'
lsum1p sum1p_dc xm1.sump 1e12
lsum1n sum1n_dc xm1.sumn 1e12
ectl1 ctl1_dc 0 vol='(v(out1p)+v(out1n))/2 - v(vcm) + v(xm1.xota_vcmfb)'
lctl1 ctl1_dc xm1.xota_ctl 1e12
ectll ctll_dc 0 vol='(v(res2p)+v(res2n))/2 - v(vcm) + v(xload.xmdac.xota.vcmfb)'
lctll ctll_dc xload.xmdac.xota.ctl 1e12
esum2p sum2p_dc 0 vol='v(vcmi2) + 0.1*(v(out2p) - v(out2n))'
esum2n sum2n_dc 0 vol='v(vcmi2) - 0.1*(v(out2p) - v(out2n))'
lsum2p sum2p_dc xm2.sump 1e12
lsum2n sum2n_dc xm2.sumn 1e12
ectl2 ctl2_dc 0 vol='(v(out2p)+v(out2n))/2 - v(vcm) + v(xm2.xota.vcmfb)'
lctl2 ctl2_dc xm2.xota.ctl 1e12

* Without these guesses the operating point fails and the transient fallback stalls on the inductors.
.nodeset v(xm1.xota_vcmfb)=0.9 v(xm1.xota_ctl)=0.9 v(xm1.xota_rep)=0.9 v(xm1.xota_cm1)=0.58
.nodeset v(xm1.xota_x1)=0.58 v(xm1.xota_x2)=0.58 v(xm1.xota_c1)=0.95 v(xm1.xota_c2)=0.95 v(xm1.xota_tail)=1.2
.nodeset v(xm1.xota_ad)=1.1 v(xm1.xota_atail)=0.2 v(xm1.xota_nb)=0.7
.nodeset v(xm2.xota.vcmfb)=0.9 v(xm2.xota.ctl)=0.9 v(xm2.xota.rep)=0.9 v(xm2.xota.cm1)=0.58
.nodeset v(xm2.xota.x1)=0.58 v(xm2.xota.x2)=0.58 v(xm2.xota.c1)=0.95 v(xm2.xota.c2)=0.95 v(xm2.xota.tail)=1.2
.nodeset v(xm2.xota.ad)=1.1 v(xm2.xota.atail)=0.2 v(xm2.xota.nb)=0.7
.nodeset v(xload.xmdac.xota.vcmfb)=0.9 v(xload.xmdac.xota.ctl)=0.9 v(xload.xmdac.xota.rep)=0.9
.nodeset v(out1p)=0.9 v(out1n)=0.9 v(out2p)=0.9 v(out2n)=0.9

* Injection. Each loop passes through two nodes, the OTA's input and its output for the
* differential loop, the CMFB control node and the output for the common-mode loop. A current
* into one node of a pair gives the forward gain to the other, a current into the other gives
* the return, and T = -forward * return. No branch is cut, so every parasitic path between the
* two nodes, such as the fringe of the Cf plates in the extracted mdac1, stays in the loop.
isum1p 0 xm1.sump dc 0 ac 0
isum1n xm1.sumn 0 dc 0 ac 0
isum2p 0 xm2.sump dc 0 ac 0
isum2n xm2.sumn 0 dc 0 ac 0
iout1p 0 out1p dc 0 ac 0
iout1n out1n 0 dc 0 ac 0
iout2p 0 out2p dc 0 ac 0
iout2n out2n 0 dc 0 ac 0
ictl1 0 xm1.xota_ctl dc 0 ac 0
ictl2 0 xm2.xota.ctl dc 0 ac 0
icm1p 0 out1p dc 0 ac 0
icm1n 0 out1n dc 0 ac 0
icm2p 0 out2p dc 0 ac 0
icm2n 0 out2n dc 0 ac 0

.control
save v(out1p) v(out1n) v(out2p) v(out2n) v(xm1.sump) v(xm1.sumn) v(xm2.sump) v(xm2.sumn)
+ v(xm1.xota_ctl) v(xm2.xota.ctl)

* run 1: differential current into the summing nodes
alter isum1p acmag=1u
alter isum1n acmag=1u
alter isum2p acmag=1u
alter isum2n acmag=1u
ac dec 20 1k 5g
alter isum1p acmag=0
alter isum1n acmag=0
alter isum2p acmag=0
alter isum2n acmag=0

* run 2: differential current into the outputs
alter iout1p acmag=1u
alter iout1n acmag=1u
alter iout2p acmag=1u
alter iout2n acmag=1u
ac dec 20 1k 5g
alter iout1p acmag=0
alter iout1n acmag=0
alter iout2p acmag=0
alter iout2n acmag=0

* run 3: current into the CMFB control nodes
alter ictl1 acmag=1u
alter ictl2 acmag=1u
ac dec 20 1k 5g
alter ictl1 acmag=0
alter ictl2 acmag=0

* run 4: common-mode current into the outputs
alter icm1p acmag=1u
alter icm1n acmag=1u
alter icm2p acmag=1u
alter icm2n acmag=1u
ac dec 20 1k 5g

* forward gains (OTA at its own pins, loaded by the whole network) and returns
let a1 = (ac1.v(out1p) - ac1.v(out1n))/(ac1.v(xm1.sump) - ac1.v(xm1.sumn))
let b1 = (ac2.v(xm1.sump) - ac2.v(xm1.sumn))/(ac2.v(out1p) - ac2.v(out1n))
let a2 = (ac1.v(out2p) - ac1.v(out2n))/(ac1.v(xm2.sump) - ac1.v(xm2.sumn))
let b2 = (ac2.v(xm2.sump) - ac2.v(xm2.sumn))/(ac2.v(out2p) - ac2.v(out2n))
let gcm1 = (ac3.v(out1p) + ac3.v(out1n))/(2*ac3.v(xm1.xota_ctl))
let bcm1 = 2*ac4.v(xm1.xota_ctl)/(ac4.v(out1p) + ac4.v(out1n))
let gcm2 = (ac3.v(out2p) + ac3.v(out2n))/(2*ac3.v(xm2.xota.ctl))
let bcm2 = 2*ac4.v(xm2.xota.ctl)/(ac4.v(out2p) + ac4.v(out2n))
let tdm1 = -a1*b1
let tdm2 = -a2*b2
let tcm1 = -gcm1*bcm1
let tcm2 = -gcm2*bcm2

let tdm1_db = db(tdm1)
let tdm2_db = db(tdm2)
let tcm1_db = db(tcm1)
let tcm2_db = db(tcm2)
let tdm1_ph = 180/pi*cph(tdm1)
let tdm2_ph = 180/pi*cph(tdm2)
let tcm1_ph = 180/pi*cph(tcm1)
let tcm2_ph = 180/pi*cph(tcm2)
let aota1_db = db(a1)

* each loop must start as negative feedback with gain above 1, or its margin is void
meas ac g0_dm1 find tdm1_db at=1e3
meas ac g0_dm2 find tdm2_db at=1e3
meas ac g0_cm1 find tcm1_db at=1e3
meas ac g0_cm2 find tcm2_db at=1e3
meas ac t0_dm1 find tdm1_ph at=1e3
meas ac t0_dm2 find tdm2_ph at=1e3
meas ac t0_cm1 find tcm1_ph at=1e3
meas ac t0_cm2 find tcm2_ph at=1e3
meas ac fc_dm1 when tdm1_db=0 fall=1
meas ac fc_dm2 when tdm2_db=0 fall=1
meas ac fc_cm1 when tcm1_db=0 fall=1
meas ac fc_cm2 when tcm2_db=0 fall=1
meas ac ph_dm1 find tdm1_ph at=fc_dm1
meas ac ph_dm2 find tdm2_ph at=fc_dm2
meas ac ph_cm1 find tcm1_ph at=fc_cm1
meas ac ph_cm2 find tcm2_ph at=fc_cm2
meas ac gain1 find aota1_db at=1e3
meas ac gbw1 find aota1_db at=1e6

let bad = (abs(t0_dm1) gt 30) + (abs(t0_dm2) gt 30) + (abs(t0_cm1) gt 30) + (abs(t0_cm2) gt 30)
let bad = bad + (g0_dm1 lt 20) + (g0_dm2 lt 20) + (g0_cm1 lt 20) + (g0_cm2 lt 20)

* A loop whose phase has risen above 0 at crossover (a right-half-plane pole, as in a
* common-mode loop of the wrong sign) reads as a margin above 180 deg; it is void too.
let bad = bad + (ph_dm1 gt 0) + (ph_dm2 gt 0) + (ph_cm1 gt 0) + (ph_cm2 gt 0)
let pm_dm1 = 180 + ph_dm1 - 1000*bad
let pm_dm2 = 180 + ph_dm2 - 1000*bad
let pm_cm1 = 180 + ph_cm1 - 1000*bad
let pm_cm2 = 180 + ph_cm2 - 1000*bad
let pm_dm = pm_dm1*(pm_dm1 le pm_dm2) + pm_dm2*(pm_dm1 gt pm_dm2)
let pm_cm = pm_cm1*(pm_cm1 le pm_cm2) + pm_cm2*(pm_cm1 gt pm_cm2)

echo "pm_dm_deg = $&pm_dm"
echo "pm_cm_deg = $&pm_cm"
echo "pm_dm_mdac1_deg = $&pm_dm1"
echo "pm_dm_mdac2_deg = $&pm_dm2"
echo "pm_cm_mdac1_deg = $&pm_cm1"
echo "pm_cm_mdac2_deg = $&pm_cm2"
let f = fc_dm1/1e6
echo "fc_dm_mdac1_mhz = $&f"
let f = fc_dm2/1e6
echo "fc_dm_mdac2_mhz = $&f"
let f = fc_cm1/1e6
echo "fc_cm_mdac1_mhz = $&f"
let f = fc_cm2/1e6
echo "fc_cm_mdac2_mhz = $&f"
echo "loop_gain_mdac1_db = $&g0_dm1"
echo "gain_db = $&gain1"
let f = 10^(gbw1/20)
echo "gbw_mhz = $&f"
.endc

.end
