* model: differential loop of mdac1 and mdac2 and their output noise, on ota_loop.sp's circuit

* The model bench places ota_loop.sp's circuit (each MDAC amplifying with its own load, the
* loops closed and their DC ties in place) above this control block, which takes only the
* differential loops of that bench's method and adds the noise. KLU stops .noise, and
* ota_loop.sp asks for Sparse. The noise is an estimate from .noise, because ngspice has no
* periodic noise analysis: the switches stand still in the amplifying phase.

.control
save v(out1p) v(out1n) v(out2p) v(out2n) v(xm1.sump) v(xm1.sumn) v(xm2.sump) v(xm2.sumn)

* run 1: differential current into the summing nodes
alter isum1p acmag=1u
alter isum1n acmag=1u
alter isum2p acmag=1u
alter isum2n acmag=1u
ac dec 20 1k 5g
alter isum1p acmag=0
alter isum1n acmag=0
alter isum2p acmag=0
alter isum2n acmag=0

* run 2: differential current into the outputs
alter iout1p acmag=1u
alter iout1n acmag=1u
alter iout2p acmag=1u
alter iout2n acmag=1u
ac dec 20 1k 5g
alter iout1p acmag=0
alter iout1n acmag=0
alter iout2p acmag=0
alter iout2n acmag=0

* T = -forward x return, as in ota_loop.sp
let a1 = (ac1.v(out1p) - ac1.v(out1n))/(ac1.v(xm1.sump) - ac1.v(xm1.sumn))
let b1 = (ac2.v(xm1.sump) - ac2.v(xm1.sumn))/(ac2.v(out1p) - ac2.v(out1n))
let a2 = (ac1.v(out2p) - ac1.v(out2n))/(ac1.v(xm2.sump) - ac1.v(xm2.sumn))
let b2 = (ac2.v(xm2.sump) - ac2.v(xm2.sumn))/(ac2.v(out2p) - ac2.v(out2n))
let tdm1_db = db(-a1*b1)
let tdm2_db = db(-a2*b2)
let tdm1_ph = 180/pi*cph(-a1*b1)
let tdm2_ph = 180/pi*cph(-a2*b2)
meas ac g0_dm1 find tdm1_db at=1e3
meas ac g0_dm2 find tdm2_db at=1e3
meas ac t0_dm1 find tdm1_ph at=1e3
meas ac t0_dm2 find tdm2_ph at=1e3
meas ac fc_dm1 when tdm1_db=0 fall=1
meas ac fc_dm2 when tdm2_db=0 fall=1
meas ac ph_dm1 find tdm1_ph at=fc_dm1
meas ac ph_dm2 find tdm2_ph at=fc_dm2
echo "loop_gain_mdac1_db = $&g0_dm1"
echo "loop_gain_mdac2_db = $&g0_dm2"
echo "phase_1khz_dm_mdac1_deg = $&t0_dm1"
echo "phase_1khz_dm_mdac2_deg = $&t0_dm2"
let f = fc_dm1/1e6
echo "fc_dm_mdac1_mhz = $&f"
let f = fc_dm2/1e6
echo "fc_dm_mdac2_mhz = $&f"
echo "phase_fc_dm_mdac1_deg = $&ph_dm1"
echo "phase_fc_dm_mdac2_deg = $&ph_dm2"

set wr_singlescale
set wr_vecnames

* .noise needs an input source with an AC value, though only the output noise is read, and
* something to save beside the node voltages above
alter vcm acmag=1
delete all

* .noise leaves its integrated plot current and its spectrum in the one before
noise v(out1p, out1n) vcm dec 10 1k 10g
setplot previous
wrdata amplify1.txt onoise_spectrum

noise v(out2p, out2n) vcm dec 10 1k 10g
setplot previous
wrdata amplify2.txt onoise_spectrum
.endc

.end
