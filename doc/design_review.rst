Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, working concrete cases
through it. A second reading of the plan later added cases 14 to 16, and a review of the first landing, with the
leakage figures measured on single devices at ff, 125 C and 1.89 V, added cases 17 to 20. A review of the
second landing, measured in a scratch clone, and a review of the planned OTA change added cases 21 to 23, and a
review of the comparator and of CI's time added cases 24 to 27. Each row gives the
failing case, its severity, the fix taken and the run that covers it. A case whose run does not exist yet says
so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Codes of one sample read from three different samples: t1, t2 and t3 are valid in windows that do not
       all overlap, so a near-Nyquist pair (+0.2 V then -0.2 V) read at 400 ns gives 83 instead of 179.
     - Serious
     - t1 captured on p1 rising, t2 on p1 falling, t3 on the next p1 rising.
     - The logic's Icarus testbench, and the sine bench at tt (row conversion_tt), whose codes change every
       sample.
   * - 2
     - Mid-rail switches off at the slow corners (1.71 V, vin 0.9 V, both halves of a standard gate below
       threshold).
     - Serious
     - lvt transmission gates for every mid-rail switch.
     - sampler bench (row sampler_ron) at every corner.
   * - 3
     - Standard pfet stacks do not fit 1.71 V at slow_cold (OTA tail left with 10 to 40 mV, bias PMOS diode
       over NMOS diode needs about 2.0 V).
     - Serious
     - pfet_01v8_lvt for the OTA pair and the bias mirrors.
     - ota_loop and bias_startup at slow_cold.
   * - 4
     - Comparator reference pair cut off on the low taps (0.68 V) at slow_cold with standard devices.
     - Serious
     - nfet_01v8_lvt double input pair; flash offset sigma at most 5 mV.
     - comparator bench (rows comparator_threshold, comparator_decision) at slow_cold; dc_levels.
   * - 5
     - An OTA that just meets 55 degrees at 60 MHz leaves 7.9 mV after 93 ns; an open-loop idle OTA rails
       and must slew 0.95 V a side.
     - Serious
     - Differential loop designed for 65 degrees, error budget split 0.5 static, 0.5 ratio and coupling,
       1.0 dynamic; outputs shorted in the idle phase; shield in mdac1.
     - settling bench from the idle-phase state, every corner.
   * - 6
     - SC CMFB starts from an unknown state after power-down and needs about 11 refreshes.
     - Serious
     - CMFB capacitors held across vcmo and vcmfb in power-down and for the first enabled cycle; phases start
       once the bias has settled.
     - wakeup bench, started in power-down with the CMFB nodes set to a rail.
   * - 7
     - Power-down current left out the conversion control, whose clocked flops draw 4.6 to 6.6 uA at ff.
     - Serious
     - Logic clock gated by a kit clock-gate cell in power-down; counts formed before the delay registers;
       the synthesised control simulated as kit transistor cells.
     - pd_current at fast_hot and power at tt, both with the synthesised netlist.
   * - 8
     - DC levels on multiples of 8 LSB used only the middle flash comparator.
     - Serious
     - Levels at -123.75 + 16.5 k LSB, a quarter LSB from a transition, reaching eight flash comparators.
     - dc_levels bench.
   * - 9
     - CPU time off by a factor of 2 to 6.
     - Serious
     - One cycle timed first; one conversion per DC level; faults on short rows; long benches given
       minutes.
     - Run times recorded in the README. With the KLU solver a whole-ADC cycle costs about 25 s of a loaded
       core and the sine at tt takes 22 to 31 minutes on the schematic and 30 with the extracted mdac1. CI
       took 60 minutes on a clean clone of commit 0c4375e, twice the 30 minutes that it aims at, once every
       bench with stage 1 simulated the extracted mdac1.
   * - 10
     - valid ignored where pd is released in the cycle.
     - Minor
     - Count after the synchroniser; two release points in the wakeup bench; count set per clock rate.
     - wakeup bench (releases 30 ns and 190 ns into a cycle).
   * - 11
     - A 10 us supply ramp cannot meet 1 us from the ramp's start.
     - Minor
     - Measured from vdd crossing 1.71 V, with pd low during the ramp.
     - bias_startup bench.
   * - 12
     - Residues reach Vref in the end segments, not Vref/2.
     - Minor
     - Settling step and model use 0.5 V.
     - settling bench.
   * - 13
     - Flash offsets dominate the SNDR budget.
     - Minor
     - Flash offset sigma at most 5 mV.
     - comparator bench; the model is not built yet, so its SNDR row does not cover this yet.
   * - 14
     - valid stays high on wrong codes when pd rises mid-burst, and a pd pulse seen by no p1 edge is missed.
     - Serious
     - pd asynchronously clears the synchroniser, wake-up count, phase enable and valid; only its release is
       synchronised.
     - wakeup bench (a pulse from 10 to 190 ns of a cycle, figure bad_valid_codes, row wakeup_valid_codes);
       the logic's Icarus testbench (run-sleep-run and short pulse). The logic clears as it should, but the
       wakeup bench still finds codes flagged valid that drift after the pulse, so the row is open.
   * - 15
     - A converter whose output is stuck passes dc_levels (a flat line has no error) and wakeup (it compares
       with its own settled code).
     - Serious
     - dc_levels also reports the end codes' distance from 4 and 251 (row dc_end_codes); wakeup uses a
       non-zero input and reports its settled code's distance from the ideal one (row wakeup_code).
     - dc_levels and wakeup benches at every corner.
   * - 16
     - SC CMFB applied to the first-stage NMOS loads of a PMOS-input OTA is positive feedback.
     - Serious
     - CMFB applied to the second-stage PMOS loads; the first stage sets its own common mode.
     - ota_loop (pm_cm) at every corner.
   * - 17
     - A 73 dB OTA cannot give 60 dB of loop gain: ota_loop read 71.7 dB of OTA gain and 52.8 dB of loop gain
       at tt, a feedback factor of 0.11 instead of 0.23.
     - Serious
     - Cascodes on the pair's drains, lvt loads and drivers, vcmi raised to 0.37 vdd. Most of the missing
       feedback factor turned out to be the bench: the 0.2 fF output-to-summing-node estimate was a second
       feedback path that the injection in Cf left closed (design notes). The target is a project row on the
       loop gain, at least 60 dB.
     - ota_loop (row ota_loop_gain) and settling at every corner, on mdac1's extracted netlist. ota_loop now
       injects a current at each of the loop's two nodes, because the extracted plate fringe of Cf is a path
       that injection in Cf cannot open (design notes). The full signoff run of 2026-12-21 (commit 6c48fb4)
       reads 59.4, 57.2, 59.6 and 52.3 dB at tt, slow_hot, slow_cold and fast_hot, so the row is open at three
       corners; settling reads 0.05 to 0.88 mV.
   * - 18
     - The diode replica for vcmfb copies W/L and current but not the drain voltages, and leaves -62 to -80 mV
       of output common-mode error at fast_hot.
     - Serious
     - Each OTA has a replica of one driver unit and one load unit of its own output stage, whose drain a
       small amplifier holds at vcmo by moving vcmfb; the whole second-stage load is on the CMFB.
     - settling (row settling_cm, within 10 mV) at every corner, on mdac1's extracted netlist. The full
       signoff run of 2026-12-21 (commit 6c48fb4) reads -8.1, -16.8, -7.7 and -17.0 mV, so the row is open at
       the hot corners. What is left is dynamic: the output stage pulls the common mode down while it slews,
       and the 4 MHz common-mode loop has not removed it when stage 2 samples.
   * - 19
     - The wake-up count cannot shrink while the CMFB preset differs from the settled state, because each
       refresh only halves the error when Cs equals the sense capacitance.
     - Serious
     - The preset now equals the settled state (the replica of case 18), and Cs is twice the sense
       capacitance (four times until the sense capacitors grew for case 23). The preset ends on the edge that starts the phases, the phases start on the first gated
       clock edge after release, and valid rises with the fourth enabled sample (the third until the wake
       into a sine showed vcmi and the OTA's first-stage common mode unsettled at it).
     - wakeup bench with its short power-down pulse (rows wakeup and wakeup_valid_codes). The full signoff
       run of 2026-12-21 (commit 6c48fb4) reads 1.37 us at every corner with no code flagged valid over 1 LSB
       off.
   * - 20
     - The power-down current is not in the comparator tails: standard pfets held off in the comparators'
       and dac_units' logic leak 175 nA per um at fast_hot.
     - Serious
     - hvt pfets in the comparator's and the dac_unit's logic.
     - pd_current at fast_hot, and a copy of it with a sense source in each block's supply. The full signoff
       run of 2026-12-21 (commit 6c48fb4) reads 9.17 uA, against 3.86 uA at commit e4193a8; the rise follows
       the state in which the operating point leaves the flash latches, which is listed as open.
   * - 21
     - The OTA's output stage runs out of headroom with fast transistors at 1.71 V and 125 C: the 2/1 lvt loads
       ran at about 0.5 V of overdrive, the loop gain fell to 45.8 dB, the common-mode loop to 17.8 dB and
       settling read 2.46 mV.
     - Serious
     - The crossing is a fifth corner, fast_low_hot. The loads are 8/1 hvt units, eight a side with eight
       driver units, vcmi and vcas rose to 0.43 and 0.29 vdd, and the tail is twice as wide.
     - settling, ota_loop and every other row at fast_low_hot, on mdac1's extracted netlist. signoff sim at
       commit 9378d09 reads settling 0.50 mV, loop gain 55.8 dB, common-mode loop gain 27.8 dB, pm_dm 71.1 deg
       and pm_cm 109.0 deg there.
   * - 22
     - The bias generator's XMV, an lvt pfet with the supply across it in power-down, leaks about 1.9 uA at
       fast_hot, and XMD1 is the same device type.
     - Serious
     - Both are hvt, XMV twice as wide so that vcmi keeps its level. The OTA's output-stage loads, the last
       lvt pfets left off with a voltage across them, are hvt too (case 21).
     - pd_current at fast_hot. The bias generator's own power-down current falls from 1.52 uA to 11 nA (a copy
       of the bench with a sense source in its supply, commit 887a795), and signoff sim pd_current at commit
       9378d09 reads 6.80 uA; the spread from the flash latches' power-down state is listed as open.
   * - 23
     - Wider loads barely speed up the common-mode loop, because the sense divider 2Cm / (2Cm + C_ctl) falls
       as their gate capacitance on ctl rises.
     - Serious
     - The sense capacitors went from 192 to 392 fF; eight units a side of output stage keep the
       differential margin.
     - settling (row settling_cm) and ota_loop at every corner, on mdac1's extracted netlist. On the schematic
       at fast_low_hot the 8/1 loads alone left 11.1 mV, and 392 fF took it to 5.0 mV (design notes); signoff
       sim at commit 9378d09 reads 3.6 to 8.7 mV and pm_dm 70.6 to 73.7 deg at the five corners.
   * - 24
     - The output common-mode error meets the comparator's sensitivity to it. The k = +7 and -7 trips of the
       4-input StrongARM move by about twice the common-mode difference between the input pair and the taps,
       the comparator bench applied only 14 mV either side of 0.9 V, and no bench read stage 2's output common
       mode.
     - Serious
     - dc_levels prints each stage's output common mode at the sampling edges of its sixteen conversions
       (cm_stage1_mv, cm_stage2_mv), and the comparator bench drives its input pair at 0.9 V, 9 mV below it
       (stage 1's worst, from settling) and 4 mV below it (stage 2's worst, from dc_levels), at every corner.
       A switched-capacitor comparator that sees only the difference was tried three times (design notes), and
       none is in the design yet.
     - comparator bench (row comparator_threshold, listed as open). signoff sim at commit fa83626 reads 0.50 mV
       at 0.9 V, 18.5 mV with stage 1's error and 7.5 mV with stage 2's at tt, and 19.5 mV at fast_low_hot.
       dc_levels reads -4.7 and -1.3 mV at tt and -6.5 and -3.6 mV at fast_low_hot (commit fc72ae5).
   * - 25
     - The comparators' power-down state is not defined: the latches hold whatever the operating point left,
       and pd_current read 3.86 to 9.17 uA with the same netlist.
     - Serious
     - The comparator's first buffers are NANDs with pdb, so that power-down sets both inputs of its SR latch.
       pd_current prints the highest node voltage at the start of its window and each block's current from a
       sense resistor in its supply, and fails when a node starts more than 0.1 V above the supply.
     - pd_current at fast_hot. signoff sim at commit fa83626 reads 3.07 uA (7.00 uA before), with 0.016 uA left
       for the board's own sources, against 3.9 uA when undecided latches drew 3.4 mA at the operating point; a
       copy of that run with Sparse reads 3.13 uA. The highest node starts at 1.906 V, inside a flop of the
       control, 16 mV above the 1.89 V supply.
   * - 26
     - A switched-capacitor comparator of 30 transistors has no room for its SR latch, which the logic needs
       because it captures t1 and t3 on the p1 edge on which the precharge begins.
     - Serious
     - Every comparator tried keeps its SR latch and the equal buffers ahead of it (45 transistors in the
       switched-capacitor cell and in the present one). CI's time came from how the ADC is simulated: mdac1's
       extraction with parallel fingers merged (641 to 214 transistors), the clock gate drawn as transistors
       with the hd cells' devices (279 to 64 instances), and trtol 7 in the sine, which runs at tt alone.
     - A whole-ADC run at tt spends 60 s expanding its netlist, against 110 to 125 s before, and 8.7 s of
       analysis a converting cycle with trtol 7 (commit 3fa0da8), against 25 to 26 s with trtol 1 before (design
       notes); CI's own time is in the README.
   * - 27
     - A passive switched-capacitor front end divides the signal before the latch by C / (C + Cp), so the latch's
       offset reaches the input larger, and units big enough for the flash's 5 mV load each residue line.
     - Serious
     - The cell that was tried has one 150 fF unit on each gate of a W 16, L 0.5 pair (a = 0.7) and switches its
       bottom plates from the inputs to the taps, so only the pair's offset is divided. It is not adopted: the
       model's comparator deck read a flash offset sigma of 9.07 mV, most of it a shift that follows the sign of
       k, and its decision took 3.18 ns at tt. Resized, it met its decision time but read 7.01 mV and dc_linearity
       1.4 LSB, because the plates stay on the taps while the tail draws charge through unequal tap switches.
     - The model bench at slow_cold on that cell (design notes). Row comparator_threshold is listed as open.
