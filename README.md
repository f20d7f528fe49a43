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

Every figure below comes from the schematic, simulated as transistors in ngspice at the specification's corners
(tt 27 C 1.8 V; slow_hot ss 125 C 1.71 V; slow_cold ss -40 C 1.71 V; fast_hot ff 125 C 1.89 V). mdac1 is drawn
in Magic (doc/mdac1.png) but its extracted netlist is not simulated yet, so the rows that the specification
judges after extraction are still judged on the schematic. One run made them all: `signoff run
signoff/nailpipe.toml` in a copy of the work tree on 2026-12-21, every bench at every corner and mismatch sample,
with the KLU solver.

| Row | Limit | tt | slow_hot | slow_cold | fast_hot |
|---|---|---|---|---|---|
| conversion_tt, SNDR of a 64-sample sine near Nyquist | at least 44 dB | 47.93 | | | |
| speed_10msps (stretch), the same sine at 10 MS/s | at least 44 dB | 47.69 | | | |
| dc_linearity, 16 DC levels against the end-point line | at most 1 LSB | 0.467 | 0.467 | 0.467 | 0.467 |
| dc_linearity_mismatch, 5 mismatch samples at tt | at most 1 LSB | 0.93, 0.67, 0.87, 0.67, 0.47 | | | |
| dc_end_codes, end codes against 4 and 251 | at most 6 LSB | 0 | 0 | 0 | 0 |
| settling, stage-1 residue error | at most 2 mV | 0.41 | 0.85 | 0.21 | 1.10 |
| pm_dm, OTA differential loop | at least 55 deg | 70.6 | 73.1 | 70.6 | 69.8 |
| pm_cm, OTA common-mode loop | at least 55 deg | 101.8 | 103.5 | 102.7 | 102.7 |
| wakeup, release to first good valid code | at most 2 us | 1.77 | 1.77 | 1.81 | 1.77 |
| wakeup_code, settled code against the ideal one | at most 6 LSB | 0 | 0 | 0 | 0 |
| wakeup_valid_codes, valid codes over 1 LSB off | 0 | 0 | 0 | 1 | 0 |
| bias_startup, to within 2% of the final current | at most 1 us | 0.051 | 0.058 | 0.056 | 0.374 |
| pd_current, supply and reference current in power-down | at most 10 uA | | | | 3.86 |
| power at 5 MS/s, control as kit cells | at most 7 mW | 1.10 | | | |
| ota_loop_gain, mdac1 loop gain at 1 kHz | at least 60 dB | 60.1 | 57.9 | 60.3 | 53.2 |
| settling_cm, stage-1 output common mode against vcm | at most 10 mV | 6.0 | 13.7 | 5.5 | 13.9 |
| sampler_ron, worst over 0.65 to 1.15 V | at most 200 Ohm | 86.5 | 118.5 | 157.1 | 69.9 |
| comparator_threshold, k = +7 and -7, input pair at 0.9 V and 0.9 -+ 0.014 V | at most 5 mV | 28.7 | 29.6 | 29.0 | 28.4 |
| comparator_decision, 1 mV input | at most 3 ns | 1.42 | 2.04 | 2.10 | 1.21 |

conversion_tt is met in CI. ota_loop_gain and settling_cm miss at the hot corners, wakeup_valid_codes at
slow_cold, and comparator_threshold misses in its shifted common-mode cases (0.27 to 1.09 mV with the input pair
at 0.9 V). The model, the logic's bench against the model and the OpenROAD flow are not built yet, and their rows
are open. `signoff/pending` lists every open item with its reason.

ngspice runs the KLU solver here (`options = "klu"` under `[spice]`). In this run, with up to nine simulations
sharing the eight cores, the benches took these times: sine at tt 23 minutes and at 10 MS/s 19, dc_levels 8 to 9 minutes a run, comparator 8 to 10 minutes
(three common modes), wakeup 6 minutes, power 4 minutes, settling 1.5 minutes, pd_current 1 minute, and
ota_loop, bias_startup and sampler under a minute each. The bench part of the run took 36 minutes. `.ci/run` on a clean clone of the committed
configuration (commit bd1f16f, empty HOME) took 46 minutes: signoff's spec check 40 minutes, the planted fault
47 s and the unit tests 5 minutes, with the comparator bench's known-answer runs most of those 5. Its figures
equal the ones above.

## Building and testing

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, xschem,
Icarus Verilog, Yosys and Magic (KLayout only for the layout picture), and the SKY130 kit under `$PDK_ROOT`.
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

`.ci/run` installs what the project uses and runs `make test` in a clean clone.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: sampler, ota, comparator, ladder, bias, dac_unit, clock_gate |
| spice/ | mdac1, mdac2, stage1, stage2, flash4, nailpipe, and the co-simulated conversion control |
| rtl/ | conversion control, its testbench and its d_cosim wrapper |
| flow/ | synthesis script and the netlist writer for the kit cells |
| benches/ | ngspice decks and their post scripts |
| model/ | measurements on the output codes (the model of errors and noise is not built yet) |
| signoff/ | configuration, the copy of the specification's limits, open items |
| layout/ | Magic Tcl script of mdac1 |
| doc/ | design review, design notes and the picture of the mdac1 layout |
| tests/ | unit tests and planted faults |
