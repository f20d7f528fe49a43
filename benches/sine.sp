nailpipe: coherent sine near Nyquist, whole ADC with the conversion control co-simulated

.param fs_mhz = 5
.param cycles = 74
.param amplitude = {0.5 * 10 ** (-1 / 20)}

.include $ROOT/benches/adc_sources.sp
.include $ROOT/spice/nailpipe.sp
.include $ROOT/spice/stage1.sp
.include $ROOT/spice/stage2.sp
.include $ROOT/spice/mdac2.sp
.include $ROOT/spice/flash4.sp
.include $ROOT/spice/conversion_control_cosim.sp

* awake from the start
vpd pd_s 0 0
rpd pd_s pd 50

* -1 dBFS differential sine from a 50 Ohm source
vinp_src vinp_s 0 sin(0.9 {amplitude / 2} {29 / 64 * fs_mhz * 1e6} 0 0 0)
vinn_src vinn_s 0 sin(0.9 {-amplitude / 2} {29 / 64 * fs_mhz * 1e6} 0 0 0)
rinp vinp_s vinp 50
rinn vinn_s vinn 50

xdut vdd 0 vinp vinn vrefp vrefn vcm p1 p1e p2 p2e pd rst_n
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 valid nailpipe
.include $ROOT/benches/output_load.sp

.save v(p1) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(valid)
.tran 5n {cycles * tper}

.control
* The control's co-simulation makes ngspice lower trtol from 7 to 1. At tt, the only corner this bench runs at, 7
* gives the same codes in about 0.6 of the time; dc_levels keeps 1, because with 7 it read 2.6 LSB at slow_cold.
set xtrtol=7
run
linearize
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(p1) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(valid)
.endc
.end
