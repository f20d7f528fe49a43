# nailpipe datasheet

nailpipe is an 8-bit, 5 MS/s pipelined ADC for SKY130 at 1.8 V. It is meant for a sensor hub that sleeps between
bursts, so it returns a code flagged valid within 2 us of leaving power-down and draws under 10 uA while it
sleeps. Two 2.5-bit stages resolve two bits each with one bit of redundancy, and a 4-bit flash resolves the last
four. The signal path is fully differential from the input pins to the last comparator and runs from one supply.

```
 vinp/vinn ──┬── stage 1 (sampler, mdac1) ──┬── stage 2 (sampler, mdac2) ──┬── flash (15 comparators)
             │                              │                              │
             └─ 6 comparators               └─ 6 comparators               │
                  │  ta[5:0]                     │  tb[5:0]                │  tf[14:0]
 ladder (16 x res_high_po, vrefp..vrefn) ── thresholds to all 27 comparators
 bias (beta multiplier, start-up, pd) ── OTA currents, vcmi, cascode gate
 clock_gate (hd cell sizes) ── switch phases and comparator clocks, all off while en is low
 conversion control (SystemVerilog) ── wake-up, dout[7:0] = 32 ta + 8 tb + tf (ones counts), valid
```

Each stage samples its input on 200 fF (stage 1) or 100 fF (stage 2) MIM units, compares it with six StrongARM
comparators against ladder thresholds at plus and minus 1/8, 3/8 and 5/8 of the reference, and amplifies the
residue 4 Vin - D Vref by 4 in a flip-around MDAC around a two-stage Miller OTA with switched-capacitor
common-mode feedback. The conversion control counts the ones of each comparator group on the p1 edge inside its
valid window and adds them. Each stage's DAC counts the same latched ones, so a bubble in a thermometer code
gives the same D in the residue and in the sum.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| vinp, vinn | input | differential input, 1 V differential full scale about vcm |
| vrefp, vrefn, vcm | input | reference 1.15 V and 0.65 V, common mode 0.9 V |
| p1, p1e, p2, p2e | input | non-overlapping phases with a 5 ns gap, p1e and p2e falling 1 ns before p1 and p2 |
| pd | input | power-down, active high, asynchronous |
| rst_n | input | logic reset, active low |
| dout[7:0] | output | corrected code, two cycles after its sample |
| valid | output | dout holds a code of a sample taken after the wake-up settled (at 5 MS/s) |

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | -40 to 125 C |
| Sample rate | 5 MS/s (10 MS/s as a stretch figure at tt in steady conversion, since valid rises before the wake-up has settled at that rate) |
| Reference | vrefp 1.15 V, vrefn 0.65 V, so Vref = 0.5 V; vcm 0.9 V |
| Input | vinp - vinn from -0.5 to +0.5 V about vcm; 1 LSB = 3.906 mV |
| Latency | two p1 cycles from the sampling edge (p1e falling) to dout |
| Trim | none; comparator offsets up to Vref/8 (62.5 mV) in the stages are absorbed by the redundancy |

The CI corners are tt (27 C, 1.8 V), slow_hot (ss, 125 C, 1.71 V), slow_cold (ss, -40 C, 1.71 V), fast_hot
(ff, 125 C, 1.89 V) and fast_low_hot (ff, 125 C, 1.71 V), with high resistors and capacitors at the slow corners
and low ones at the fast corners.

## Timing

The bench supplies p1, p2 and their early copies p1e and p2e, each high for 95 ns at 5 MS/s with a 5 ns gap
between them. Stage 1 tracks the input while p1 is high and samples it when p1e opens its top plates, 1 ns
before p1 opens the samplers, so the charge that the samplers inject does not depend on the signal. Stage 1 amplifies
while p2 is high and stage 2 samples its residue, and stage 2 amplifies while p1 is high again, when the flash
latches. Each comparator holds its decision in an SR latch until it evaluates again, so the three codes of one
sample are valid in windows that do not all overlap. The control counts ta on p1 rising and holds the count one
cycle, counts tb on p1 falling and tf on the next p1 rising, and writes their weighted sum to dout, so a code
appears on dout two p1 cycles after its sampling edge.

| Code | Valid, for a sample taken at p1e falling (94 ns) | Counted at |
|---|---|---|
| ta | 95 to 294 ns | p1 rising, 200 ns, then held one cycle |
| tb | 195 to 394 ns | p1 falling, 295 ns |
| tf | 295 to 494 ns | p1 rising, 400 ns |

## Power-down and wake-up

