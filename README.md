# nailpipe

nailpipe is an 8-bit, 5 MS/s pipelined ADC for SKY130 at 1.8 V, meant for a sensor hub that sleeps between
bursts and must return a valid code within 2 us of waking. Two 2.5-bit stages resolve two bits each with one bit
of redundancy, and a 4-bit flash resolves the last four. Each stage samples on a MIM capacitor array, compares
its input with six StrongARM comparators and amplifies the residue by 4 in a flip-around MDAC around a
two-stage Miller OTA with switched-capacitor common-mode feedback. The signal path is fully differential and
runs from one supply. A SystemVerilog conversion control times the wake-up and adds the stage codes into one
word.

```
 vinp/vinn ──┬── stage1 (sampler, mdac1) ──┬── stage2 (sampler, mdac2) ──┬── flash4 (15 comparators)
             │                             │                             │
             └─ 6 comparators              └─ 6 comparators              │
                  │  ta[5:0]                    │  tb[5:0]               │  tf[14:0]
 ladder (16 x res_high_po, vrefp..vrefn) ── thresholds to all 27 comparators
 bias (beta multiplier, start-up, pd) ── OTA currents, vcmi, cascode gate vcas
 clock_gate (hd cell sizes) ── switch phases and comparator clocks, all off while en is low
 conversion_control (SystemVerilog) ── en, CMFB preset, dout[7:0] = 32 ta + 8 tb + tf (ones counts), valid
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| vinp, vinn | input | differential input, 1 V differential full scale about vcm |
| vrefp, vrefn, vcm | input | reference 1.15 V and 0.65 V, common mode 0.9 V |
| p1, p1e, p2, p2e | input | non-overlapping phases with a 5 ns gap, p1e and p2e falling 1 ns early |
| pd | input | power-down, active high, asynchronous |
| rst_n | input | logic reset, active low |
| dout[7:0] | output | corrected code, two cycles after its sample |
| valid | output | dout holds a code of a sample taken after the wake-up settled (at 5 MS/s) |

## Results

The figures below come from the clean-clone CI run of commit 57cb7ac on 2026-12-22 (`CI=true bash .ci/run` with
an empty HOME), which ran `signoff run` on each configuration with the KLU solver, except where a `signoff sim`
run of a later commit is named. Its corners are tt (27 C, 1.8 V), slow_hot (ss, 125 C, 1.71 V), slow_cold (ss,
-40 C, 1.71 V), fast_hot (ff, 125 C, 1.89 V) and fast_low_hot (ff, 125 C, 1.71 V). mdac1 is drawn in Magic
(doc/mdac1.png), and every bench that contains stage 1 simulates its extracted netlist, since commit 3fa0da8 with
its parallel fingers merged; every other block is its schematic. doc/datasheet.md gives every row at every corner
with the netlist behind it, the plots and the power by block.

Every row of the specification is met at all five corners. A -1 dBFS sine near Nyquist, converted with pd low
from the start, reads 49.92 dB at tt over the last 64 of 74 codes (47.10 dB at 10 MS/s, a stretch row, lower for
an input closer to full scale), dc_linearity 0.467 LSB at every corner and 0.53 to 0.93 LSB in the five mismatch
samples, settling 0.19 to 1.19 mV after a rising full-scale step (-0.49 to +0.49 V), pm_dm 70.6 to 73.7 deg and
pm_cm 109.0 to 111.2 deg. At 5 MS/s the wake-up takes 1.57 us at every corner with no code flagged valid over
1 LSB off. At 10 MS/s valid rises before the wake-up has settled, so the first codes flagged valid after a wake
are off by several LSB and a wake at that rate fails. The ADC draws 1.28 mW at tt (1.286 mW in
signoff sim power at commit fa83626). With the comparator latches set from pdb, pd_current reads 3.07 uA at
fast_hot (signoff sim at commit fa83626; 7.00 uA before), and its highest node starts 16 mV above the supply. The
logic and flow rows run once, with no corner: Icarus has none, and the flow times the kit's slow Liberty view
(ss, -40 C, 1.60 V) and its fast one (ff, -40 C, 1.95 V) itself. Of the project's own rows, ota_loop_gain misses
at fast_hot and fast_low_hot (58.1 and 55.8 dB, 61.0 to 61.6 dB elsewhere), and comparator_threshold reads 18.5
to 19.5 mV with stage 1's output common-mode error applied (0.5 to 1.5 mV at 0.9 V; signoff sim comparator at
commit fa83626): the outer trips of the 4-input StrongARM move by about twice the common-mode difference.
settling_cm reads 3.6 to 8.7 mV, dc_levels reads each stage's output common mode at its sampling edges (-4.7 to
-6.5 mV for stage 1 and -1.3 to -3.6 mV for stage 2 at tt, fast_hot and fast_low_hot), and the first code flagged
valid after a wake into a sine near Nyquist lies 0.20 to 0.81 LSB from a fit of the later codes.
`signoff/pending` lists every open item with its reason, and nailpipe ends SIGNOFF OPEN.

`signoff run signoff/mdac1.toml` judges mdac1 as drawn: zero DRC errors in the KLayout deck and in Magic's full
rules, an LVS match against spice/mdac1.sp and the leaf schematics, the planted layout fault caught by LVS, and
mdac1's own margins at the five corners. It ends SIGNOFF PASS, also on the merged netlist. The corner crossings
outside CI (`make crossings`) are recorded in doc/design_notes.md, with their misses in signoff/pending.

Four planted faults are caught: ladder_segment_decimal (model_sndr), stage1_count_undelayed (logic_bench),
miller_cap_decimal (pm_dm) and, in mdac1.toml, unit_on_wrong_side (LVS). stage2_on_p1_rising, the stage-2 count
captured on p1 rising, is not caught: both edges of p1 lie inside t2's valid window, so every word stays the
same, and the flow stops on its hold violation instead of printing a figure. It stands in signoff/pending.

## Simulation time

ngspice runs the KLU solver here (`options = "klu"` under `[spice]`), except ota_loop and the model's loop and
comparator decks, which ask for Sparse. A whole-ADC run at tt spends about 60 s expanding its netlist and 8.7 s of
analysis on each converting cycle with trtol 7 (the dc_levels deck at commit 3fa0da8 cut to 3 and 9 cycles, alone
on a core), against 110 to 125 s and 25 to 26 s with trtol 1 before mdac1's fingers were merged and the clock gate
was drawn as transistors. The co-simulated control makes ngspice lower trtol to 1, and only the sine, which runs at
tt alone, raises it back to 7: at slow_cold dc_levels read 2.6 LSB with 7.

In the clean-clone CI run of commit b6f3026, stopped 29 minutes in, after dc_levels missed at slow_cold with
trtol 7, the benches took these minutes a run with eight simulations sharing the eight cores:

| Bench | tt | slow_hot | slow_cold | fast_hot | fast_low_hot | samples |
|---|---|---|---|---|---|---|
| sine (trtol 7) | 17.6 | | | | | |
| dc_levels (trtol 7) | 6.7 | 10.5 | 7.2 | 6.1 | 6.0 | 6.4 to 6.9 |
| wakeup | 10.2 | 9.5 | 10.7 | 9.8 | 9.4 | |
| model | 2.8 | 2.6 | 3.0 | 2.4 | 2.7 | 2.6 to 3.1 |
| settling | 2.5 | 2.5 | 2.5 | 2.8 | 2.7 | |
| ota_loop | 1.2 | 0.9 | 1.9 | 0.6 | 0.8 | |
| power | 5.4 | | | | | |
| pd_current | | | | 1.2 | | |
| bias_startup, sampler, logic | under 0.1 | | | | | |

The comparator bench takes 2.4 to 3.4 minutes a corner on its own (signoff sim at commits fa83626 and b6f3026),
and wakeup_sine took 5.5 to 6.8 minutes with trtol 7 and 9 to 10 with trtol 1. dc_levels with trtol 1 took 14 to
20 minutes a run in the CI run of commit 9d26d09 with the cores shared. CI took 85 minutes at commit 57cb7ac and
28 minutes (1,698 s) in the clean-clone run of commit 3bc8561 on eight cores with nothing else running, of which
nailpipe's rows took 23 minutes and its planted faults 4.

## Building and testing

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, xschem,
Icarus Verilog, Yosys, Magic, OpenROAD with its flow scripts under `$FLOW_HOME`, and the SKY130 kit under
`$PDK_ROOT`. KLayout writes the flow's GDS and draws the layout picture, and matplotlib draws the other plots.
The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending` with its reason.

