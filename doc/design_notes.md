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
them through 1e12 H inductors, open above 1 Hz, and settling uses rshunt = 1e12 with a preset first cycle. With
the replica loop added, the operating point failed and the transient fallback then stalled for minutes on the
inductors, so ota_loop gives nodesets for the OTAs' inner nodes.

**Output common mode 49 to 67 mV below vcmo at tt.** Once the SC CMFB has settled, the output common-mode
error equals the difference between the load gate voltage that balances the output stage and vcmfb, whatever
the loop gain. The replica in the bias generator was one 2.67/1 lvt PMOS diode, while the second-stage load was
half L = 1 and half L = 2. The replica became a quarter of one side's load at both lengths (3/1 and 6/2) at a
quarter of its current, and the settling bench read -10 mV at tt. At fast_hot it still read -62 mV
(`signoff sim ... settling --corner fast_hot`), so a second cause remained, and the outer flash thresholds move
by about twice any such offset. Putting the whole load on the CMFB was tried then and dropped, because
ota_loop's DC ties left the common-mode loop with 17 dB at 1 kHz. Both replaced by the cascoded OTA's own
replica (notes below).

**The common-mode loop has only about 23 dB at 1 kHz.** The first stage sets its own common mode through the
averaging resistors, so the CMFB path has one gain stage. Driving the first-stage NMOS loads instead, as an early
plan had it, closes the loop with the wrong sign in a PMOS-input OTA, and the operating point latched when it
was tried (mdac1 outputs at 3 mV).

**Gain short of 70 dB at the hot corners.** The first stage is limited by the input pair's own output
conductance (gm/gds about 66 at slow_cold). Longer pair and loads with 2.4 MOhm averaging reached 68.6 dB at
fast_hot but cost GBW and common-mode margin, so the first cut stayed, with settling at 2.60 mV at fast_hot.
Cascodes were the fix (next notes).

**Settling at fast_hot was a static error, not a slow one.** The first landing read 52.8 dB of loop gain at tt
and 47.3 dB at fast_hot against 71.7 and 64.4 dB of OTA gain. We first took the 19 dB between them for the
pair's gate capacitance and its Miller part on the summing node, and a cascode does remove the Miller part.
Most of it was the bench, though (next note). The OTA now has lvt PMOS cascodes on the pair's drains (both
40/1 x 2, body on their own source) with their gates on vcas, a tap of the vcmi divider in the bias
generator. Pair and cascodes run at the same current density, so the pair keeps vcmi - vcas = 0.14 vdd across
it at every corner. The first-stage loads and the drivers went to lvt NMOS to keep x low enough for the
cascode at fast_hot, and vcmi rose from 0.30 to 0.37 vdd for the same reason. Settling now reads
0.41, 0.85, 0.21 and 1.10 mV at tt, slow_hot, slow_cold and fast_hot in the full signoff run of
2026-12-21, against 1.38 to 2.60 mV before.

**A coupling across the injection point hides loop gain.** ota_loop opens the differential loop inside Cf. The
0.2 fF output-to-summing-node coupling that mdac1's schematic carried as a wire-load estimate is a second
feedback path that the injection does not open, and with 75 dB of OTA gain it closes an inner loop of gain
about 1.6 at 1 kHz. The bench then read the loop gain 8.7 dB low (56.0 against 64.7 dB at tt, with the feedback
factor apparently falling from 0.20 at 100 kHz to 0.076 at 1 kHz). The estimate left mdac1's schematic, and the
coupling comes back with the extracted layout, whose shield must keep it well under 0.02 fF for ota_loop to read
true. mdac2 keeps its estimate, and its loop gain at 1 kHz (no row) reads low for the same reason.

**The first stage railed in the idle phase.** With its outputs shorted and both inputs on vcmi, the OTA runs
open loop, and the cascoded first stage amplifies its own offset until x1 and x2 part by tens of mV. The output
short then passes 80 to 100 mV, and the drivers' square law pulls the output common mode down by up to 60 mV.
In mismatch sample 4 this was mdac2's OTA, and it moved the flash thresholds by 20 to 23 mV (found by switching
off each group's mismatch in a copy of the kit's models, so that every other device kept its draw). An lvt nfet
(1/0.15) now shorts x1 to x2 in the idle phase. With the new OTA the five mismatch samples read 0.93, 0.67,
0.87, 0.67 and 0.47 LSB (1.40 and 1.27 LSB before in samples 3 and 4) in the full signoff run of 2026-12-21.