While pd is high the bias generator is off with every bias gate at its rail, the ladder is disconnected from
vrefp and vrefn, every switch is open, every comparator is held in reset with both inputs of its SR latch set from pdb, so both outputs sit high, and the CMFB capacitors are preset. The
bench clocks keep running, so the control gates its own clock with a kit clock-gate cell and only its pd
synchroniser toggles. After pd falls the bias starts at once, the phases start on the first gated p1 edge (0.4 to
0.6 us after release) with the CMFB preset ending on that edge, and valid rises with the fourth enabled sample,
after the CMFB has refreshed three times. The third refresh lets vcmi, which the first sample phase pulls down
by about 0.3 V, and the OTAs' first-stage common mode recover, so that at 5 MS/s the first valid code of a moving
input is as good as the later ones. A pd pulse that no p1 edge sees still restarts the sequence.

The wake-up count is set in samples, while vcmi and the OTAs' first-stage common mode recover in a fixed time. At
10 MS/s the fourth enabled sample comes in half the time that it takes at 5 MS/s, so valid rises before the
wake-up has settled and the first codes flagged valid after a wake are off by several LSB. A wake at 10 MS/s is
therefore a failing case. The wake-up rows in the Results run at 5 MS/s only.

## Results

Every figure in this table comes from the clean-clone CI run of commit 57cb7ac on 2026-12-22, which ran
`signoff run` on each configuration with the KLU solver. The Source column says whether a figure comes from the
model, the schematic or the extracted layout: "extracted mdac1" means that stage 1's MDAC is the netlist
extracted from its Magic layout and every other block is its schematic. Rows marked stretch gate nothing. The
logic and flow rows run once, with no corner, and the flow times the kit's slow (ss, -40 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) Liberty views with a 5% derate. The sine bench holds pd low from the start, so no wake-up
lies in its record, and the 10 MS/s figure is lower for an input closer to full scale than -1 dBFS. At 10 MS/s
valid rises before the wake-up has settled, so a wake at that rate fails (see Power-down and wake-up).

| Row | Limit | Source | tt | slow_hot | slow_cold | fast_hot | fast_low_hot |
|---|---|---|---|---|---|---|---|
| conversion_tt, SNDR of a -1 dBFS sine at 29/64 fs, last 64 of 74 codes | at least 44 dB | extracted mdac1 | 49.92 | | | | |
| speed_10msps (stretch), the same sine at 10 MS/s with pd low from the start | at least 44 dB | extracted mdac1 | 47.10 | | | | |
| dc_linearity, 16 DC levels against the end-point line | at most 1 LSB | extracted mdac1 | 0.467 | 0.467 | 0.467 | 0.467 | 0.467 |
| dc_linearity_mismatch, 5 mismatch samples at tt | at most 1 LSB | extracted mdac1 | 0.67, 0.87, 0.93, 0.53, 0.80 | | | | |
| dc_end_codes, end codes against 4 and 251 | at most 6 LSB | extracted mdac1 | 0 | 0 | 0 | 0 | 0 |
| settling, stage-1 residue error after a rising full-scale step (-0.49 to +0.49 V) | at most 2 mV | extracted mdac1 | 0.19 | 1.19 | 0.40 | 0.28 | 0.50 |
| pm_dm, OTA differential loop, worse of mdac1 and mdac2 | at least 55 deg | extracted mdac1 | 70.8 | 73.7 | 70.8 | 70.6 | 71.1 |
| pm_cm, OTA common-mode loop, worse of mdac1 and mdac2 | at least 55 deg | extracted mdac1 | 109.0 | 111.2 | 109.8 | 109.2 | 109.0 |
| wakeup, release to first good valid code | at most 2 us | extracted mdac1 | 1.57 | 1.57 | 1.57 | 1.57 | 1.57 |
| wakeup_code, settled code against the ideal one | at most 6 LSB | extracted mdac1 | 0 | 0 | 0 | 0 | 0 |
| wakeup_valid_codes, valid codes over 1 LSB off | 0 | extracted mdac1 | 0 | 0 | 0 | 0 | 0 |
| bias_startup, to within 2% of the final current | at most 1 us | schematic | 0.051 | 0.057 | 0.056 | 0.368 | 0.038 |
| pd_current, supply and reference current in power-down | at most 10 uA | extracted mdac1 | | | | 3.07 | |
| power at 5 MS/s, control as kit cells | at most 7 mW | extracted mdac1 | 1.28 | | | | |
| model_sndr, model near Nyquist, 3 mismatch samples | at least 46 dB | model | | 47.99, 48.55, 48.19 | 48.40, 48.69, 48.31 | | |
| model_sndr_48 (stretch), model without mismatch | at least 48 dB | model | | 48.64 | 48.72 | | |
| model_agreement, stage-1 residue, model against transistors | at most 1.5 mV | model, extracted mdac1 | 0.82 | 1.08 | 0.72 | 0.81 | 0.84 |
| logic_bench, failures against the model's vectors | 0 | RTL and kit-cell netlist | 0 | | | | |
| logic_vectors, vectors compared | at least 1000 | RTL and kit-cell netlist | 1579 | | | | |
| logic_reset, unknown output bits after reset | 0 | RTL and kit-cell netlist | 0 | | | | |
| flow_violations, routed DRC and antenna violations | 0 | routed layout | 0 | | | | |
| flow_setup, worst setup slack, slow and fast, 5% derate | at least 0 ns | routed layout | 19.17 | | | | |
| flow_hold, worst hold slack, slow and fast, 5% derate | at least 0 ns | routed layout | 0.105 | | | | |
| ota_loop_gain, mdac1 loop gain at 1 kHz | at least 60 dB | extracted mdac1 | 61.5 | 61.0 | 61.6 | 58.1 | 55.8 |
| settling_cm, stage-1 output common mode against vcm | at most 10 mV | extracted mdac1 | 3.6 | 8.7 | 8.3 | 5.4 | 7.3 |
| wakeup_first_code, first valid code after a wake into a sine, against a fit of the later codes | at most 1 LSB | extracted mdac1 | 0.32 | 0.20 | 0.81 | 0.25 | 0.36 |
| sampler_ron, worst over 0.65 to 1.15 V | at most 200 Ohm | schematic | 86.4 | 118.4 | 156.9 | 69.8 | 85.2 |
| comparator_threshold, k = +7 and -7, input pair at 0.9 V, 9 mV and 4 mV below it | at most 5 mV | schematic | 18.5 | not run | 18.5 | not run | 19.5 |
| comparator_decision, 1 mV input | at most 3 ns | schematic | 1.44 | not run | 2.15 | not run | 1.44 |

