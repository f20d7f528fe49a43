* nailpipe converting a -1 dBFS sine, awake from the start, conversion control as the kit's transistor cells;
* the deck that includes this also includes the top level it measures

.param amplitude = {0.5 * 10 ** (-1 / 20)}

.include $ROOT/benches/adc_sources.sp
.include $ROOT/spice/stage1.sp
.include $ROOT/spice/stage2.sp
.include $ROOT/spice/mdac2.sp
.include $ROOT/spice/flash4.sp
.include $ROOT/build/synth/conversion_control.spice

vpd pd_s 0 0
rpd pd_s pd 50

vinp_src vinp_s 0 sin(0.9 {amplitude / 2} {29 / 64 * fs_mhz * 1e6} 0 0 0)
vinn_src vinn_s 0 sin(0.9 {-amplitude / 2} {29 / 64 * fs_mhz * 1e6} 0 0 0)
rinp vinp_s vinp 50
rinn vinn_s vinn 50

xdut vdd 0 vinp vinn vrefp vrefn vcm p1 p1e p2 p2e pd rst_n
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 valid nailpipe
.include $ROOT/benches/output_load.sp