**x common mode moved between the phases.** cm1, the averaging node and the replica's gate, sits behind 0.55
MOhm and about 0.5 pF of load gates, so it could not follow x when the summing nodes' common mode stepped at the
start of each phase, and x moved 7 mV away from cm1 (5% of the drivers' current). CA went from 18 to 200 fF.

**vcmfb from a replica of the output stage.** An SC CMFB holds the output common mode at vcmo plus the
difference between the gate voltage that balances the output stage and vcmfb. The diode replica in the bias
generator copied W/L and current but not the drain voltages (0.99 V across the loads at 1.89 V against about
0.45 V in the diodes) and left -80 mV at fast_hot. Each OTA now has one driver unit and one load unit of its own
output stage as a replica, with the driver's gate on cm1, and a five-transistor amplifier that holds the
replica's drain at vcmo by moving vcmfb. A 22 um resistor from the replica's drain to vcmo, which carries no
current at balance, keeps that node's pole above the loop's crossover, and 0.5 pF on vcmfb is the dominant pole.
Replica units equal the output stage's units, because a replica of narrower fingers read 20 mV off through the
narrow-width effect.

**Common-mode loop gain under 20 dB.** Splitting the output load between the CMFB and vcmfb left the
common-mode loop 18 to 20 dB, which voids ota_loop's margins, and any balance error then reached the output
nearly whole. The whole load is now on ctl (six 2/1 units a side) and the sense capacitors went to 190 fF, for
22 to 27 dB. Cs is four times the sense capacitor (760 fF), so each refresh removes about 80% of an error.

**Loop gain still short at the hot corners.** ota_loop reads 60.1, 57.9, 60.3 and 53.2 dB at tt, slow_hot, slow_cold and
fast_hot against the project's 60 dB. The OTA gain falls from 74.6 dB at tt to 68.6 dB at fast_hot, where the
pair and the cascodes run with 0.17 to 0.18 V of saturation voltage and 0.2 to 0.25 V across them, and the lvt
loads' and drivers' output conductance rises. Three recorded attempts, each with `signoff sim ... ota_loop
settling` at the four corners on the schematic: cascodes at L = 0.5 um over standard loads (cascodes in triode
at fast_hot, 45 to 48 dB there); lvt loads with a 40/0.5 pair (45.9 dB at fast_hot); and the present 40/1 pair
and cascodes with vcmi at 0.37 vdd (53.2 dB at fast_hot, 57.9 dB at slow_hot). Settling meets its 2 mV at every
corner all the same, so the static error is not what the row guards against there. A fourth attempt moved the
cascode gate (extracted mdac1, `signoff sim signoff/nailpipe.toml ota_loop --corner tt,fast_hot` on 2026-12-21):
vcas at 0.18, 0.20, 0.26 and 0.28 vdd gave 50.5, 51.3, 52.2 and 51.4 dB at fast_hot against 52.3 dB at 0.23 vdd,
and less at tt for the higher settings, so the pair's headroom is not what limits the gain. Wider first-stage
devices for less saturation voltage at 125 C, or a gain-boosted cascode, are the next steps. At the crossing of
fast transistors, 1.71 V and 125 C the loop gain is 45.8 dB and settling misses its 2 mV (corner crossings below).

**Output common mode still 14 mV low at the hot corners.** settling read -6.0, -13.7, -5.5 and -13.9 mV at tt, slow_hot,
slow_cold and fast_hot on the schematic against the project's 10 mV (the extracted figures and a fifth step are
under Layout). The steps so far, each at the four corners: the diode
replica in the bias generator (-12 to -80 mV); the output-stage replica with its gate on cm1 (-28 to -44 mV);
CA at 200 fF (-13 to -30 mV); the whole load on the CMFB with 190 fF sense capacitors (-5.5 to -13.9 mV). What
was left seemed to come from the idle and amplify phases leaving the output stage at different balance points.
The extracted runs later showed a dynamic error instead (Layout).

**Output stage out of headroom at 1.71 V, fast and hot.** At fast_low_hot the six 2/1 lvt load units of each
side ran with 0.62 V of saturation voltage (ctl at 0.826 V) and 0.81 V across them at mid-scale, so at the top
of a 0.46 V residue they left saturation, and the output stage's gain and the common-mode loop fell together.
The operating point also showed the first stage short of room there: the cascode had 0.16 V across it against
0.17 V of saturation voltage (gm/gds 3.9), the pair 0.23 V against 0.17 V, while the tail kept 0.74 V against
0.41 V. Each step below was run with `signoff sim signoff/nailpipe.toml ota_loop` and `settling` with
`--schematic` on a scratch copy of the netlists on 2026-12-21; figures are mdac1's at fast_low_hot unless named.

| Step | Loop gain | CM loop gain | pm_dm | settling | settling_cm |
|---|---|---|---|---|---|
| before (2/1 loads, six a side) | 46.7 dB | 18.9 dB | void (70.4) | 2.51 mV | 18.3 mV |
| loads 8/1, replica unit alike | 49.8 dB | 23.2 dB | 69.6 | | |
| and vcmi 0.40 vdd, vcas 0.27 vdd | 53.4 dB | 23.6 dB | 69.8 | 1.05 mV | 11.1 mV (11.6 at fast_hot) |
| and eight units a side | 53.4 dB | 22.0 dB | 74.7 | 1.07 mV | 11.1 mV (11.3 at fast_hot) |
| and 288 fF sense capacitors | 53.4 dB | 24.1 dB | 74.2 | 1.07 mV | 7.1 mV (7.1 at fast_hot) |
| and 392 fF sense capacitors | 53.4 dB | 25.5 dB | 73.6 | 1.06 mV | 5.0 mV (5.0 at fast_hot) |
| and tail 8 wide, vcmi 0.43 vdd, vcas 0.29 vdd | 54.8 dB | 25.2 dB | 73.6 | 0.90 mV | 4.4 mV (4.3 at fast_hot) |
| and hvt load and replica units, hvt switches in the bias generator | 56.7 dB | 28.2 dB | 73.9 | 0.72 mV | 6.2 mV (4.2 at fast_hot) |

The last line is the design. At the other four corners ota_loop reads 58.9 to 62.4 dB of loop gain, 28.5 to
35.8 dB of common-mode loop gain, pm_dm 73.7 to 76.5 deg and pm_cm 107 to 109 deg on the schematic, and settling
at fast_hot, slow_hot and slow_cold reads 0.55, 0.76 and 0.42 mV with settling_cm 4.2, 6.8 and 6.2 mV.