The rows that miss stand in signoff/pending with their reasons. ota_loop_gain misses at the two fast 125 C
corners, where the pair and cascode of the OTA's first stage run at 0.17 V of saturation voltage with under
0.1 V of margin each, so the first stage gives about 35 dB; settling still holds there (0.28 and 0.50 mV).
comparator_threshold misses because the outer trips of the 4-input StrongARM move by about twice the
common-mode difference between the input pair and the taps: 0.5 to 1.5 mV with the input pair at 0.9 V, 7.5 to
9.5 mV with stage 2's 4 mV of output common-mode error and 18.5 to 19.5 mV with stage 1's 9 mV. The comparator
rows come from the present bench (one ramp at three common modes), run by `signoff sim` at commit fa83626 at tt,
slow_cold and fast_low_hot, and pd_current from `signoff sim` at the same commit, with the latches set from pdb.

## Power by block

`make power-split` at commit 57cb7ac (schematic cells with the extracted mdac1, tt, 27 C, 1.8 V) converts the
-1 dBFS sine of the power bench at 5 MS/s and reads each block's supply and reference current through a 1 mOhm
sense resistor, averaged over four cycles after the CMFB preset. Each stage includes its six comparators and
its DAC switches. The two stages rose from 0.43 to 0.52 and from 0.42 to 0.50 mW with the redesigned OTA, whose
output stage has eight units a side instead of six.

| Block | Power (mW) |
|---|---|
| stage 1 (mdac1, OTA, six comparators) | 0.517 |
| stage 2 (mdac2, OTA, six comparators) | 0.504 |
| clock_gate | 0.080 |
| ladder, from the reference | 0.061 |
| flash | 0.060 |
| bias | 0.055 |
| conversion control | 0.007 |
| power-down inverter | under 0.001 |
| total | 1.285 |

## Model of errors and noise

The Python model (model/pipeline.py) converts sample by sample with the circuit's arithmetic. Each stage adds its
sampled noise to the input, compares it with ladder thresholds that carry drawn comparator offsets, and forms
the residue from its own Cs and Cf units, each with a drawn error, as the mean of the two half circuits'
((sum Cs + Cf) Vin - sum Cs_j d_j Vref) / Cf. The residue is scaled by 1/(1 + 1/T0) for the finite loop gain
and by the part of a step that a two-pole loop with the measured crossover and phase margin has covered after
the 94 ns of amplification, and the amplifying noise is added. The flash compares the stage-2 residue with its
own offsets, and dout is the logic's sum of ones counts.

The model bench (model/bench.py) takes every parameter from block simulations at the same corner and mismatch
sample: the ladder's thresholds with the board's reference, the MIM unit's capacitance and spread from 16
separate units, the comparators' offset spread from eight separate instances with one ramp each, T0, crossover
and margin of each MDAC's differential loop in its amplifying configuration, and the noise from .noise of the
sampling and amplifying configurations. Every noise figure is an estimate from .noise, because ngspice has no
periodic noise analysis. The model's SNDR comes from a 4096-point coherent sine at bin 2039, -1 dBFS. It is
compared with the transistors on the stage-1 residue at 14 inputs (plus and minus 0.49 V and 12 mV either side
of every threshold), at the D that the transistors' comparators chose, in a transient of stage 1 (extracted
mdac1) with stage 2 as its load.

