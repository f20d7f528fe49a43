# Design notes

Each failure met while designing nailpipe, with its cause and its fix. Figures come from the schematic
(`signoff sim` runs named beside them) unless a note says otherwise.

## OTA and bias

**First-stage gain of 52 dB.** The lvt PMOS pair at short length had a low output resistance and sat near
triode, and the lvt NMOS loads were poor too. The pair went to L = 1 um, the loads and drivers to wide
nfet_01v8, the common-mode averaging resistors to 1.2 MOhm, and the fixed half of the second-stage load to
L = 2 um. The gain rose to 71.6 dB at tt but stayed short of 70 dB at the hot corners.

**Differential phase margin of 59 degrees in mdac1.** With Cc of 300 fF and a 2.9 kOhm nulling resistor, the
pole of the nulling resistor with the first-stage capacitance and the heavy second-stage load (the large
sampler gates) took the margin. Cc went to about 400 fF and the resistor to about 4.6 kOhm, for 72 degrees.

**The loop could not be broken with a series source.** Every loop of the MDAC closes inside mdac1 and the OTA,
so no series source fits. The ota_loop bench injects across Cf (differential) and across the CMFB sense
capacitors (common mode) with a controlled source driven by a replica of the same kit capacitor, and injects
current at the same node.

**No operating point with floating summing nodes.** The summing and CMFB nodes hold only charge. ota_loop ties
them through 1e12 H inductors, open above 1 Hz, and settling uses rshunt = 1e12 with a preset first cycle.

**Output common mode 49 to 67 mV below vcmo at tt.** Once the SC CMFB has settled, the output common-mode
error equals the difference between the load gate voltage that balances the output stage and vcmfb, whatever
the loop gain. The replica in the bias generator was one 2.67/1 lvt PMOS diode, while the second-stage load is
half L = 1 and half L = 2. The replica is now a quarter of one side's load at both lengths (3/1 and 6/2) at a
quarter of its current, and the settling bench reads -10 mV at tt. At fast_hot it still reads -62 mV
(`signoff sim ... settling --corner fast_hot`), so a second cause remains, and the outer flash thresholds move
by about twice any such offset. Putting the whole load on the CMFB was tried and dropped, because ota_loop's DC
ties then left the common-mode loop with 17 dB at 1 kHz.

**The common-mode loop has only about 23 dB at 1 kHz.** The first stage sets its own common mode through the
averaging resistors, so the CMFB path has one gain stage. Driving the first-stage NMOS loads instead, as an early
plan had it, closes the loop with the wrong sign in a PMOS-input OTA, and the operating point latched when it
was tried (mdac1 outputs at 3 mV).

**Gain short of 70 dB at the hot corners.** The first stage is limited by the input pair's own output
conductance (gm/gds about 66 at slow_cold). Longer pair and loads with 2.4 MOhm averaging reached 68.6 dB at
fast_hot but cost GBW and common-mode margin, so the first cut stays, with settling at 2.56 mV at fast_hot.
Cascodes are the likely fix.

**False start-up time from trapezoidal ringing.** The trapezoidal rule rang on the sensed bias current and gave
5.1 us at slow_cold. bias_startup uses Gear integration and reads 0.055 us.

## Comparator, sampler and switches

**Hysteresis from the SR latch.** The NAND SR latch was first driven straight from the StrongARM outputs. Its
input load depends on the held state, so a rising ramp tripped about 20 mV late at k = 7. Equal inverter
buffers on both outputs brought the trip back within 2 mV in that case.

**Kickback moves the threshold.** Both input pairs share the tail, so unequal common-mode kicks on the input
gates and on the reference gates (100 Ohm against 250 Ohm in the bench) shift the k = 7 trip. With an 8 um
tail the error was -69 mV, with 2 um -29 mV, and with 1 um 14.7 mV at tt. At k = 7 the low-gate devices are
nearly off, so the trip moves by about twice any common-mode difference between the pairs. A slower tail only
spread the kick out (-8.6 mV once the references came from the ladder), and MIM decoupling on the taps held the
kick for longer than the decision (-3.6 mV with 5 pF). The fix holds each input gate on its own node behind a
small lvt switch that opens as clk rises, delays the tail by two inverters, and lifts the held gates with 15 fF
MIM boost capacitors, without which the decision took 2.7 ns. The comparator bench now reads 0.3 to 1.1 mV over
the four corners.

**The comparator bench hid the shared-tap kick.** Each comparator had its own 250 Ohm reference and the trip was
compared with the nominal 437.5 mV. The references now come from the ladder cell, which gives 431.6 mV at tt
because of its power-down switches, and two comparators share taps 15 and 1 as in the flash.