| Command | What it does |
|---|---|
| `make sim` | builds the netlists and the logic, runs the whole ADC at the typical corner and prints its SNDR at 5 and 10 MS/s (about 30 minutes) |
| `make test` | runs `signoff run` on each configuration in `signoff/`, with `make unit-test` beside it, and prints the unit tests' log at the end |
| `make unit-test` | the logic testbenches and the unit tests (about 8 minutes) |
| `make logic-test` | the conversion control's self-checking Icarus testbench |
| `make synth` | maps the conversion control onto sky130_fd_sc_hd and writes it as SPICE |
| `make layout` | draws mdac1 in Magic from layout/mdac1.tcl and writes build/layout/mdac1.gds |
| `make layout-png` | redraws doc/mdac1.png, the picture of that layout, with KLayout |
| `make crossings` | runs each block's shortest bench at the five corner crossings outside CI (about an hour on two cores) |
| `make flow` | places and routes the conversion control in the stock OpenROAD flow on sky130hd and prints its violations and slacks (about 4 minutes) |
| `make plots` | runs the sine and wakeup benches at tt and redraws doc/sine_spectrum.png and doc/wakeup_codes.png from them (about 30 minutes) |
| `make power-split` | runs the power bench with a sense resistor in each block's supply and reference nodes and prints each block's power (about 10 minutes) |

`.ci/run` installs what the project uses and runs `make test` in a clean clone.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: sampler, ota, comparator, ladder, bias, dac_unit, clock_gate |
| spice/ | mdac1, mdac2, stage1, stage2, flash4, nailpipe, and the co-simulated conversion control |
| rtl/ | conversion control, its testbenches (its own reference, the model's vectors, reset) and its d_cosim wrapper |
| flow/ | synthesis script, the netlist writer for the kit cells, and the OpenROAD flow script with its constraints |
| benches/ | ngspice decks and their post scripts |
| model/ | the Python model of errors and noise, its bench, the logic's vectors, measurements on codes, and the datasheet plots |
| signoff/ | configurations (nailpipe, and mdac1 as drawn), the copy of the specification's limits, open items, the corner crossings |
| layout/ | Magic Tcl script of mdac1 |
| doc/ | datasheet, design review, design notes and plots |
| tests/ | unit tests, their cases and planted faults |