The lvt loads of the line before it leaked about 1.5 uA each in power-down, with ctl 59 mV below the supply
and about 1 V across them, and pd_current read 11.34 uA at fast_hot against its 10 uA (signoff sim pd_current,
mdac1 extracted, commit 928f384). hvt load units leak about a thousandth of that, and their output resistance at
the same current is about five times the lvt units' (gm/gds 366 against 73 at slow_cold), which lifts both
loops. Their threshold puts ctl at 0.39 V at slow_cold and about 1.0 V at the fast corners, inside the range of
the CMFB switches and of the replica amplifier's output. More output-stage current (eight units instead of six) did not move the
common-mode error, as the review expected: the wider loads put about four times the gate capacitance on ctl,
and the sense divider 2Cm / (2Cm + Cctl) fell with it. Larger sense capacitors restore the divider. They load
each output by 392 fF for the differential loop, which cost no margin here because the extra output-stage
current moves the second pole up. Cs stays 768 fF, now twice the sense capacitor, so a refresh removes about
67% of an error. The tail (MT, MB and with them the replica amplifier's MAB) went to twice the width, which lowers
its saturation voltage at slow_cold, so that vcmi could rise and give the pair and cascode about 0.08 V of
margin each at fast_low_hot. ota_loop_gain still misses 60 dB at the fast corners: at fast_low_hot the pair
and cascode run at 0.17 V of saturation voltage with 125 C mobility and a 2.5 times larger bias current than at
slow_cold, and a gain-boosted or folded first stage would be the next step.

**The bias generator leaked through its lvt switches.** In power-down XMV, the pfet that feeds the vcmi
divider, holds the whole supply while XMD5 clamps vcmi to ground. As a pfet_01v8_lvt at L = 0.35 um it leaked
1.51 uA at fast_hot, nearly all of the generator's 1.52 uA. XMD1 pulls pg to vdd in power-down and is off while
the generator runs; its lvt leakage of 0.55 uA into pg at the fast 125 C corners held the reference current
about 9% low (16.1 instead of 17.7 uA at fast_hot). Both are now pfet_01v8_hvt, and XMV went from W 2 to W 4, so
that its on drop of 19 to 22 mV keeps vcmi where the divider puts it. The generator now draws 11.4 nA in
power-down at fast_hot, mostly XMP1's off leakage (a copy of pd_current with a 0 V source in the generator's
supply, and signoff sim bias_startup on the schematic, commit 887a795). The fast hot corners now get the beta
multiplier's own current, so the OTAs run about 10% harder there; with the old OTA that took settling at
fast_low_hot from 2.46 to 2.99 mV. No other lvt pfet outside the OTA was found off with a voltage across it in
power-down (ladder, samplers, dac_units, MDAC flip switches, comparators and clock gate each read under 0.03 nA
a device at fast_hot).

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
all 27), 7.5 and 5.5 uA for the dac_units of mdac1 and mdac2, 0.33 uA for each OTA and 1.5 uA for the bias. Every
pfet of the comparator's clock inverters, output inverters and SR latch, and of the dac_unit's decode, is now
pfet_01v8_hvt at the same size. The lvt devices left are the comparator's pairs, precharge and gate switches and
the dac_unit's reference and plate gates, which sit between nodes at nearly one voltage in power-down.
pd_current now reads 3.86 uA at fast_hot in the full signoff run of 2026-12-21 (49.8 uA before). Two dac_unit devices shared the name XMP_short, which ngspice had taken without a word; the
plate short is now XMN_plates and XMP_plates.

**The comparator's trip moves with the input pair's common mode.** The flash sees the stage-2 OTA's output
common mode while the taps sit on the ladder, and the comparator bench held both at 0.9 V. The bench now also
finds the trip with the input pair 14 mV either side of 0.9 V, the worst output common mode that settling reads
for the stage OTA, and keeps the worst case. The full signoff run of 2026-12-21 reads 0.27 to 1.09 mV at 0.9 V and 27 to 30 mV in
the shifted cases at every corner. At k = 7 and -7 the pair on the low tap is nearly off,
so the trip moves by about twice any common-mode difference between the pairs (0.82 and 0.98 V gave 162 to 165
mV at every corner). The fix is either a comparator whose pairs get their current from a source, not from their
gate voltage, or an OTA output common mode held within about 2 mV.

**A switched-capacitor flash comparator, first attempt.** The usual cure in pipeline sub-ADCs is to let the
comparator see only a difference of voltages. A prototype built as plain SPICE cells outside the project (not in
the repository, and not run through signoff) puts four 50 fF MIM capacitors on a 2-input StrongARM with a W 8,
L 0.5 pair. While c1 is low both gates sit on tap 8 and gate A's capacitors track inn and refp, gate B's inp and
refn. When c1 rises the gates float, and two transmission gates short the A residue plate to the B tap plate and
the A tap plate to the B residue plate, so the gate difference is proportional to (inp - inn) - (refp - refn) and
the common-mode terms cancel. In a staircase deck at tt with two comparators on taps 15 and 1 of the ladder cell
it read -0.55, -0.35 and -0.15 mV with the input pair at 0.9, 0.886 and 0.914 V. At slow_cold the shorts had not
settled when the tail fired (+1.7 and -3.3 mV with 0.84 um pfets in the shorts, +0.2 and -1.8 mV with 2.5 um).
Four things stop it from replacing the flash comparator yet: with mismatch at tt, 10 of 12 comparators over six
seeds lay within 0.4 to 9.8 mV and two did not trip within 15 mV, which is not explained; the shared clock
generator made fire about 2 ns late once the other thirteen comparators loaded its lines; the comparator bench
rewritten for the new cells stalled under KLU with 'timestep too small' at 135 ns while Sparse finished; and it
loads each residue line with about 0.8 pF against about 0.5 pF today (estimates). comparator_threshold stays
open with the present cell.

**A switched-capacitor comparator, second attempt.** The project's own cell was redrawn as a 2-input StrongARM
(lvt pair W 16, L 0.5) with a 150 fF MIM capacitor on each gate: while clk is low a transmission gate holds both
gates on vcm and the bottom plates track inp and inn, and on clk rising the reset opens first, the input gates open
and the tap gates put A's plate on refp and B's on refn, so that the gates differ by a ((refp - refn) - (inp - inn))
with a = C / (C + Cp), about 0.7. A NAND with pdb ahead of a NOR latch set both outputs low in power-down (45
transistors and 2 MIM). At tt it read 3.40 mV at k = +7 and -7 with both stages' common-mode errors applied, and
pd_current read 3.03 uA with every comparator node defined, but the decision took 3.18 ns (limit 3), the bench did
not finish at slow_cold within 25 minutes, and the model's comparator deck read a flash offset sigma of 9.07 mV
with a shift that follows the sign of k even without mismatch. Its failed steps: with W 0.42 tap switches and a W 1
tail every k = +7 comparator stayed high and every k = -7 low, because the tail drew the pair's channel charge
(about 0.16 V) from the gates and the plate behind the weaker pfet dropped 14 mV further; a strong tap pfet and a
weak tail (W 0.42, L 0.5) made both plates follow alike. A single-finger lvt pfet of W 3 or 4 at L 0.35 took ngspice
about 40 Newton iterations a time point; W 8 in four fingers was normal at tt. W 0.42 reset and input gates were
still settling after 10 of the 25 ns low phase. A tail of L 1 read 4.1 mV but decided in 4.3 ns. The bench that
found these ran with a largest step of 0.5 ns, which the next note shows to be too coarse, so its dither of 2.8 to
6.0 mV about each trip may be partly numerical.

