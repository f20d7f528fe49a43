nailpipe: power at 5 MS/s converting a sine, conversion control as the kit's transistor cells

.param fs_mhz = 5
.param cycles = 12
.param amplitude = {0.5 * 10 ** (-1 / 20)}

.include $ROOT/benches/adc_sources.sp
.include $ROOT/spice/nailpipe.sp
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

.save v(valid) i(vsupply) i(vrefp_src) i(vrefn_src) i(vcm_src)
.tran 5n {cycles * tper}

* the phases are enabled by cycle 7 and the CMFB preset is over by cycle 8
.csparam period = {tper}
.csparam supply = {vdd}
.control
run
let from = 8 * period
let to = 12 * period
meas tran isup avg i(vsupply) from=$&from to=$&to
meas tran irefp avg i(vrefp_src) from=$&from to=$&to
meas tran irefn avg i(vrefn_src) from=$&from to=$&to
meas tran icm avg i(vcm_src) from=$&from to=$&to
meas tran valid_at_end find v(valid) at=$&to
* power counts only while the ADC converts
if valid_at_end > supply / 2
  let p_mw = -1e3 * (supply * isup + 1.15 * irefp + 0.65 * irefn + 0.9 * icm)
  echo "p_mw = $&p_mw"
else
  echo "error: valid is low at the end of the run, so the ADC was not converting"
end
.endc
.end
