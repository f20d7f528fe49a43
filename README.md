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
 clock_gate (kit cells) ── switch phases and comparator clocks, all off while en is low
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
| valid | output | dout holds a code of a sample taken after the wake-up settled |

## Results

Every figure below comes from ngspice at the specification's corners (tt 27 C 1.8 V; slow_hot ss 125 C 1.71 V;
slow_cold ss -40 C 1.71 V; fast_hot ff 125 C 1.89 V). mdac1 is drawn in Magic (doc/mdac1.png), and every bench
that contains stage 1 simulates its extracted netlist; every other block is its schematic. One run made the
figures of the first table: `signoff run signoff/nailpipe.toml -j 7` in a copy of the work tree at commit 6c48fb4
on 2026-12-21, every bench at every corner and mismatch sample, with the KLU solver. The Source column says which
netlist a row's figure comes from.

| Row | Limit | Source | tt | slow_hot | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| conversion_tt, SNDR of a 64-sample sine near Nyquist | at least 44 dB | extracted mdac1 | 47.69 | | | |
| speed_10msps (stretch), the same sine at 10 MS/s | at least 44 dB | extracted mdac1 | 48.57 | | | |
| dc_linearity, 16 DC levels against the end-point line | at most 1 LSB | extracted mdac1 | 0.467 | 0.467 | 0.467 | 0.467 |
| dc_linearity_mismatch, 5 mismatch samples at tt | at most 1 LSB | extracted mdac1 | 0.47, 0.47, 0.93, 0.67, 0.80 | | | |
| dc_end_codes, end codes against 4 and 251 | at most 6 LSB | extracted mdac1 | 0 | 0 | 0 | 0 |
| settling, stage-1 residue error | at most 2 mV | extracted mdac1 | 0.21 | 0.76 | 0.05 | 0.88 |
| pm_dm, OTA differential loop, worse of mdac1 and mdac2 | at least 55 deg | extracted mdac1 | 67.2 | 70.1 | 67.3 | 66.7 |
| pm_cm, OTA common-mode loop, worse of mdac1 and mdac2 | at least 55 deg | extracted mdac1 | 100.1 | 101.9 | 100.8 | 101.0 |
| wakeup, release to first good valid code | at most 2 us | extracted mdac1 | 1.37 | 1.37 | 1.37 | 1.37 |
| wakeup_code, settled code against the ideal one | at most 6 LSB | extracted mdac1 | 0 | 0 | 0 | 0 |
| wakeup_valid_codes, valid codes over 1 LSB off | 0 | extracted mdac1 | 0 | 0 | 0 | 0 |
| bias_startup, to within 2% of the final current | at most 1 us | schematic | 0.051 | 0.058 | 0.056 | 0.374 |
| pd_current, supply and reference current in power-down | at most 10 uA | extracted mdac1 | | | | 9.17 |
| power at 5 MS/s, control as kit cells | at most 7 mW | extracted mdac1 | 1.11 | | | |
| ota_loop_gain, mdac1 loop gain at 1 kHz | at least 60 dB | extracted mdac1 | 59.4 | 57.2 | 59.6 | 52.3 |
| settling_cm, stage-1 output common mode against vcm | at most 10 mV | extracted mdac1 | 8.1 | 16.8 | 7.7 | 17.0 |
| sampler_ron, worst over 0.65 to 1.15 V | at most 200 Ohm | schematic | 86.4 | 118.4 | 156.9 | 69.8 |
| comparator_threshold, k = +7 and -7, input pair at 0.9 V and 0.9 -+ 0.014 V | at most 5 mV | schematic | 28.7 | 29.6 | 29.0 | 28.4 |
| comparator_decision, 1 mV input | at most 3 ns | schematic | 1.42 | 2.04 | 2.10 | 1.21 |

Every row of the specification that this run judges is met at the four CI corners, but settling misses at the
crossing of fast transistors, 1.71 V and 125 C outside CI (2.49 mV, see below). ota_loop_gain misses at every corner but slow_cold,
settling_cm at the hot corners, and comparator_threshold in its shifted common-mode cases (0.27 to 1.09 mV with the
input pair at 0.9 V). pd_current meets its limit with 0.8 uA to spare. It read 3.86 uA at commit e4193a8, and a copy
of the bench with a sense source in each block's supply read 4.03 uA both before and after the wake-up change, so
most of the rise follows the state in which the operating point starts ten flash latches, some with internal nodes
above the supply (signoff/pending). The model, the logic's bench against the model and the OpenROAD flow
are not built yet, and their rows are open. `signoff/pending` lists every open item with its reason.

`signoff run signoff/mdac1.toml` judges mdac1 as drawn: zero DRC errors in the KLayout deck and in Magic's full
rules, an LVS match against spice/mdac1.sp and the leaf schematics, mdac1's own differential margin on its
extracted netlist (67.2, 70.1, 67.3 and 66.7 deg at tt, slow_hot, slow_cold and fast_hot), and the planted layout
fault caught by LVS (SIGNOFF PASS, 2026-12-21). Six corner crossings outside CI (`make crossings`) are recorded in
doc/design_notes.md, with their misses in signoff/pending.

ngspice runs the KLU solver here (`options = "klu"` under `[spice]`), except ota_loop, which asks for Sparse
because KLU finds no operating point with the extracted mdac1. In this run, with up to eight simulations sharing
the eight cores, the benches took these times: sine at tt 30 minutes and at 10 MS/s 29, dc_levels 10 to 11
minutes a run, comparator 8 to 12 minutes (three common modes), wakeup 4 to 6 minutes, power 4 minutes, settling
1.5 minutes, pd_current 1 minute, and ota_loop, bias_startup and sampler under a minute each. mdac1.toml takes
about 2 minutes. The extracted mdac1 made the sine at tt about 7 minutes longer than the schematic did, and the
whole run took 52 minutes. `.ci/run` on a clean clone of commit 0c4375e with an empty HOME took 60 minutes:
mdac1.toml 2 minutes, nailpipe's spec check 52 minutes, its planted fault 79 s, and the unit tests 5 minutes. Its
figures equal the ones above. The two sines set this time, which is twice the 30 minutes that CI aims at.

## Building and testing

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, xschem,
Icarus Verilog, Yosys, Magic, OpenROAD with its flow scripts under `$FLOW_HOME`, and the SKY130 kit under
`$PDK_ROOT`. KLayout writes the flow's GDS and draws the layout picture, and matplotlib draws the other plots.
The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending` with its reason.

| Command | What it does |
|---|---|
| `make sim` | builds the netlists and the logic, runs the whole ADC at the typical corner and prints its SNDR at 5 and 10 MS/s (about 30 minutes) |
| `make test` | runs `signoff run` on each configuration in `signoff/`, the logic testbenches and the unit tests |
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
