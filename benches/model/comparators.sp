* model: comparator trip points over separate instances, one slow ramp each

* Every instance has its own input, reference and clock resistor, so that each gets its own
* mismatch draw and no kick reaches another. Each sees inp - inn = k Vref/8 + ramp against
* refp - refn = k Vref/8, and its trip is the ramp value at which it decides high.
.param ramp_span=40m ramp_clocks=40 period=25n

* Gear integration with trtol=1. With the trapezoidal rule the latch's regeneration rang, and a
* 30 mV input was decided either way from one clock to the next; with Gear at the default trtol
* the steps through the regeneration were long enough that decisions dithered over 20 to 30 mV
* about the trip. The 1e12 ohm paths to ground keep the held and precharged nodes from slowing
* every Newton step. For two clocks at slow_hot KLU took 53,000 Newton iterations where Sparse
* takes 1,000 (100 s against 9 s), and at slow_cold it was slow too, so the deck asks for Sparse.
.option method=gear trtol=1 rshunt=1e12 sparse

vdd vdd 0 {vdd}
vcm cm 0 0.9

* clock, 0.2 ns edges, the first rising edge half a period in
vclk clk_drive 0 pulse(0 {vdd} {period/2} 0.2n 0.2n {period/2 - 0.2n} {period})

* ramp from -ramp_span to +ramp_span, one step of 2 ramp_span / ramp_clocks a clock, starting two
* clocks early so that the first decisions, made from the operating point, fall outside it
.param ramp_step={2*ramp_span/ramp_clocks}
.param t_start={period/2 + 0.1n}
vramp ramp 0 pwl(0 {-ramp_span - 2*ramp_step} {t_start} {-ramp_span - 2*ramp_step}
+ {t_start + (ramp_clocks + 4)*period} {ramp_span + 2*ramp_step})

* One comparator with its sources: inputs through 50 ohm, references through 250 ohm (the
* ladder's tap resistance) and the clock through 100 ohm; outputs load as a kit inv_1 does
.subckt trip_cell ramp cm clk_drive outp outn vdd vss k=1
einp inpx cm ramp 0 0.5
vinp inpd inpx {k*0.03125}
einn innx cm ramp 0 -0.5
vinn innd innx {-k*0.03125}
rinp inpd inp 50
rinn innd inn 50
vrefp refpd vss {0.9 + k*0.03125}
vrefn refnd vss {0.9 - k*0.03125}
rrefp refpd refp 250
rrefn refnd refn 250
rclk clk_drive clk 100
xdut inp inn refp refn clk vdd outp outn vdd vss comparator
xnp yp outp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xpp yp outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnn yn outn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xpn yn outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends trip_cell

* the stage thresholds (k = +-1, +-3, +-5) and the flash's outermost (k = +-7); every instance
* counts for the flash, those at stage thresholds also for the stages
xs1 ramp cm clk_drive s1p s1n vdd 0 trip_cell k=-5
xs2 ramp cm clk_drive s2p s2n vdd 0 trip_cell k=-3
xs3 ramp cm clk_drive s3p s3n vdd 0 trip_cell k=-1
xs4 ramp cm clk_drive s4p s4n vdd 0 trip_cell k=1
xs5 ramp cm clk_drive s5p s5n vdd 0 trip_cell k=3
xs6 ramp cm clk_drive s6p s6n vdd 0 trip_cell k=5
xf1 ramp cm clk_drive f1p f1n vdd 0 trip_cell k=-7
xf2 ramp cm clk_drive f2p f2n vdd 0 trip_cell k=7

.save v(clk_drive) v(ramp) v(vdd)
+ v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n) v(s4p) v(s4n) v(s5p) v(s5n) v(s6p) v(s6n) v(f1p) v(f1n) v(f2p) v(f2n)
.tran 0.1n {(ramp_clocks + 5)*period} 0 1n

.control
run
set wr_singlescale
set wr_vecnames
wrdata trips.txt v(clk_drive) v(ramp) v(vdd)
+ v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n) v(s4p) v(s4n) v(s5p) v(s5n) v(s6p) v(s6n) v(f1p) v(f1n) v(f2p) v(f2n)
.endc

.end