The figures below come from the clean-clone CI run at commit 57cb7ac on 2026-12-22 (model, with block
simulations on the schematic cells and the extracted mdac1). The mismatch rows use three fixed-seed samples.

| Corner | T0 stage 1 / 2 (dB) | Crossover stage 1 (MHz) | Margin stage 1 (deg) | Sampled noise stage 1 (uV rms, estimate) | Amplify noise stage 1 (uV rms at its output, estimate) |
|---|---|---|---|---|---|
| tt | 61.5 / 60.3 | 13.6 | 70.9 | 81 | 543 |
| slow_hot | 60.9 / 59.8 | 11.1 | 73.7 | 89 | 610 |
| slow_cold | 61.6 / 60.8 | 10.3 | 71.1 | 69 | 411 |
| fast_hot | 58.1 / 56.5 | 17.0 | 70.5 | 97 | 745 |
| fast_low_hot | 55.8 / 54.1 | 15.6 | 71.0 | 97 | 739 |

In the mismatch samples the comparator offsets spread by 1.5 to 10.3 mV (stage) and 2.4 to 11.6 mV (flash), and
the MIM unit by 0.06 to 0.08%. The offset spread comes from six and eight instances, so it is a coarse estimate,
and without mismatch the 2 mV step of the trip ramp reads as a spread of about 1.1 mV at tt and the fast
corners (0 at the slow ones). Note that the flash's
spread exceeds its 5 mV budget in four of six samples and the model's SNDR still holds, because a flash offset
reaches the input divided by 16.

## Plots

Each plot is made by `make plots` from the run that its bottom line names.

![Spectrum of the sine near Nyquist at tt](sine_spectrum.png)

![Codes after each power-down release at tt](wakeup_codes.png)

![The model's DNL and INL from a slow ramp](model_linearity.png)

![mdac1 as drawn in Magic](mdac1.png)

The spectrum and wake-up plots come from the sine and wakeup runs at tt of the clean-clone CI run at commit
57cb7ac (extracted mdac1), drawn by `make plots` with PLOTS_RUN naming that run's folder. The wake-up plot shows
the first release, 30 ns into a cycle, and the 180 ns power-down pulse in cycle 14. The model's ramp uses the
parameters and draw of the first slow_hot mismatch sample of the same run, 16,384 noiseless samples from -0.52
to +0.52 V. The layout picture is drawn by KLayout
from build/layout/mdac1.gds (`make layout-png`).

## Changes from the original design

nailpipe carries to SKY130 the three-stage pipeline of "A 9-Bit, 200MS/s Low Power CMOS Pipeline ADC" (Manju
Devi, Arun Kumar P. Chavan and K. N. Muralidhara), which has three 3-bit stages built from a two-stage OTA and OTA
comparators on a split supply (its Section II, Table 2). Four things changed, each for a reason of this kit or of
this product.

- **One supply in place of a split one.** The original OTA runs between +1.8 V and -1.8 V (Table 2). The sensor
  hub has one 1.8 V rail, and SKY130's 1.8 V devices cannot take 3.6 V across them. Every node here lies between
  vss and vdd, the signals swing about a common mode of 0.9 V, and the input pair of the OTA and the mid-rail
  switches use lvt devices so that they still conduct at 1.71 V and -40 C.
- **A stage gain of 4 with one bit of redundancy in place of 8.** Three bits a stage with a gain of 8 need
  comparators accurate to a fraction of an LSB of that stage and an MDAC that settles to 9 bits with a feedback
  factor near 1/9. With 2.5 bits a stage, thresholds at plus and minus 1/8, 3/8 and 5/8 of Vref and a gain of 4,
  any comparator error up to Vref/8 (62.5 mV) keeps the residue inside the next stage's range, so the offsets of
  untrimmed comparators cost nothing, and the feedback factor of about 1/4 (0.11 with the OTA's own input
  capacitance) eases the OTA. The last four bits come from a 4-bit flash, and the logic adds the stages' ones
  counts with weights 32, 8 and 1.
- **StrongARM latched comparators in place of OTA comparators.** An OTA comparator draws its bias all the time,
  and the original's OTA alone takes about 2 mW (Table 4). A StrongARM latch draws current only while it decides,
  decides a 1 mV input within 3 ns, and is easily held in reset during power-down, which the 10 uA limit needs.
  Its offset is larger, and the redundancy above absorbs it.
- **Fully differential signals throughout.** At 1.8 V a single-ended residue would have half the swing, and the
  charge injection of the switches, the supply and substrate noise of 27 clocked latches and the reference
  kickback would appear as signal. Differential signals double the swing, cancel these to first order, and suit
  the double input pair of the comparators. The price is the common-mode feedback of each OTA.