**A switched-capacitor comparator, third attempt.** The shift that follows the sign of k is the circuit's: while
the tail fires, the pair pulls charge off both gates through the 150 fF units, and that charge comes from the taps
through the tap switches, the high tap's plate mainly through the W 8 pfet and the low tap's through the W 1 nfet.
At slow_cold the low-tap plate was still 15 mV off its tap 0.5 ns after the edge, and both plates dipped 30 to
45 mV while the tail fired. Sizing only moved the shift about: a W 4 tap nfet reversed it (-5.5 mV at k = +7),
W 1.2 read 0.6 mV at tt and 8.6 mV at slow_cold, and firing the tail earlier left the plates 17 to 45 mV off
their taps. With a W 0.8 tail and W 1.5 tap nfets the comparator bench met its decision time at every corner and
read 0.6 to 5.80 mV (5.80 at tt), but the model's comparator deck, whose taps see 250 Ohm, read a flash sigma of
7.01 mV at slow_cold without mismatch, and dc_levels read 1.4 LSB at tt and at fast_low_hot (codes 3 21 36 52 at
the low end). The cell is not adopted. Taking the plates off the taps before the tail fires needs dummy switches
and one more clock phase, and has not been tried. That bench ran in 66 to 99 s a corner with Gear and Sparse, as
the model's deck does, against 495 s with trapezoidal steps and KLU.

**The comparator bench decided on integration error.** Rewritten as one slow ramp per case, with six comparators
on three ladders and a largest time step of 0.5 ns, the present comparator flipped at random along a ramp from
-40 to +40 mV about its trip, and so did the cell of the previous commit. With a largest step of 20 ps, 50 ps or
0.1 ns the same 40 clocks all read low, as they must 20 to 40 mV below the trip. The regeneration starts from what
the tail's first nanosecond integrates, and larger steps let the truncation error of that interval outweigh tens
of millivolts at the gates. The bench now runs at 0.1 ns (2.4 minutes at tt over +-30 mV) and reads 0.50 mV at 0.9 V, 18.5 mV
with stage 1's 9 mV of common-mode error and 7.5 mV with stage 2's 4 mV (`signoff sim` at tt). The inputs follow a
ladder with no comparator on it, because the kicks on a comparator's own taps reached its inputs through the bench's
sources. The model's comparator deck uses a 1 ns largest step and has not been checked for the same effect.

**pd_current counted the board capacitor.** With KLU the operating point left the stage-2 and flash latches
undecided and drew 3.36 mA; the 100 nF board capacitor then recharged through 0.5 Ohm with a 50 ns time constant,
and about 3.9 uA of that fell inside the measurement window. The chip drew 3.1 uA with Sparse and with the latches
set by `.ic` either way, and every block current agreed within 0.3% across the four runs (signoff sim pd_current at
fast_hot, commit df1f795, and hand copies). The comparator's first buffers are now NANDs with pdb, so that pd sets
both latch inputs and every latch node has one state in power-down.

**No model for pfet_01v8_lvt at L = 0.15 um.** ngspice stopped with "could not find a valid modelname". The
latch pfets use L = 0.35 um.

**Sampler on-resistance read low.** Taking the input current alone gave 55 Ohm at tt instead of about 80 Ohm,
because the channel charge of the 0.4 pF gate draws as much current as the load. The bench divides the drop by
the mean of the input and output currents.

**False failure in the comparator bench.** Its check that the output stays high began at the crossing itself
and read 50%. The window now starts 5 ns after the crossing.

## Layout

**mdac1 as drawn.** layout/mdac1.tcl draws mdac1 in Magic with the kit's device generators: the Cs and Cf units
of both sides in one common-centroid array with a ring of 16 dummies, the input pair and the cascodes as
common-centroid quads, the loads ABBA, the drivers and CMFB loads interdigitated with their replica units at the
array ends, and the switches beside their plates (255 by 251 um). signoff/mdac1.toml checks it against spice/mdac1.sp
and the leaf schematics: zero DRC errors in the KLayout deck and Magic's full rules, and an LVS match
(`signoff run signoff/mdac1.toml`, 2026-12-21, SIGNOFF PASS). signoff/nailpipe.toml gives mdac1 its layout, so
every bench that contains stage 1 simulates the extracted netlist. The clock feeders first crossed the input pair
and put 0.5 fF of clock on each summing node; they now come from the lower sampler buses.

**Ideal wire loads blocked LVS.** The sampler and dac_unit schematics and mdac1.sp carried ideal capacitors as
wire-load estimates, which LVS refuses. They left the leaf cells. mdac2, which stays a schematic, now carries the
sampler and plate estimates at its own level (8 fF on each Cs plate, 3 fF on each Cf plate, 8 fF on each input).
The dac_unit's six gate-drive nets get no estimate in mdac2, because the cell is shared with the drawn mdac1.

**ota_loop could not open the extracted Cf.** The first loop bench broke each loop inside a capacitor (Cf for the
differential loop, the CMFB sense capacitors for the common-mode loop) by a voltage and current injection through
controlled sources. The extraction puts 9.6 fF of plate fringe from each unit's bottom plate to its summing node,
which lies beside Cf and is not broken, so the bench read 26.5 dB of loop gain at tt against 60.2 dB on the
schematic. The bench now injects a current into each of the two nodes that a loop passes through (the summing node
and the output, or ctl and the output), takes the forward gain from one run and the return from the other, and
forms T = -forward x return. No branch is cut, so every parasitic path between the two nodes stays in the loop. On
the schematic at tt both methods agree: pm_dm 70.1 against 70.6 deg, pm_cm 100.3 against 101.8 deg and loop gain
60.2 against 60.1 dB. tests/test_ota_loop_bench.py checks the new one on linear stand-in MDACs with a known
two-pole loop (7 cases).

