nailpipe: power by block at 5 MS/s, from a zero-volt sense source in each block's supply and reference nodes

* The sense sources slow the run about fivefold (each adds a branch current that must converge), so this bench
* runs outside CI (make power-split) and the power row keeps the plain top level.
.param fs_mhz = 5
.param cycles = 12
.include $ROOT/benches/power_drive.sp
.include $ROOT/build/power/nailpipe.sp

.save v(valid) i(vsupply) i(vrefp_src) i(vrefn_src) i(vcm_src)
.save i(v.xdut.v_sense_vdd_xpdinv) i(v.xdut.v_sense_vdd_xbias) i(v.xdut.v_sense_vdd_xclk)
.save i(v.xdut.v_sense_vdd_xflash) i(v.xdut.v_sense_vdd_xcontrol)
.save i(v.xdut.v_sense_vdd_xladder) i(v.xdut.v_sense_vrefp_xladder) i(v.xdut.v_sense_vrefn_xladder)
.save i(v.xdut.v_sense_vdd_xstage1) i(v.xdut.v_sense_vrefp_xstage1) i(v.xdut.v_sense_vrefn_xstage1)
.save i(v.xdut.v_sense_vdd_xstage2) i(v.xdut.v_sense_vrefp_xstage2) i(v.xdut.v_sense_vrefn_xstage2)
.tran 5n {cycles * tper}

* the same window as the power bench, after the CMFB preset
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
let p_total_mw = -1e3 * (supply * isup + 1.15 * irefp + 0.65 * irefn + 0.9 * icm)
echo "p_total_mw = $&p_total_mw"

foreach block xbias xclk xflash xcontrol xpdinv
  meas tran ivdd avg i(v.xdut.v_sense_vdd_$block) from=$&from to=$&to
  let p_block = 1e3 * supply * ivdd
  echo "p_{$block}_mw = $&p_block"
end
foreach block xladder xstage1 xstage2
  meas tran ivdd avg i(v.xdut.v_sense_vdd_$block) from=$&from to=$&to
  meas tran ivrefp avg i(v.xdut.v_sense_vrefp_$block) from=$&from to=$&to
  meas tran ivrefn avg i(v.xdut.v_sense_vrefn_$block) from=$&from to=$&to
  let p_block = 1e3 * (supply * ivdd + 1.15 * ivrefp + 0.65 * ivrefn)
  echo "p_{$block}_mw = $&p_block"
end
.endc
.end
