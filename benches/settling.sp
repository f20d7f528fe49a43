* settling: stage-1 residue after a full-scale step, stage 2 as its load

.include $ROOT/spice/stage1.sp
.include $ROOT/spice/mdac2.sp
.include $ROOT/spice/stage2.sp

* Give every node a 1e12 ohm path to ground so that the first operating point exists while the
* summing and CMFB nodes of the amplifying stage hold only charge. The first cycle runs with the
* CMFB preset and both stages pass through their sampling phase before the measured cycle.
.option rshunt=1e12

* supply and reference
vdd vdd 0 {vdd}
vrefp refp_drive 0 1.15
rrefp refp_drive vrefp 10
vrefn refn_drive 0 0.65
rrefn refn_drive vrefn 10
vcm cm_drive 0 0.9
rcm cm_drive vcm 10

* comparator thresholds, from sources with about the ladder's tap resistance
vtap3 t3d 0 0.74375
rtap3 t3d tap3 250
vtap5 t5d 0 0.80625
rtap5 t5d tap5 250
vtap7 t7d 0 0.86875
rtap7 t7d tap7 250
vtap9 t9d 0 0.93125
rtap9 t9d tap9 250
vtap11 t11d 0 0.99375
rtap11 t11d tap11 250
vtap13 t13d 0 1.05625
rtap13 t13d tap13 250

* phases at 5 MS/s, 0.2 ns edges through 50 ohm: s1 0-95 ns, s1e falls at 94 ns, s2 100-195 ns,
* s2e falls at 194 ns, c1 = !s1e and c2 = !s2e clock the comparators
vs1 s1d 0 pulse(0 {vdd} 0 0.2n 0.2n 94.8n 200n)
rs1 s1d s1 50
vs1b s1bd 0 pulse({vdd} 0 0 0.2n 0.2n 94.8n 200n)
rs1b s1bd s1b 50
vs1e s1ed 0 pulse(0 {vdd} 0 0.2n 0.2n 93.8n 200n)
rs1e s1ed s1e 50
vs1eb s1ebd 0 pulse({vdd} 0 0 0.2n 0.2n 93.8n 200n)
rs1eb s1ebd s1eb 50
vs2 s2d 0 pulse(0 {vdd} 100n 0.2n 0.2n 94.8n 200n)
rs2 s2d s2 50
vs2b s2bd 0 pulse({vdd} 0 100n 0.2n 0.2n 94.8n 200n)
rs2b s2bd s2b 50
vs2e s2ed 0 pulse(0 {vdd} 100n 0.2n 0.2n 93.8n 200n)
rs2e s2ed s2e 50
vs2eb s2ebd 0 pulse({vdd} 0 100n 0.2n 0.2n 93.8n 200n)
rs2eb s2ebd s2eb 50
vc1 c1d 0 pulse({vdd} 0 0 0.2n 0.2n 93.8n 200n)
rc1 c1d c1 50
vc2 c2d 0 pulse({vdd} 0 100n 0.2n 0.2n 93.8n 200n)
rc2 c2d c2 50

* CMFB preset through the first cycle, as after wake-up
vpre pred 0 pwl(0 {vdd} 199.8n {vdd} 200n 0)
rpre pred pre 50
vpreb prebd 0 pwl(0 0 199.8n 0 200n {vdd})
rpreb prebd preb 50
vpdb pdbd 0 {vdd}
rpdb pdbd pdb 50
vpd pdd 0 0
rpd pdd pd 50

xbias pd pdb ibias1 ibias2 vcmi vcas vdd 0 bias

* input: -0.49 V for two cycles, then +0.49 V from 350 ns, sampled in the cycle that starts at 400 ns
vinp inpd 0 pwl(0 0.655 350n 0.655 351n 1.145)
rinp inpd inp 50
vinn innd 0 pwl(0 1.145 350n 1.145 351n 0.655)
rinn innd inn 50

xs1 inp inn res1p res1n s1 s1b s1e s1eb s2 s2b c1 t0 t1 t2 t3 t4 t5
+ tap3 tap5 tap7 tap9 tap11 tap13 vrefp vrefn vcmi vcm vcas ibias1 pre preb pdb vdd 0 stage1
xs2 res1p res1n res2p res2n s2 s2b s2e s2eb s1 s1b c2 u0 u1 u2 u3 u4 u5
+ tap3 tap5 tap7 tap9 tap11 tap13 vrefp vrefn vcmi vcm vcas ibias2 pre preb pdb vdd 0 stage2

.tran 0.1n 600n
.save v(inp) v(inn) v(res1p) v(res1n) v(vcm) v(vrefp) v(vrefn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(vdd)

.control
run
let vin_diff = v(inp) - v(inn)
let res_diff = v(res1p) - v(res1n)
let ref_diff = v(vrefp) - v(vrefn)

* sample at s1e falling (494 ns); residue when s2e falls and stage 2 takes it (594 ns)
meas tran vin find vin_diff at=494n
meas tran vres find res_diff at=594n
meas tran vref find ref_diff at=594n
let res_cm = (v(res1p) + v(res1n))/2 - v(vcm)
meas tran cm_offset find res_cm at=594n
meas tran supply find v(vdd) at=594n
meas tran lev0 find v(t0) at=594n
meas tran lev1 find v(t1) at=594n
meas tran lev2 find v(t2) at=594n
meas tran lev3 find v(t3) at=594n
meas tran lev4 find v(t4) at=594n
meas tran lev5 find v(t5) at=594n

* D = ones among the six codes - 3; a code that is not at a logic level voids the figure
let ones = 0
let undecided = 0
foreach lev lev0 lev1 lev2 lev3 lev4 lev5
  let x = $lev/supply
  let ones = ones + (x gt 0.5)
  let undecided = undecided + (x gt 0.2)*(x lt 0.8)
end
let d = ones - 3
let ideal = 4*vin - d*vref
let error = 1000*abs(vres - ideal) + 1e6*undecided

echo "error_mv = $&error"
echo "residue_v = $&vres"
echo "ideal_v = $&ideal"
echo "code_d = $&d"
let cm_mv = 1000*cm_offset
echo "cm_offset_mv = $&cm_mv"
let cm_err = abs(cm_mv)
echo "cm_error_mv = $&cm_err"
.endc

.end