**KLU found no operating point on the extraction.** With the extracted mdac1 the loop bench's operating point
failed at tt and slow_cold (gmin and source stepping both failed) and the transient fallback ended in a state with
one output at ground, so the margins read as void. Sparse 1.3 converged at once on the same deck, so ota_loop asks
for Sparse. Its DC ties on the summing nodes now also close the differential loop (vcmi less a tenth of the output
difference), so that a small offset cannot drive an output to a rail.

**The extraction slowed the common-mode loop.** On the extracted mdac1 the loop bench reads pm_dm 67.2, 70.1,
67.3 and 66.7 deg, pm_cm 100.1 to 101.9 deg and a loop gain of 59.4, 57.2, 59.6 and 52.3 dB at tt, slow_hot,
slow_cold and fast_hot (signoff/mdac1.toml run of 2026-12-21). settling stays within 0.16 to 0.90 mV, but the
stage-1 output common mode when stage 2 takes the residue moved from 6.0 to 11.9 mV at tt and from 13.9 to 19.6 mV
at fast_hot. In the settling bench at tt the common mode steps by about -50 mV when amplification starts, reaches
-63 mV at 20 ns and decays with about 55 ns, so at 94 ns it is still -12 mV. The extracted common-mode loop crosses
over at 4.1 MHz against 5.0 MHz on the schematic. Removing the extracted coupling from every clock line to the CMFB
nodes, or from ctl to the outputs, changed the error by under 1.3 mV, so the slower loop and the step, not a
coupled clock, make most of it.

**The OTA ran open in the non-overlap gap.** The output short and the x1-to-x2 short opened with the sampling
phase, so for the 5 ns before amplification the OTA ran open loop, while the opening samplers kicked the floating
summing nodes about 250 mV apart. It slewed in the gap, and its output common mode had fallen by 47 mV before
amplification began. Both shorts now open with the amplify phase itself (gates on p2b and p2), so the OTA waits
shorted through the gap. Moving their gate nets put a p2 column beside ctl in the drawn OTA (2 fF from pa to ctl,
a kick that stays on ctl for the whole amplify phase), so the OTA's column router now keeps clock columns 3 um from
the CMFB and first-stage columns. On the extracted mdac1 the stage-1 output common mode now reads 8.1, 16.8, 7.7
and 17.0 mV at tt, slow_hot, slow_cold and fast_hot, against 11.9, 20.2, 11.6 and 19.6 before (signoff sim
settling, 2026-12-21). What is left is the common-mode pull of the class-A output stage while it slews, which the
4 MHz common-mode loop removes with a time constant of about 40 ns. A faster common-mode loop needs larger sense
capacitors or a larger output stage, and neither fits the drawn OTA's capacitor row or device rows as they are.

**Tracks from tables.** layout/mdac1_ota.tcl no longer searches for columns and tracks. Each of the OTA's seven
channels is a table of net, track and metal4 column, so the routing on which matching and the CMFB shielding
rely can be read in the script, and the script stops on a table that breaks its rules (a terminal with no track,
two nets on a track, a quiet net next to a clock track, a quiet column within 3 um of a clock column, outputs not
at the bottom of a channel, ctl not under a supply track, input nets below the capacitors or output nets above
them). The first table drew exactly main's layout (the flattened GDS compared equal in KLayout). Its first
reordering moved rep and cm1 beside p1, p1b, pd and pdb over long runs, which raised their coupling from about
0.2 to 3.5 fF and x1 to rep from 0.7 to 12 fF, and settling_cm went from 8.1 to 40.3 mV at tt (signoff sim
settling on the extracted mdac1). The tables now keep rep, cm1, x1 and x2 beside the outputs and put the clocks
between vcmo and the supply track (8.2 mV at tt). Fixed port heights on the right shorted vcas to nb when the
pfet row grew, so those ports now follow the rows. With the new OTA sizes the 14 um sense capacitors pushed the
capacitor row under the right-hand columns, which moved 8 um right (mdac1 is 263 by 256 um), and CC1's top-plate
drop landed on sc2's column, which LVS found as a short; the script now checks columns against those drops.
On the redrawn mdac1, `signoff run signoff/mdac1.toml` passes (zero DRC errors, LVS match of 236 devices and 26
ports, planted fault caught). `signoff sim signoff/nailpipe.toml ota_loop` reads pm_dm 70.6 to 74.2 deg, pm_cm
108.5 to 112.6 deg and a loop gain of 53.9 to 58.3 dB at the five corners, and at fast_low_hot and fast_hot
`signoff sim signoff/nailpipe.toml settling` reads 0.70 and 0.43 mV with settling_cm 5.5 and 4.8 mV (2026-12-21,
commit 5d6c83c).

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
94 ns) and only the margin differs. The logic bench against the model passes it too (failures = 0 on the RTL
and the synthesised netlist), although it holds each code only inside its window and drives junk outside it:
the rising edge at 200 ns counts the same sample's t2 and no word changes. Timing sees the slip. With tb's input
delays the flow finds -6.84 ns of hold slack on stage2_count and stops with RSZ-0060 after 101 hold buffers. A
stopped flow prints no figure, so the planted fault stage2_on_p1_rising stays a listed miss.

**Reset released under an unknown gated clock.** The reset test of the logic bench found 19 unknown output bits
on the synthesised netlist where p1 had been high since power-up. The clock gate's latch had never been open, so
the gated clock was unknown in the kit's models, and the code and wake-up registers left reset asynchronously
under it. In silicon no clock edge occurs at that release, so this is pessimism of the models, but an unknown
word at start-up is not acceptable in the bench. The wake-up registers are now reset by the pd synchroniser's
last stage and the code registers by a two-flop synchroniser on rst_n, so each leaves reset on a p1 edge while
the gate is shut. This costs two flops and five inverters (1297 against 1257 um2), and the wake-up timing is the
same (wakeup at tt 1.37 us with no bad valid code).

