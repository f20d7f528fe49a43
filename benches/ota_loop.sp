* ota_loop: mdac1 and mdac2 loop gain in the amplifying configuration, Middlebrook injection

.include $ROOT/spice/mdac2.sp
.include $ROOT/spice/stage2.sp
.include $ROOT/spice/flash4.sp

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
+ tap3 tap5 tap7 tap9 tap11 tap13 vrefp vrefn vcmi1 vcm vcas1 ibias_load lo hi vdd 0 stage2

* mdac2 amplifying, loaded by the flash in reset
rin2p vcm in2p 50
rin2n vcm in2n 50
xm2 in2p in2n out2p out2n lo hi lo hi hi lo hi hi hi hi hi hi
+ vrefp vrefn vcmi2 vcm vcas2 ibias2 lo hi vdd 0 mdac2
xflash out2p out2n lo f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vdd 0 flash4

* DC operating point only. The summing nodes and the CMFB control node hold charge and have no
* DC path in the amplify phase, so each is tied through 1e12 H to the level that the switched
* circuit leaves on it (vcmi, and the control voltage that puts the output common mode on vcm).
* The inductors are open above 1 Hz and take no part in the loop gain.
lsum1p xm1.sump vcmi1 1e12
lsum1n xm1.sumn vcmi1 1e12
ectl1 ctl1_dc 0 vol='(v(out1p)+v(out1n))/2 - v(vcm) + v(xm1.xota.vcmfb)'
lctl1 ctl1_dc xm1.xota.ctl 1e12
ectll ctll_dc 0 vol='(v(res2p)+v(res2n))/2 - v(vcm) + v(xload.xmdac.xota.vcmfb)'
lctll ctll_dc xload.xmdac.xota.ctl 1e12
lsum2p xm2.sump vcmi2 1e12
lsum2n xm2.sumn vcmi2 1e12
ectl2 ctl2_dc 0 vol='(v(out2p)+v(out2n))/2 - v(vcm) + v(xm2.xota.vcmfb)'
lctl2 ctl2_dc xm2.xota.ctl 1e12

* Without these guesses the operating point fails and the transient fallback stalls on the inductors.
.nodeset v(xm1.xota.vcmfb)=0.9 v(xm1.xota.ctl)=0.9 v(xm1.xota.rep)=0.9 v(xm1.xota.cm1)=0.58
.nodeset v(xm1.xota.x1)=0.58 v(xm1.xota.x2)=0.58 v(xm1.xota.c1)=0.95 v(xm1.xota.c2)=0.95 v(xm1.xota.tail)=1.2
.nodeset v(xm1.xota.ad)=1.1 v(xm1.xota.atail)=0.2 v(xm1.xota.nb)=0.7
.nodeset v(xm2.xota.vcmfb)=0.9 v(xm2.xota.ctl)=0.9 v(xm2.xota.rep)=0.9 v(xm2.xota.cm1)=0.58
.nodeset v(xm2.xota.x1)=0.58 v(xm2.xota.x2)=0.58 v(xm2.xota.c1)=0.95 v(xm2.xota.c2)=0.95 v(xm2.xota.tail)=1.2
.nodeset v(xm2.xota.ad)=1.1 v(xm2.xota.atail)=0.2 v(xm2.xota.nb)=0.7
.nodeset v(xload.xmdac.xota.vcmfb)=0.9 v(xload.xmdac.xota.ctl)=0.9 v(xload.xmdac.xota.rep)=0.9
.nodeset v(out1p)=0.9 v(out1n)=0.9 v(out2p)=0.9 v(out2n)=0.9

* Injection. A voltage source in series with a capacitor equals a current V*Y across it, so each
* loop is broken inside a capacitor of its own path: Cf for the differential loop, the CMFB sense
* capacitors for the common-mode loop. Replicas of the same kit capacitor give Y at each frequency
* (vr*: injection, drive switched per run; vm*: admittance measurement, always 1 V).
* Replica sizes follow the Cf units of each MDAC and the CMFB sense capacitors of the OTA.
vrf1 rf1 0 dc 0 ac 0
xrf1 rf1 0 sky130_fd_pr__cap_mim_m3_1 w=9.81 l=9.81 mf=1 m=1
vmf1 mf1 0 dc 0 ac 1
xmf1 mf1 0 sky130_fd_pr__cap_mim_m3_1 w=9.81 l=9.81 mf=1 m=1
vrf2 rf2 0 dc 0 ac 0
xrf2 rf2 0 sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
vmf2 mf2 0 dc 0 ac 1
xmf2 mf2 0 sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
vrc rc 0 dc 0 ac 0
xrc rc 0 sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 mf=1 m=1
vmc mc 0 dc 0 ac 1
xmc mc 0 sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 mf=1 m=1

