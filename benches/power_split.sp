nailpipe: power by block at 5 MS/s, from a 1 mOhm sense resistor in each block's supply and reference nodes

* The copy of the top level with the sense resistors is built by make netlists. Each resistor drops about 1 uV,
* so the supplies are unchanged to the figures printed.
.param fs_mhz = 5
.param cycles = 12
.include $ROOT/benches/power_drive.sp
.include $ROOT/build/power/nailpipe.sp

.save v(valid) i(vsupply) i(vrefp_src) i(vrefn_src) i(vcm_src) v(vdd) v(vrefp) v(vrefn)
.save v(xdut.vdd_xpdinv) v(xdut.vdd_xbias) v(xdut.vdd_xclk) v(xdut.vdd_xflash) v(xdut.vdd_xcontrol)
.save v(xdut.vdd_xladder) v(xdut.vrefp_xladder) v(xdut.vrefn_xladder)
.save v(xdut.vdd_xstage1) v(xdut.vrefp_xstage1) v(xdut.vrefn_xstage1)
.save v(xdut.vdd_xstage2) v(xdut.vrefp_xstage2) v(xdut.vrefn_xstage2)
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

* each sense resistor is 1 mOhm, so its current is 1000 times its drop
foreach block xbias xclk xflash xcontrol xpdinv
  let ivdd = 1e3 * (v(vdd) - v(xdut.vdd_$block))
  meas tran avg_vdd avg ivdd from=$&from to=$&to
  let p_block = 1e3 * supply * avg_vdd
  echo "p_{$block}_mw = $&p_block"
end
foreach block xladder xstage1 xstage2
  let ivdd = 1e3 * (v(vdd) - v(xdut.vdd_$block))
  let ivrefp = 1e3 * (v(vrefp) - v(xdut.vrefp_$block))
  let ivrefn = 1e3 * (v(vrefn) - v(xdut.vrefn_$block))
  meas tran avg_vdd avg ivdd from=$&from to=$&to
  meas tran avg_vrefp avg ivrefp from=$&from to=$&to
  meas tran avg_vrefn avg ivrefn from=$&from to=$&to
  let p_block = 1e3 * (supply * avg_vdd + 1.15 * avg_vrefp + 0.65 * avg_vrefn)
  echo "p_{$block}_mw = $&p_block"
end
.endc
.end