## Model

**B-source inputs stalled the comparator deck.** The model's comparator deck first fed its ramps through
behavioural sources, and 20 ns took 13,700 Newton iterations. Linear E and V sources took 388, so the deck feeds
its inputs that way.

**The trapezoidal rule flipped StrongARM decisions.** In the comparator deck a constant 30 mV input was decided
either way from clock to clock with 10 and 50 ns clocks, while 100 mV read the same every time. Gear at the
default trtol still dithered over 20 to 30 mV, and Gear with trtol = 1 gave one clean transition per ramp, so the
deck runs that way. The comparator bench and the whole-ADC benches still use the trapezoidal rule and were not
checked for this.

**KLU stalled on the comparator deck at 125 C.** Two clocks took 53,000 iterations and 100 s at slow_hot, against
1,000 iterations and 9 s with Sparse, so the deck asks for Sparse.

**.noise would not run on the loop circuit.** It needs an AC magnitude on its input source and `delete all`
after the deck's save list, or ngspice reports that no data was saved. Its noise plot is not always named
noise1, so the spectrum is read with `setplot previous`.

**mdac2's differential margin reads above 90 deg** (90.8 deg at tt), more than a two-pole loop can have, because
a zero of its loop lifts the phase. The model takes 90 deg, the single-pole loop, and params.json keeps the
measured value.

**A nominal run's comparator spread is the ramp's step.** Without mismatch the eight comparator instances read
a spread of about 1.1 mV, which is the 2 mV step of the trip ramp and not an offset. The mismatch samples read
2.9 to 10.3 mV (stage) and 4.0 to 11.6 mV (flash) at slow_hot from six and eight instances, so the spread is a
coarse estimate.

