* model: stage-1 residue at fourteen input levels, stage 2 as its load

* The summing and CMFB nodes of the amplifying stage hold only charge, so every node gets a
* 1e12 ohm path to ground for the first operating point, as in the settling bench.
.option rshunt=1e12

.include $ROOT/spice/stage1.sp
.include $ROOT/spice/mdac2.sp
.include $ROOT/spice/stage2.sp

.param period=200n

* supply, and the reference as the board feeds it
vdd vdd 0 {vdd}
vrefp_src vrefp_s 0 1.15
rrefp vrefp_s vrefp 2
crefp vrefp 0 10n
vrefn_src vrefn_s 0 0.65
rrefn vrefn_s vrefn 2
crefn vrefn 0 10n
vcm_src vcm_s 0 0.9
rcm vcm_s vcm 20
ccm vcm 0 1n

* phases at 5 MS/s, 0.2 ns edges through 50 ohm: s1 0-95 ns, s1e falls at 94 ns, s2 100-195 ns,
* s2e falls at 194 ns, c1 = !s1e and c2 = !s2e clock the comparators
vs1 s1d 0 pulse(0 {vdd} 0 0.2n 0.2n 94.8n {period})
rs1 s1d s1 50
vs1b s1bd 0 pulse({vdd} 0 0 0.2n 0.2n 94.8n {period})
rs1b s1bd s1b 50
vs1e s1ed 0 pulse(0 {vdd} 0 0.2n 0.2n 93.8n {period})
rs1e s1ed s1e 50
vs1eb s1ebd 0 pulse({vdd} 0 0 0.2n 0.2n 93.8n {period})
rs1eb s1ebd s1eb 50
vs2 s2d 0 pulse(0 {vdd} 100n 0.2n 0.2n 94.8n {period})
rs2 s2d s2 50
vs2b s2bd 0 pulse({vdd} 0 100n 0.2n 0.2n 94.8n {period})
rs2b s2bd s2b 50
vs2e s2ed 0 pulse(0 {vdd} 100n 0.2n 0.2n 93.8n {period})
rs2e s2ed s2e 50
vs2eb s2ebd 0 pulse({vdd} 0 100n 0.2n 0.2n 93.8n {period})
rs2eb s2ebd s2eb 50
vc1 c1d 0 pulse({vdd} 0 0 0.2n 0.2n 93.8n {period})
rc1 c1d c1 50
vc2 c2d 0 pulse({vdd} 0 100n 0.2n 0.2n 93.8n {period})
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
xladder vrefp vrefn tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16 pd pdb vdd 0 ladder

* input levels: both sides of every stage-1 threshold and both ends of the full scale, in an
* order that makes large steps; level k (k = 1 .. 14) is held through cycle k + 1 and sampled at
* (k + 1) period + 94 ns, and cycles 0 and 1 take level 0, the first with the CMFB preset
.param full=0.49 margin=12m
.param level0={full}
.param level1={-full}
.param level2={full}
.param level3={-0.3125 - margin}
.param level4={0.3125 + margin}
.param level5={-0.3125 + margin}
.param level6={0.3125 - margin}
.param level7={-0.1875 - margin}
.param level8={0.1875 + margin}
.param level9={-0.1875 + margin}
.param level10={0.1875 - margin}
.param level11={-0.0625 - margin}
.param level12={0.0625 + margin}
.param level13={-0.0625 + margin}
.param level14={0.0625 - margin}
vdiff diff 0 pwl(0 {level0}
+ {2*period - 4n} {level0} {2*period - 3n} {level1}
+ {3*period - 4n} {level1} {3*period - 3n} {level2}
+ {4*period - 4n} {level2} {4*period - 3n} {level3}
+ {5*period - 4n} {level3} {5*period - 3n} {level4}
+ {6*period - 4n} {level4} {6*period - 3n} {level5}
+ {7*period - 4n} {level5} {7*period - 3n} {level6}
+ {8*period - 4n} {level6} {8*period - 3n} {level7}
+ {9*period - 4n} {level7} {9*period - 3n} {level8}
+ {10*period - 4n} {level8} {10*period - 3n} {level9}
+ {11*period - 4n} {level9} {11*period - 3n} {level10}
+ {12*period - 4n} {level10} {12*period - 3n} {level11}
+ {13*period - 4n} {level11} {13*period - 3n} {level12}
+ {14*period - 4n} {level12} {14*period - 3n} {level13}
+ {15*period - 4n} {level13} {15*period - 3n} {level14})
bplus inpd 0 v = 0.9 + v(diff) / 2
bminus innd 0 v = 0.9 - v(diff) / 2
rinp inpd inp 50
rinn innd inn 50

xs1 inp inn res1p res1n s1 s1b s1e s1eb s2 s2b c1 t0 t1 t2 t3 t4 t5
+ tap3 tap5 tap7 tap9 tap11 tap13 vrefp vrefn vcmi vcm vcas ibias1 pre preb pdb vdd 0 stage1
xs2 res1p res1n res2p res2n s2 s2b s2e s2eb s1 s1b c2 u0 u1 u2 u3 u4 u5
+ tap3 tap5 tap7 tap9 tap11 tap13 vrefp vrefn vcmi vcm vcas ibias2 pre preb pdb vdd 0 stage2

.save v(diff) v(res1p) v(res1n) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(vdd)
.tran 0.2n {16*period} 0 2n

.control
run
set wr_singlescale
set wr_vecnames
wrdata residue.txt v(diff) v(res1p) v(res1n) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(vdd)
.endc

.end
