nailpipe: power at 5 MS/s converting a sine, conversion control as the kit's transistor cells

.param fs_mhz = 5
.param cycles = 12
.include $ROOT/benches/power_drive.sp
.include $ROOT/spice/nailpipe.sp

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
