* mdac2: flip-around MDAC of gain 4, 100 fF MIM units

.subckt mdac2 inp inn outp outn ps psb pse pseb pa pab hi0 lo0 hi1 lo1 hi2 lo2
+ vrefp vrefn vcmi vcmo vcas ibias pre preb vdd vss

* capacitor array: three Cs and one Cf a side, 100 fF units for a gain of 4
* (top plates of the p side on the OTA's inn)
xcs0p sump bot0p sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xcs1p sump bot1p sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xcs2p sump bot2p sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xcfp sump botfp sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xcs0n sumn bot0n sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xcs1n sumn bot1n sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xcs2n sumn bot2n sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xcfn sumn botfn sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1

* bottom-plate samplers, one per plate so that each unit tracks the input alone
xs0p inp bot0p ps psb vdd vss sampler
xs1p inp bot1p ps psb vdd vss sampler
xs2p inp bot2p ps psb vdd vss sampler
xsfp inp botfp ps psb vdd vss sampler
xs0n inn bot0n ps psb vdd vss sampler
xs1n inn bot1n ps psb vdd vss sampler
xs2n inn bot2n ps psb vdd vss sampler
xsfn inn botfn ps psb vdd vss sampler

* top plates to vcmi, opened first by pse; an nfet alone is enough at 0.55 V and
* minimum length keeps its charge small
xmtp sump pse vcmi vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn sumn pse vcmi vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference switches, one unit per Cs pair
xd0 bot0p bot0n lo0 hi0 pa pab vrefp vrefn vdd vss dac_unit
xd1 bot1p bot1n lo1 hi1 pa pab vrefp vrefn vdd vss dac_unit
xd2 bot2p bot2n lo2 hi2 pa pab vrefp vrefn vdd vss dac_unit

* Cf flip to the outputs in the amplify phase, an lvt gate because the output sits near 0.9 V
xmfpn botfp pa outp vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xmfpp botfp pab outp vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xmfnn botfn pa outn vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xmfnp botfn pab outn vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

* OTA: amplifies in pa, outputs shorted at all other times
xota sumn sump outp outn vcmo vcas ibias ps psb pa pab pre preb vdd vss ota

* estimated wire loads: shielded summing-node runs, output runs, and the
* output-to-summing-node coupling left past the grounded shield
cwsump sump vss 10f
cwoutp outp vss 15f
cxsump outp sump 0.2f
cwsumn sumn vss 10f
cwoutn outn vss 15f
cxsumn outn sumn 0.2f

* estimated wire loads of the leaf cells, kept here because mdac1 shares the cells and takes
* its own from the extracted layout: sampler runs (2 fF at the input, 3 fF at the plate) and
* the dac_unit's plate runs (5 fF). The dac_unit's six gate-drive nets get none here.
cwinp inp vss 8f
cwinn inn vss 8f
cwb0p bot0p vss 8f
cwb1p bot1p vss 8f
cwb2p bot2p vss 8f
cwbfp botfp vss 3f
cwb0n bot0n vss 8f
cwb1n bot1n vss 8f
cwb2n bot2n vss 8f
cwbfn botfn vss 3f

.ends mdac2
