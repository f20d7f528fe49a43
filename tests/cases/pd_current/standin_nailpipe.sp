* stand-in nailpipe for the power-down bench: each block draws a known current from each of its pins

.subckt nailpipe vdd vss vinp vinn vrefp vrefn vcm p1 p1e p2 p2e pd rst_n
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 valid

* 0.1, 0.2 and 0.4 uA
xpdinv vdd vss draw r=18meg
xbias vdd vss draw r=9meg
xclk vdd vss draw r=4.5meg

* 0.3 uA from vdd and 0.5 uA from vrefp into vrefn
xladder vdd vrefp vrefn vss ladder

* 1 uA from vdd and 1 uA from vcm, then 2 uA from vdd and 1 uA from vrefp
xstage1 vdd vrefp vrefn vcm vss stage r1=1.8meg r4=0.9meg
xstage2 vdd vrefp vrefn vcm vss stage r1=0.9meg r2=1.15meg

* 0.5 and 0.6 uA
xflash vdd vss flash
xcontrol vdd vss draw r=3meg

rout0 dout0 vss 1meg
rout1 dout1 vss 1meg
rout2 dout2 vss 1meg
rout3 dout3 vss 1meg
rout4 dout4 vss 1meg
rout5 dout5 vss 1meg
rout6 dout6 vss 1meg
rout7 dout7 vss 1meg
routv valid vss 1meg
.ends nailpipe

.subckt draw a vss r=1meg
r1 a vss {r}
.ends draw

.subckt stage vdd vrefp vrefn vcm vss r1=1e15 r2=1e15 r3=1e15 r4=1e15
r1 vdd vss {r1}
r2 vrefp vss {r2}
r3 vrefn vss {r3}
r4 vcm vss {r4}
.ends stage

.subckt ladder vdd vrefp vrefn vss
r1 vdd vss 6meg
r2 vrefp vrefn 1meg
.ends ladder

.subckt flash vdd vss
r1 vdd vss 3.6meg
.ends flash
