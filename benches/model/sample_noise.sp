* model: sampled noise of mdac1 and mdac2 in the sampling configuration

* KLU stops .noise, so this deck asks for Sparse. The summing and CMFB nodes of the idle OTA
* have no DC path, so every node gets a 1e12 ohm path to ground for the operating point.
.option sparse rshunt=1e12

.include $ROOT/spice/mdac2.sp

vdd vdd 0 {vdd}
vrefp refp_drive 0 1.15
rrefp refp_drive vrefp 2
vrefn refn_drive 0 0.65
rrefn refn_drive vrefn 2
vcm cm_drive 0 dc 0.9 ac 1
rcm cm_drive vcm 20

* static phases: both MDACs sample with their top plates on vcmi
vhi hi_drive 0 {vdd}
rhi hi_drive hi 100
vlo lo_drive 0 0
rlo lo_drive lo 100

xbias lo hi ibias1 ibias2 vcmi vcas vdd 0 bias

* inputs from 50 ohm at vcm, the input source of the settling bench
rin1p vcm in1p 50
rin1n vcm in1n 50
xm1 in1p in1n out1p out1n hi lo hi lo lo hi lo lo lo lo lo lo
+ vrefp vrefn vcmi vcm vcas ibias1 lo hi vdd 0 mdac1
rin2p vcm in2p 50
rin2n vcm in2n 50
xm2 in2p in2n out2p out2n hi lo hi lo lo hi lo lo lo lo lo lo
+ vrefp vrefn vcmi vcm vcas ibias2 lo hi vdd 0 mdac2

* The charge that each side holds when its top plates open is the sum over its units of
* C (bottom - top), so with equal units the sampled input is the mean over the units of
* bottom - top, p side less n side. These probes only read node voltages.
bsample1 sample1 0 v = (v(xm1.bot0p) + v(xm1.bot1p) + v(xm1.bot2p) + v(xm1.botfp)) / 4 - v(xm1.sump)
+ - (v(xm1.bot0n) + v(xm1.bot1n) + v(xm1.bot2n) + v(xm1.botfn)) / 4 + v(xm1.sumn)
bsample2 sample2 0 v = (v(xm2.bot0p) + v(xm2.bot1p) + v(xm2.bot2p) + v(xm2.botfp)) / 4 - v(xm2.sump)
+ - (v(xm2.bot0n) + v(xm2.bot1n) + v(xm2.bot2n) + v(xm2.botfn)) / 4 + v(xm2.sumn)

.control
set wr_singlescale
set wr_vecnames

* .noise leaves its integrated plot current and its spectrum in the one before
noise v(sample1) vcm dec 10 1k 100g
setplot previous
wrdata sample1.txt onoise_spectrum

noise v(sample2) vcm dec 10 1k 100g
setplot previous
wrdata sample2.txt onoise_spectrum
.endc

.end
