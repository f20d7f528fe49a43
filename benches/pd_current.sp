nailpipe: supply and reference current in power-down with the clocks running, control as kit cells

.param fs_mhz = 5
.param cycles = 5

* The copy of the top level with a 1 mOhm sense resistor in each block's supply, reference and common-mode pins is
* built by make netlists. The resistors drop at most a few nV in power-down.
.include $ROOT/benches/adc_sources.sp
.include $ROOT/build/pd_current/nailpipe.sp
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

* every node is kept for the state at the start of the window
.save all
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

* each sense resistor is 1 mOhm, so its current into the block is 1000 times its drop
foreach block xpdinv xbias xladder xclk xstage1 xstage2 xflash xcontrol
  let drop_vdd_{$block} = 1e3 * (v(vdd) - v(xdut.vdd_{$block}))
  meas tran vdd_{$block} avg drop_vdd_{$block} from=$&from to=$&to
end
foreach block xladder xstage1 xstage2
  let drop_vrefp_{$block} = 1e3 * (v(vrefp) - v(xdut.vrefp_{$block}))
  let drop_vrefn_{$block} = 1e3 * (v(vrefn) - v(xdut.vrefn_{$block}))
  meas tran vrefp_{$block} avg drop_vrefp_{$block} from=$&from to=$&to
  meas tran vrefn_{$block} avg drop_vrefn_{$block} from=$&from to=$&to
end
foreach block xstage1 xstage2
  let drop_vcm_{$block} = 1e3 * (v(vcm) - v(xdut.vcm_{$block}))
  meas tran vcm_{$block} avg drop_vcm_{$block} from=$&from to=$&to
end

* each block sums its pins' magnitudes, as i_ua sums the board sources'
let stage1_ua = 1e6 * (abs(vdd_xstage1) + abs(vrefp_xstage1) + abs(vrefn_xstage1) + abs(vcm_xstage1))
let stage2_ua = 1e6 * (abs(vdd_xstage2) + abs(vrefp_xstage2) + abs(vrefn_xstage2) + abs(vcm_xstage2))
let flash_ua = 1e6 * abs(vdd_xflash)
let ladder_ua = 1e6 * (abs(vdd_xladder) + abs(vrefp_xladder) + abs(vrefn_xladder))
let bias_ua = 1e6 * abs(vdd_xbias)
let clock_gate_ua = 1e6 * abs(vdd_xclk)
let control_ua = 1e6 * abs(vdd_xcontrol)
let pd_inverter_ua = 1e6 * abs(vdd_xpdinv)
echo "stage1_ua = $&stage1_ua"
echo "stage2_ua = $&stage2_ua"
echo "flash_ua = $&flash_ua"
echo "ladder_ua = $&ladder_ua"
echo "bias_ua = $&bias_ua"
echo "clock_gate_ua = $&clock_gate_ua"
echo "control_ua = $&control_ua"
echo "pd_inverter_ua = $&pd_inverter_ua"

* what the board sources give that no block takes, which is the decoupling capacitors' charge
let vdd_blocks = vdd_xpdinv + vdd_xbias + vdd_xladder + vdd_xclk + vdd_xstage1 + vdd_xstage2 + vdd_xflash + vdd_xcontrol
let other_vdd = isup + vdd_blocks
let other_vrefp = irefp + vrefp_xladder + vrefp_xstage1 + vrefp_xstage2
let other_vrefn = irefn + vrefn_xladder + vrefn_xstage1 + vrefn_xstage2
let other_vcm = icm + vcm_xstage1 + vcm_xstage2
let other_ua = 1e6 * (abs(other_vdd) + abs(other_vrefp) + abs(other_vrefn) + abs(other_vcm))
echo "other_ua = $&other_ua"

* every node at the first time point of the window, for the post script; the clock edge at that time is a
* breakpoint, so a point lies there
let cut-tstart = from - 1p
let cut-tstop = from + 1p
cutout
set filetype=ascii
write start.raw
.endc
.end