**The first valid code after a long power-down read one LSB off at slow_cold.** Woken into a -1 dBFS sine at
29/64 fs, the first code flagged valid read 1.05 LSB from a sine fit of the 12 codes after it, while those codes
lay within 0.43 LSB (signoff sim wakeup_sine at slow_cold, mdac1 extracted, before the OTA redesign). Probes of a
copy of the deck at that sample, the third enabled one, found two things unsettled. The top-plate switches find
the summing nodes near 0.29 V after power-down, so the first sample phase pulls vcmi and vcas down by about
0.3 V, and the divider recovers by about 2.6 times a cycle; at the third sample the stage-1 summing nodes were
still 68 to 78 mV low and the residue 0.19 LSB (tt) and 0.34 LSB (slow_cold) short. The OTA's first-stage common
mode also starts 0.29 V above cm1 when the bias comes up and relaxes only through RA into CA, in about 0.3 us,
while the output stage holds the outputs near 0.2 V against the preset switches, so that ctl is pulled down by
0.2 V at the first refresh. The stage-2 output common mode was then 19 mV low at slow_cold, which moves the
flash trips by about 0.6 LSB. The ladder taps and ibias had settled two cycles after release. valid now rises one
cycle later (REFRESH_CYCLES = 3), which the 2 us allow. In scratch runs at slow_cold, switches from x1 and x2 to
cm1 in the preset and a divider of a third of the resistance removed both causes with two refreshes, but they
are not in the design: the switches need the drawn OTA redrawn once more. With the redesigned OTA the first
valid code reads 0.32 LSB at tt and 0.81 LSB at slow_cold against the fit (signoff sim wakeup_sine at commit
e427a00's design, 2026-12-21), and wakeup reads 1.57 us.

## Place and route

The conversion control goes through the stock OpenROAD flow on sky130hd (`flow/orfs.sh`, `make flow`), timed at
two Liberty corners with a 5% derate. The kit's hd views stop at 100 C, and at 1.60 V the cold view is the slower
one (dfrtp_1 clock to Q 0.59 ns against 0.57 ns at 100 C), so the slow corner is ss at -40 C and 1.60 V and the
fast one ff at -40 C and 1.95 V, both outside the supply range. `signoff sim signoff/nailpipe.toml flow` read
0 violations, 18.69 ns of setup slack (slow) and 0.123 ns of hold slack (fast) on 2026-12-21, in 3.4 minutes on two
cores. The setup figure is the 20 ns bound on pd and rst_n; the worst clocked path has 87 ns.

**The clock lost its duty cycle after global route.** The flow's global-route step writes the SDC for the later
steps from the clock's period alone, so routing and the final report timed p1 falling at 100 ns instead of 95 ns.
flow/restore_clock.tcl reads the design's SDC again after global route, and the report reader rejects a final SDC
whose p1 differs from the source.

**No slack for each corner.** The stock final report gives one worst slack over both corners, to 10 ps, and
`report_worst_slack -corner` is refused (STA-0562). flow/corner_slack.tcl writes each corner's worst setup and
hold slack from `sta::worst_slack -corner` after the flow's extraction.

**The flow's log read as figures.** The flow prints lines such as "Number of violations = N", which a command
bench takes for figures. Its output now goes to flow.log in the work folder.

## Corner crossings

**Crossings of supply, temperature and passives.** Besides the five CI corners, we run each block's shortest
bench at the crossings that the supply and temperature ranges allow, with mdac1 as extracted and every other
cell from its schematic (`make crossings`, which runs `signoff sim signoff/crossings/crossings.toml BENCH` on the
CI cells and benches with five more corners). fast_low is ff at 1.71 V with low resistors and capacitors,
ss_passive_low is ss at 1.71 V with low resistors and capacitors, and ff_passive_high is ff at 1.89 V with high
resistors and capacitors, each at 125 C (hot) and -40 C (cold). fast_low hot is the CI corner fast_low_hot, and
slow and cold at 1.71 V is slow_cold. The table gives the runs of 2026-12-21 after the OTA redesign: sampler at
commit 5d6c83c, ota_loop, settling, bias_startup and pd_current at commit 9378d09 (pd_current also at
fast_low cold). The comparator bench was not run again, because the comparator has not changed, and its rows
come from the run at commit 16b8716. The power bench is only judged at tt and was not run.

| Row (limit) | fast_low cold | ss_passive_low hot | ss_passive_low cold | ff_passive_high hot | ff_passive_high cold |
|---|---|---|---|---|---|
| sampler_ron (at most 200 Ohm) | 81.4 | 118.6 | 157.3 | 69.7 | 60.6 |
| pm_dm (at least 55 deg) | 66.9 | 67.4 | 64.8 | 77.0 | 73.6 |
| pm_cm (at least 55 deg) | 106.7 | 106.9 | 104.4 | 113.2 | 111.3 |
| ota_loop_gain (at least 60 dB) | 61.0 | 58.9 | 61.5 | 60.5 | 61.8 |
| settling (at most 2 mV) | 0.09 | 0.21 | 0.03 | 1.73 | 0.97 |
| settling_cm (at most 10 mV) | 2.9 | 7.6 | 2.9 | 8.0 | 5.7 |
| bias_startup (at most 1 us) | 0.045 | 0.021 | 0.047 | 0.266 | 0.466 |
| pd_current (at most 10 uA) | 1.16 | 0.44 | | 7.07 | |
| comparator_threshold (at most 5 mV), commit 16b8716 | 28.6 | 29.5 | 28.9 | 29.0 | 28.6 |
| comparator_decision (at most 3 ns), commit 16b8716 | 1.31 | 1.84 | 1.85 | 1.30 | 1.17 |

Every row of the specification holds at every crossing. ota_loop_gain misses at ss_passive_low hot (58.9 dB),
for the first-stage headroom of the fast corners, and comparator_threshold misses everywhere in its shifted
common-mode cases, as at the CI corners. settling reads 1.73 mV at ff_passive_high hot with 60.5 dB of loop
gain, so most of it is dynamic: the high capacitors slow the loop. Before the redesign (commit 16b8716) the
common-mode loops had 17.8 to 19.1 dB at the hot low-supply crossings, both margins were void there and
settling_cm read up to 26.3 mV. Each miss stands in signoff/pending under a crossing key.

**The fast, low-supply, hot crossing is a corner now.** The specification's limits hold fast_low hot as a fifth
corner, fast_low_hot (ff, 1.71 V, 125 C, low resistors and capacitors), so CI judges every row there and
`make crossings` runs the other five. We ran each bench of that corner once with `signoff sim
signoff/nailpipe.toml BENCH --corner fast_low_hot` at commit b9cd5a5, with mdac1 extracted. dc_linearity reads
0.467 LSB, dc_end_codes 0, wakeup 1.37 us with no bad valid code, bias_startup 0.046 us, sampler_ron 85.2 Ohm and
comparator_decision 1.40 ns, all met. settling reads 2.46 mV, the static error of mdac1's 45.8 dB of loop gain,
pm_dm and pm_cm are void because the common-mode loops have 17.8 and 18.8 dB at 1 kHz (68.2 and 102.5 deg from
the phase at crossover), settling_cm reads 24.3 mV (26.3 at the crossing before commit c631d66) and
comparator_threshold 29.2 mV. mdac1's own configuration reads the same void margin. These misses stand in
signoff/pending until the stage OTA's output stage gets its headroom at 1.71 V. After the OTA redesign (OTA and bias above) settling, both
margins and settling_cm hold there on the redrawn mdac1 (0.50 mV, 71.1 and 109.0 deg, 7.3 mV in signoff sim at
commit 9378d09), and ota_loop_gain (55.8 dB) and comparator_threshold stay open.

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

**Zero-volt sense sources made the power split crawl.** With a zero-volt source in the supply and reference nodes
of each block, the 12-cycle power run had not finished after 80 minutes, against 7 minutes for the plain top
level, and a 4-cycle copy was still running after 27 minutes. Each source adds a branch current that Newton must
converge, and the supply branches carry the sharp currents of 27 latches and the logic. A 1 mOhm resistor in each
node drops about 1 uV and adds no branch, and the split now runs in 9.6 minutes. Its blocks add up to 1.1135 mW
against 1.1136 mW from the supply sources.

**The first code after wake-up is off at fast_hot.** With its first level on the first sample flagged valid,
dc_levels read 4.4 LSB at fast_hot: the first code was 8 against an ideal 4, and every other code lay within
1 LSB. The bench measures linearity in steady conversion, so its first level is back two samples later, and
the wakeup bench is the one that judges the first codes. The output common mode that the SC CMFB settles to at
fast_hot lies about 60 mV from the preset level, and each refresh halves the difference, which fits a first code
that is off and codes that settle over a few cycles.

**A short power-down pulse left the CMFB preset at the wrong level.** After the 180 ns pd pulse of the wakeup
bench, the first code flagged valid at slow_cold read 208 against a settled 205. The phases stayed stopped for
four cycles after the synchroniser, so the stage-1 OTA ran open loop on what the pulse had left on its floating
summing nodes. Its first stage railed (x1 at 1.23 V, x2 at 0.03 V), cm1 rose by 20 mV, and the replica pulled
vcmfb to 0.713 V against 0.770 V in conversion. The preset copied that level onto ctl and the Cs. The preset was
also held through the first enabled cycle, and in its amplify phase the OTA drove its output common mode to 1.03 V
past the small output preset switches, so the sense capacitors held 0.26 V instead of about 0.13 V. When the first
valid sample was amplified, the stage-1 output common mode was still 58 mV high, the stage-2 comparator at +5/8
Vref tripped on a 0.21 V input, and the residue of -0.65 V fell outside the flash range. The bias and the ladder
taps had settled by then, and vcmi was within 25 mV. The preset now ends on the edge that starts the phases, and
the phases start on the first edge of the gated clock, 0.4 to 0.6 us after release (the bias starts within 0.4 us
at every corner). valid rises with the third enabled sample, after three idle phases have each removed 67 to 87%
of the CMFB error. wakeup now reads 1.37 us at every corner with no bad valid codes (`signoff sim
signoff/nailpipe.toml wakeup` on the schematic at commit e4193a8 and with the extracted mdac1 at c631d66, against
1.77 to 1.81 us before). After a long power-down the first valid code still reads 204 against 205 at slow_hot and
slow_cold, inside 1 LSB with nothing to spare. There the OTA sits biased with its phases stopped until the gated
clock starts, with its outputs near 0.25 V and x near 0.68 V. Its first-stage common mode then relaxes through the
1.2 MOhm averaging resistors, about halving each cycle, so the stage-1 output common mode is still 30 mV low at
that sample.

**valid rises too early at 10 MS/s.** The wake-up count is set in samples (WAKE_CYCLES and REFRESH_CYCLES of the
control), while vcmi and the OTAs' first-stage common mode recover in a fixed time after the first sample phase.
At 10 MS/s the fourth enabled sample comes in half the time that it takes at 5 MS/s, so the first codes flagged
valid after a wake are off by several LSB. The count stays as it is, because the wake-up rows run at 5 MS/s, where
the first valid code lies within 1 LSB at every corner (row wakeup_first_code), and 10 MS/s is a stretch figure of
steady conversion. The datasheet and README give the wake at 10 MS/s as failing. A longer count at 10 MS/s has not
been tried.

## Simulation time

**Netlist expansion grows faster than the device count.** Every kit transistor instance expands the kit's binned
models, and ngspice-45 took 1.9, 5.3 and 17.9 s to expand 200, 400 and 800 nfet_01v8 instances (a scratch deck at
tt). A whole-ADC run at tt spent 110 to 125 s expanding and about 40 s parsing before its first time point, and 25
to 26 s of analysis for each converting cycle (the dc_levels deck of commit 57cb7ac cut to 3 and 9 cycles, with
`rusage all`, alone on a core). Device evaluation was three quarters of the analysis.

**mdac1's extraction listed every finger.** Magic's netlist of mdac1 has 641 transistors against 214 instances in
the schematic. layout/merge_parallel.py merges parallel fingers (same model, gate, body, L and finger width, drain
and source either way round) into one instance with m and mult, and adds the MIM units that share both plates;
every wiring capacitor stays, since Magic already writes one per pair of nets. The whole ADC falls from 2,513 to
2,071 kit instances. ota_loop reads the same figures within 1e-6 relative at tt and fast_low_hot, and settling at
fast_low_hot reads 0.5030 against 0.5028 mV. At tt settling's common-mode offset moved by 0.94 mV, which comes
from the state in which the operating point leaves the stage-2 latches: reversing the netlist's line order alone
moved it by 0.11 mV, and both netlists forced to the same latch states with `.ic` agreed within 0.1 mV. Merging as
nf instead of m read 2% more current, because ngspice-45 picks the bin of an nf device by its total width (the 7 to
100 um bin for four 5 um fingers). The leaf schematics' own devices with nf above 1 are binned the same way, and
how far that moves the schematic-only figures has not been checked.

**The clock gate's hd cells were 279 instances.** The kit lists each finger of a cell as its own transistor, so
the clock gate's 24 cells cost about 30 s of expansion in every whole-ADC run (130 against 100 s in a five-cycle
copy at tt) and 6% of the analysis. The clock gate is now drawn as transistors with the cells' devices, a parallel
group as one instance with mult (64 instances). With nf in place of mult a 1 um hvt pfet of 24 fingers gave 9%
more current, and a 0.42 um nfet of 16 fingers stopped BSIM4's parameter check (negative u0 in the bin of its
total width). The kit's cell netlists have no junction areas. Giving each finger its own drain and source, as
xschem's symbols do for nf = 1, raised pd_current at fast_hot from 7.0 to 8.3 uA, so each group now has the
junctions of fingers that share their diffusions, (N + 1) / 2N of a lone finger's, and pd_current reads 7.0 uA
again. Its edges come 8 to 58 ps later than the cells' (a scratch deck at tt, both versions on the same phases).

