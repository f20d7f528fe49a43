* model: output noise of mdac1 and mdac2 in the amplifying configuration

* The model bench appends this control block to ota_loop.sp's, so that the noise is read on the
* loop bench's circuit: each MDAC amplifying with its own load, the loops closed and their DC
* ties in place. KLU stops .noise, and ota_loop.sp asks for Sparse. The noise is an estimate from
* .noise, because ngspice has no periodic noise analysis: the switches stand still in this phase.

.control
set wr_singlescale
set wr_vecnames

* .noise needs an input source with an AC value, though only the output noise is read
alter vcm acmag=1

* the loop bench saves only its node voltages, which leaves .noise nothing to save
delete all

* .noise leaves its integrated plot current and its spectrum in the one before
noise v(out1p, out1n) vcm dec 20 1k 10g
setplot previous
wrdata amplify1.txt onoise_spectrum

noise v(out2p, out2n) vcm dec 20 1k 10g
setplot previous
wrdata amplify2.txt onoise_spectrum
.endc

.end
