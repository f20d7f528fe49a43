nailpipe: supply and reference current in power-down with the clocks running, control as kit cells

.param fs_mhz = 5
.param cycles = 5

.include $ROOT/benches/adc_sources.sp
.include $ROOT/spice/nailpipe.sp
.include $ROOT/spice/stage1.sp
.include $ROOT/spice/stage2.sp
.include $ROOT/spice/mdac2.sp
.include $ROOT/spice/flash4.sp
.include $ROOT/build/synth/conversion_control.spice

vpd pd_s 0 {vdd}
rpd pd_s pd 50

vinp_src vinp_s 0 1.0
vinn_src vinn_s 0 0.8
rinp vinp_s vinp 50
rinn vinn_s vinn 50

xdut vdd 0 vinp vinn vrefp vrefn vcm p1 p1e p2 p2e pd rst_n
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 valid nailpipe
.include $ROOT/benches/output_load.sp

.save i(vsupply) i(vrefp_src) i(vrefn_src) i(vcm_src) i(vinp_src) i(vinn_src)
.tran 5n {cycles * tper}

* the first cycle lets the power-down state settle after the operating point
.csparam period = {tper}
.control
run
let from = 1 * period
let to = 5 * period
meas tran isup avg i(vsupply) from=$&from to=$&to
meas tran irefp avg i(vrefp_src) from=$&from to=$&to
meas tran irefn avg i(vrefn_src) from=$&from to=$&to
meas tran icm avg i(vcm_src) from=$&from to=$&to
meas tran iinp avg i(vinp_src) from=$&from to=$&to
meas tran iinn avg i(vinn_src) from=$&from to=$&to
let i_ua = 1e6 * (abs(isup) + abs(irefp) + abs(irefn) + abs(icm))
let input_ua = 1e6 * (abs(iinp) + abs(iinn))
echo "i_ua = $&i_ua"
echo "input_ua = $&input_ua"
.endc
.end