* differential: +V in Cf of the p side, -V on the n side; current +1 A / -1 A at the bottom plates
ff1p xm1.botfp xm1.sump vrf1 -1
ff1n xm1.botfn xm1.sumn vrf1 1
ff2p xm2.botfp xm2.sump vrf2 -1
ff2n xm2.botfn xm2.sumn vrf2 1
idm1p 0 xm1.botfp dc 0 ac 0
idm1n xm1.botfn 0 dc 0 ac 0
idm2p 0 xm2.botfp dc 0 ac 0
idm2n xm2.botfn 0 dc 0 ac 0

* common mode: +V in both CMFB sense capacitors; current +1 A into both outputs
fc1p out1p xm1.xota.ctl vrc -1
fc1n out1n xm1.xota.ctl vrc -1
fc2p out2p xm2.xota.ctl vrc -1
fc2n out2n xm2.xota.ctl vrc -1
icm1p 0 out1p dc 0 ac 0
icm1n 0 out1n dc 0 ac 0
icm2p 0 out2p dc 0 ac 0
icm2n 0 out2n dc 0 ac 0

.control
save v(out1p) v(out1n) v(out2p) v(out2n) v(xm1.sump) v(xm1.sumn) v(xm2.sump) v(xm2.sumn)
+ v(xm1.botfp) v(xm1.botfn) v(xm2.botfp) v(xm2.botfn) v(xm1.xota.ctl) v(xm2.xota.ctl)
+ i(vmf1) i(vmf2) i(vmc)

* run 1: differential voltage injection
alter vrf1 acmag=1
alter vrf2 acmag=1
ac dec 20 1k 5g
alter vrf1 acmag=0
alter vrf2 acmag=0

* run 2: differential current injection
alter idm1p acmag=1
alter idm1n acmag=1
alter idm2p acmag=1
alter idm2n acmag=1
ac dec 20 1k 5g
alter idm1p acmag=0
alter idm1n acmag=0
alter idm2p acmag=0
alter idm2n acmag=0

* run 3: common-mode voltage injection
alter vrc acmag=1
ac dec 20 1k 5g
alter vrc acmag=0

* run 4: common-mode current injection
alter icm1p acmag=1
alter icm1n acmag=1
alter icm2p acmag=1
alter icm2n acmag=1
ac dec 20 1k 5g

* loop gains, per side. Tv = -v(return)/v(forward), Ti = i(return)/i(forward),
* T = (Tv Ti - 1)/(Tv + Ti + 2)
let yf1 = -ac4.i(vmf1)
let yf2 = -ac4.i(vmf2)
let yc = -ac4.i(vmc)

let vr = (ac1.v(xm1.botfp) - ac1.v(xm1.botfn))/2
let tv = -vr/(vr + 1)
let fwd = yf1*((ac2.v(xm1.botfp) - ac2.v(xm1.sump)) - (ac2.v(xm1.botfn) - ac2.v(xm1.sumn)))/2
let ti = (1 - fwd)/fwd
let tdm1 = (tv*ti - 1)/(tv + ti + 2)

let vr = (ac1.v(xm2.botfp) - ac1.v(xm2.botfn))/2
let tv = -vr/(vr + 1)
let fwd = yf2*((ac2.v(xm2.botfp) - ac2.v(xm2.sump)) - (ac2.v(xm2.botfn) - ac2.v(xm2.sumn)))/2
let ti = (1 - fwd)/fwd
let tdm2 = (tv*ti - 1)/(tv + ti + 2)

let vr = (ac3.v(out1p) + ac3.v(out1n))/2
let tv = -vr/(vr + 1)
let fwd = yc*((v(out1p) - v(xm1.xota.ctl)) + (v(out1n) - v(xm1.xota.ctl)))/2
let ti = (1 - fwd)/fwd
let tcm1 = (tv*ti - 1)/(tv + ti + 2)

let vr = (ac3.v(out2p) + ac3.v(out2n))/2
let tv = -vr/(vr + 1)
let fwd = yc*((v(out2p) - v(xm2.xota.ctl)) + (v(out2n) - v(xm2.xota.ctl)))/2
let ti = (1 - fwd)/fwd
let tcm2 = (tv*ti - 1)/(tv + ti + 2)

* OTA gain seen at its own pins while the differential loop is open (run 1)
let aota1 = (ac1.v(out1p) - ac1.v(out1n))/(ac1.v(xm1.sumn) - ac1.v(xm1.sump))

let tdm1_db = db(tdm1)
let tdm2_db = db(tdm2)
let tcm1_db = db(tcm1)
let tcm2_db = db(tcm2)
let tdm1_ph = 180/pi*cph(tdm1)
let tdm2_ph = 180/pi*cph(tdm2)
let tcm1_ph = 180/pi*cph(tcm1)
let tcm2_ph = 180/pi*cph(tcm2)
let aota1_db = db(aota1)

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