**trtol under co-simulation.** The control's d_cosim instance makes ngspice lower trtol from 7 to 1 ('Reducing
trtol to 1 for xspice'). A converting cycle has 400 to 450 time points, nine in ten of them within 10 ns of the four
phase edges, and with trtol 7 it has 210 to 230. The sine at tt read 49.919 dB with trtol 7 (49.92 dB before) and
the same codes but two flagged invalid during the wake-up count, and dc_levels at tt read the same sixteen codes
in 7 against 14 minutes, and the same at fast_hot and fast_low_hot. At slow_cold, though, dc_levels read 2.6 LSB
with trtol 7 (codes 56, 88 and 199 against 53, 86 and 202, in the clean-clone CI run of commit b6f3026 and again at
commit 3fa0da8, before the comparator's power-down change), and 0.467 LSB with the ideal codes with trtol 1 (signoff
sim at commit b6f3026 with `xtrtol` removed). With the slower regeneration at slow_cold the larger steps decide
near-threshold comparisons on integration error, as the comparator bench showed with a coarse largest step. So
dc_levels keeps 1, and only the sine, which runs at tt alone, sets `xtrtol=7`. The wakeup bench cannot: its power-down pulse reaches the
control at once, a step rejected after it went back behind Icarus's time, and the run stopped with 'time reversal
in Icarus Shim VPI'. wakeup_sine ran at every corner with trtol 7, but its first code moved by 0.25 LSB at slow_hot
(0.45 against 0.20 LSB) and 0.14 LSB at slow_cold, so it keeps 1. ngspice's `bypass` option gave more time points,
not fewer (506 against 420 in three cycles).

**A whole-ADC cycle now costs about 9 s.** The same dc_levels deck at commit 3fa0da8 (merged mdac1, the clock gate as
transistors, trtol 7) spent 60 s expanding, 22 s parsing, and 8.7 s of analysis for each converting cycle, alone
on a core, against 25 to 26 s before. Only the sine keeps trtol 7, so the other whole-ADC benches step about
twice as often (400 to 450 time points a converting cycle against 210 to 230); their cycle with the merged mdac1 and
the transistor clock gate was not timed alone on a core, and in CI with the cores shared dc_levels took 14 to 20
minutes a run (commit 9d26d09).