**Comparator leakage in power-down.** pd_current read 46 uA at fast_hot, against 10 uA. Per-block supply
sources in a copy of that run gave 1.2 uA for each comparator: in reset the precharge devices hold xa and xb at
vdd and the input pairs are on, so the minimum-length tail carries its full off-state leakage. Not fixed yet; a
longer tail (or a stacked one) at the same W/L is the next step. The same run gave 6.6 uA for the stage-1
MDAC and 5.8 uA for stage 2 (13.9 and 13.1 uA for each stage with its comparators), which are not traced yet.
The tail diagnosis was mistaken. A review of the first landing measured single devices at fast_hot: a 1 um
nfet_01v8 at L = 0.15 um leaks 0.19 nA off, a pfet_01v8 175 nA, so the comparator's share lies in the standard
pfets of its logic that reset holds off with the supply across them. A copy of pd_current with a 0 V sense source
in each block's supply (`signoff sim` at fast_hot, KLU, 49.8 uA in all) gave 1.16 uA per comparator (31.2 uA for
all 27), 7.5 and 5.5 uA for the dac_units of mdac1 and mdac2, 0.33 uA for each OTA and 1.5 uA for the bias. Not
fixed yet; hvt pfets or kit cells in the comparator logic and the dac_units are the next step.

**No model for pfet_01v8_lvt at L = 0.15 um.** ngspice stopped with "could not find a valid modelname". The
latch pfets use L = 0.35 um.

**Sampler on-resistance read low.** Taking the input current alone gave 55 Ohm at tt instead of about 80 Ohm,
because the channel charge of the 0.4 pF gate draws as much current as the load. The bench divides the drop by
the mean of the input and output currents.

**False failure in the comparator bench.** Its check that the output stays high began at the crossing itself
and read 50%. The window now starts 5 ns after the crossing.

## Conversion control and clock gate

**Complement skew.** The first clock_gate drove s1 and s1b through a clkinv_8 and a clkbuf_8 from one node,
which gave 196 ps of turn-off skew and a 0.97 ns rise. Two equal clkinv_8 behind a clkinv_2 split give 60 ps.

**Slow comparator clock.** A nor2 into clkbuf_16 gave a 0.49 ns rise on 570 fF. An or2_4 into clkinv_16 gives
0.33 ns.

**Isolation cells from synthesis.** ABC picked lpflow isolation buffers, which the stock sky130hd flow never
uses. The synthesis script excludes lpflow and probe cells.

**Tie cell with an open output.** The SPICE writer stopped at conb_1's unused HI output. Open outputs now get a
net of their own, with pin directions read from the Liberty.

**Reset without an edge.** Starting rst_n low at its declaration gave the flops no reset edge in Icarus. The
testbench starts it high and drives it low at 0.1 ns.

**Clear checked too early on the netlist.** The synthesised netlist clears through two gates, so a check 0.1 ns
after pd rose failed. It checks at 2 ns.

**Slow transistor-level logic run.** A 0.1 ns step, which ngspice also takes as its largest step, made a 26-cycle
run of the synthesised control take over 17 minutes. The benches use a 1 ns step.

**A capture edge the testbench cannot see.** Capturing the stage-2 count on p1 rising instead of falling still
passes the Icarus testbench, because both edges lie inside t2's valid window (195 to 394 ns for a sample at
94 ns) and only the margin differs. No run shows this slip yet.

## Whole ADC

**Run time.** A ten-cycle whole-ADC run on an idle machine took 144 s of transient time and 90 s to expand
the netlist, about 18 s for each converting cycle. With eight runs sharing the eight cores, the first sine runs
(76 cycles with a 1 ns largest step) stopped at their 30 and 60 minute limits. The whole-ADC benches now use a
5 ns largest step, which cut the time points of a ten-cycle run by a third, and the sine keeps just the cycles that
its record needs (74). Even so, the sine at tt took 97 minutes in a full signoff run with the cores shared (48.4 dB),
so in CI it first stopped at 40 minutes and its row stayed open.

**Sparse 1.3 by default.** ngspice here was built with KLU but ran Sparse 1.3 in every bench (its log says
'Using SPARSE 1.3 as Direct Linear Solver'). With `options = "klu"` under `[spice]` the sine at tt took 31 minutes
in a full run with the cores shared and read the same 48.364 dB, and every other row read the figure of the
Sparse run but settling at tt (1.378 against 1.36 mV) and pd_current. pd_current reads 49.8 uA with KLU and
46.5 uA with Sparse in the same deck at fast_hot, not traced yet. The sine now has a 60-minute limit and its row
is met in CI. The comparators still hold 27 x 41 of the roughly 2,000 devices, so a cheaper comparator is where a
cycle can get cheaper next.

**The first code after wake-up is off at fast_hot.** With its first level on the first sample flagged valid,
dc_levels read 4.4 LSB at fast_hot: the first code was 8 against an ideal 4, and every other code lay within
1 LSB. The bench measures linearity in steady conversion, so its first level is back two samples later, and
the wakeup bench is the one that judges the first codes. The output common mode that the SC CMFB settles to at
fast_hot lies about 60 mV from the preset level, and each refresh halves the difference, which fits a first code
that is off and codes that settle over a few cycles.

**Codes drift after a short power-down pulse.** In the wakeup bench at tt the first wake-up gives the settled
code 205 at once, but after a 180 ns pd pulse the first codes flagged valid are 200, 202, 203 and 204 before
205. Two of them lie more than 1 LSB off, so the second wake-up reads 2.01 us. The drift halves about every
cycle, which points at a switched-capacitor node that the pulse leaves at a wrong charge. Not traced yet.
