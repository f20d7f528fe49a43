nailpipe: sixteen DC levels, one conversion each, whole ADC with the conversion control co-simulated

.param fs_mhz = 5
.param first = 9
.param cycles = 28
.param lsb = {1 / 256}

.include $ROOT/benches/adc_sources.sp
.include $ROOT/spice/nailpipe.sp
.include $ROOT/spice/stage1.sp
.include $ROOT/spice/stage2.sp
.include $ROOT/spice/mdac2.sp
.include $ROOT/spice/flash4.sp
.include $ROOT/spice/conversion_control_cosim.sp

vpd pd_s 0 0
rpd pd_s pd 50

* level k is held from p2 of cycle first+k-1 to p2 of cycle first+k, so sample first+k sees it settled;
* levels lie at -123.75 + 16.5 k LSB, a quarter LSB above a code transition
.param step = {16.5 * lsb}
.param low = {-123.75 * lsb}
.param t0 = {(first - 0.5) * tper}
vdiff diff 0 pwl(0 {low}
+ {t0 + 0 * tper} {low}
+ {t0 + 1 * tper - 1n} {low + 0 * step} {t0 + 1 * tper} {low + 1 * step}
+ {t0 + 2 * tper - 1n} {low + 1 * step} {t0 + 2 * tper} {low + 2 * step}
+ {t0 + 3 * tper - 1n} {low + 2 * step} {t0 + 3 * tper} {low + 3 * step}
+ {t0 + 4 * tper - 1n} {low + 3 * step} {t0 + 4 * tper} {low + 4 * step}
+ {t0 + 5 * tper - 1n} {low + 4 * step} {t0 + 5 * tper} {low + 5 * step}
+ {t0 + 6 * tper - 1n} {low + 5 * step} {t0 + 6 * tper} {low + 6 * step}
+ {t0 + 7 * tper - 1n} {low + 6 * step} {t0 + 7 * tper} {low + 7 * step}
+ {t0 + 8 * tper - 1n} {low + 7 * step} {t0 + 8 * tper} {low + 8 * step}
+ {t0 + 9 * tper - 1n} {low + 8 * step} {t0 + 9 * tper} {low + 9 * step}
+ {t0 + 10 * tper - 1n} {low + 9 * step} {t0 + 10 * tper} {low + 10 * step}
+ {t0 + 11 * tper - 1n} {low + 10 * step} {t0 + 11 * tper} {low + 11 * step}
+ {t0 + 12 * tper - 1n} {low + 11 * step} {t0 + 12 * tper} {low + 12 * step}
+ {t0 + 13 * tper - 1n} {low + 12 * step} {t0 + 13 * tper} {low + 13 * step}
+ {t0 + 14 * tper - 1n} {low + 13 * step} {t0 + 14 * tper} {low + 14 * step}
+ {t0 + 15 * tper - 1n} {low + 14 * step} {t0 + 15 * tper} {low + 15 * step})
* each side from a 50 Ohm source, split about 0.9 V
bplus vinp_s 0 v = 0.9 + v(diff) / 2
bminus vinn_s 0 v = 0.9 - v(diff) / 2
rinp vinp_s vinp 50
rinn vinn_s vinn 50

xdut vdd 0 vinp vinn vrefp vrefn vcm p1 p1e p2 p2e pd rst_n
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 valid nailpipe
.include $ROOT/benches/output_load.sp

.save v(p1) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(valid)
.save v(p1e) v(p2e) v(vcm) v(xdut.r1p) v(xdut.r1n) v(xdut.r2p) v(xdut.r2n)
.tran 5n {cycles * tper}

.control
run
set wr_singlescale
set wr_vecnames

* stage outputs at the time points themselves, so that the sampling edges are not smeared
wrdata cm.txt v(p1e) v(p2e) v(vcm) v(xdut.r1p) v(xdut.r1n) v(xdut.r2p) v(xdut.r2n)
linearize
wrdata codes.txt v(p1) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(valid)
.endc
.end
