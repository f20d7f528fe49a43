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
 bias (beta multiplier, start-up, pd) ── OTA currents, vcmi, vcmfb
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

RESULTS_TABLE

## Building and testing

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, xschem,
Icarus Verilog and Yosys, and the SKY130 kit under `$PDK_ROOT`. The last line that `signoff run` prints is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending` with its reason.

| Command | What it does |
|---|---|
| `make sim` | builds the netlists and the logic, runs the whole ADC at the typical corner and prints its codes and SNDR |
| `make test` | runs `signoff run` on each configuration in `signoff/`, the logic testbenches and the unit tests |
| `make logic-test` | the conversion control's self-checking Icarus testbench |
| `make synth` | maps the conversion control onto sky130_fd_sc_hd and writes it as SPICE |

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
| doc/ | design review and design notes |
| tests/ | unit tests and planted faults |
