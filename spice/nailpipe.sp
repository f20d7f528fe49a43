* nailpipe: 8-bit pipelined ADC, two 2.5-bit stages and a 4-bit flash

.subckt nailpipe vdd vss vinp vinn vrefp vrefn vcm p1 p1e p2 p2e pd rst_n
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 valid

* power-down complement for the bias, the ladder switches and the comparator latches
xpdinv pd vss vss vdd vdd pdb sky130_fd_sc_hd__inv_2

xbias pd pdb ibias1 ibias2 vcmi vcas vdd vss bias
xladder vrefp vrefn tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 pd pdb vdd vss ladder

* phases gated by en, CMFB preset from the control
xclk p1 p1e p2 p2e en pre s1 s1b s1e s1eb s2 s2b s2e s2eb c1 c2 cpre cpreb vdd vss clock_gate

* stage 1 samples on p1 and amplifies on p2, stage 2 the other way round
xstage1 vinp vinn r1p r1n s1 s1b s1e s1eb s2 s2b c1 ta0 ta1 ta2 ta3 ta4 ta5
+ tap3 tap5 tap7 tap9 tap11 tap13 vrefp vrefn vcmi vcm vcas ibias1 cpre cpreb pdb vdd vss stage1
xstage2 r1p r1n r2p r2n s2 s2b s2e s2eb s1 s1b c2 tb0 tb1 tb2 tb3 tb4 tb5
+ tap3 tap5 tap7 tap9 tap11 tap13 vrefp vrefn vcmi vcm vcas ibias2 cpre cpreb pdb vdd vss stage2

* flash latches the stage-2 residue with the stage-1 comparators
xflash r2p r2n c1 tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 tf8 tf9 tf10 tf11 tf12 tf13 tf14
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 pdb vdd vss flash4

xcontrol p1 pd rst_n ta0 ta1 ta2 ta3 ta4 ta5
+ tb0 tb1 tb2 tb3 tb4 tb5
+ tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 tf8 tf9 tf10 tf11 tf12 tf13 tf14
+ en pre dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 valid vdd vss conversion_control

.ends nailpipe
