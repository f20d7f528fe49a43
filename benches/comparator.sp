* nailpipe comparator threshold and decision time

* worst output common-mode error of each stage against vcm: stage 1 from settling (8.7 mV at
* fast_low_hot, extracted mdac1), stage 2 from dc_levels (3.62 mV at fast_low_hot)
.param cm_stage1=9m cm_stage2=4m

.param ramp_on=1 decide_on=0 trip_a=0 trip_b=0
.param span=30m step=1m period=50n

* supply and clock at 20 MHz through 100 Ohm with 0.2 ns edges
vdd vdd 0 {vdd}
vclk clk_drive 0 pulse(0 {vdd} 10n 0.2n 0.2n 24.8n {period})
rclk clk_drive clk 100

* references from the board, pdb held high
vrefp_src vrefp_s 0 1.15
rrefp vrefp_s vrefp 2
crefp vrefp 0 10n
vrefn_src vrefn_s 0 0.65
rrefn vrefn_s vrefn 2
crefn vrefn 0 10n
vpd pd_s 0 0
rpd pd_s pd 1k
vpdb pdb_s 0 {vdd}
rpdb pdb_s pdb 1k

* One ladder for each common-mode case, each with its k = +7 and k = -7 comparator on taps 15 and 1,
* as in the flash, where these two are the only comparators on those taps.
.subckt case_ladder vrefp vrefn tap15 tap1 pd pdb vdd vss
xladder vrefp vrefn tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16 pd pdb vdd vss ladder
.ends case_ladder
xladder1 vrefp vrefn tap15_1 tap1_1 pd pdb vdd 0 case_ladder
xladder2 vrefp vrefn tap15_2 tap1_2 pd pdb vdd 0 case_ladder
xladder3 vrefp vrefn tap15_3 tap1_3 pd pdb vdd 0 case_ladder

* a ladder with nothing on it gives the inputs the taps' static difference, without the kicks that the
* comparators put on their own taps
xladder_quiet vrefp vrefn tap15_q tap1_q pd pdb vdd 0 case_ladder

* a at k = +7, b at k = -7 (taps swapped); case 1 with the input pair at 0.9 V, cases 2 and 3 at the
* two stages' worst output common mode, while the taps stay where the ladder puts them
xa1 inp_a1 inn_a1 tap15_1 tap1_1 clk pdb outp_a1 outn_a1 vdd 0 comparator
xa2 inp_a2 inn_a2 tap15_2 tap1_2 clk pdb outp_a2 outn_a2 vdd 0 comparator
xa3 inp_a3 inn_a3 tap15_3 tap1_3 clk pdb outp_a3 outn_a3 vdd 0 comparator
xb1 inp_b1 inn_b1 tap1_1 tap15_1 clk pdb outp_b1 outn_b1 vdd 0 comparator
xb2 inp_b2 inn_b2 tap1_2 tap15_2 clk pdb outp_b2 outn_b2 vdd 0 comparator
xb3 inp_b3 inn_b3 tap1_3 tap15_3 clk pdb outp_b3 outn_b3 vdd 0 comparator

* Each input pair is driven through 50 Ohm to the quiet taps' difference plus drive_a or drive_b, so
* the ideal trip lies at a drive of zero. The threshold run ramps both drives by one step a
* clock over +-span, starting two clocks early so that the first decisions, made from the
* operating point, fall outside it. The decision run steps each drive to 1 mV either side of
* the trip that the ramp found, once the first edges are behind it.
.param t_start=10.1n
.param ramp_clocks={2 * span / step}
.param t_ramp={t_start + (ramp_clocks + 4) * period}
.param t_step1=40n t_step2=90n
vdrive_a drive_a 0 pwl(0 {ramp_on * (-span - 2 * step) + decide_on * (trip_a - 20m)}
+ {t_start} {ramp_on * (-span - 2 * step) + decide_on * (trip_a - 20m)}
+ {t_step1} {ramp_on * (-span - 2 * step + (t_step1 - t_start) / period * step) + decide_on * (trip_a - 20m)}
+ {t_step1 + 0.1n} {ramp_on * (-span - 2 * step + (t_step1 - t_start) / period * step) + decide_on * (trip_a + 1m)}
+ {t_step2} {ramp_on * (-span - 2 * step + (t_step2 - t_start) / period * step) + decide_on * (trip_a + 1m)}
+ {t_step2 + 0.1n} {ramp_on * (-span - 2 * step + (t_step2 - t_start) / period * step) + decide_on * (trip_a - 1m)}
+ {t_ramp} {ramp_on * (span + 2 * step) + decide_on * (trip_a - 1m)})
vdrive_b drive_b 0 pwl(0 {ramp_on * (-span - 2 * step) + decide_on * (trip_b - 20m)}
+ {t_start} {ramp_on * (-span - 2 * step) + decide_on * (trip_b - 20m)}
+ {t_step1} {ramp_on * (-span - 2 * step + (t_step1 - t_start) / period * step) + decide_on * (trip_b - 20m)}
+ {t_step1 + 0.1n} {ramp_on * (-span - 2 * step + (t_step1 - t_start) / period * step) + decide_on * (trip_b + 1m)}
+ {t_step2} {ramp_on * (-span - 2 * step + (t_step2 - t_start) / period * step) + decide_on * (trip_b + 1m)}
+ {t_step2 + 0.1n} {ramp_on * (-span - 2 * step + (t_step2 - t_start) / period * step) + decide_on * (trip_b - 1m)}
+ {t_ramp} {ramp_on * (span + 2 * step) + decide_on * (trip_b - 1m)})

.subckt input_pair inp inn tap_hi tap_lo drive vss cm=0.9
bp sp vss v = {cm} + 0.5 * (v(tap_hi) - v(tap_lo) + v(drive))
bn sn vss v = {cm} - 0.5 * (v(tap_hi) - v(tap_lo) + v(drive))
rp sp inp 50
rn sn inn 50
.ends input_pair
xia1 inp_a1 inn_a1 tap15_q tap1_q drive_a 0 input_pair cm=0.9
xia2 inp_a2 inn_a2 tap15_q tap1_q drive_a 0 input_pair cm={0.9 - cm_stage1}
xia3 inp_a3 inn_a3 tap15_q tap1_q drive_a 0 input_pair cm={0.9 - cm_stage2}
xib1 inp_b1 inn_b1 tap1_q tap15_q drive_b 0 input_pair cm=0.9
xib2 inp_b2 inn_b2 tap1_q tap15_q drive_b 0 input_pair cm={0.9 - cm_stage1}
xib3 inp_b3 inn_b3 tap1_q tap15_q drive_b 0 input_pair cm={0.9 - cm_stage2}

* outputs load: inputs of a kit inv_1 (nfet 0.65 um, pfet 1 um)
.subckt gate_load a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
xlpa1 outp_a1 vdd 0 gate_load
xlna1 outn_a1 vdd 0 gate_load
xlpa2 outp_a2 vdd 0 gate_load
xlna2 outn_a2 vdd 0 gate_load
xlpa3 outp_a3 vdd 0 gate_load
xlna3 outn_a3 vdd 0 gate_load
xlpb1 outp_b1 vdd 0 gate_load
xlnb1 outn_b1 vdd 0 gate_load
xlpb2 outp_b2 vdd 0 gate_load
xlnb2 outn_b2 vdd 0 gate_load
xlpb3 outp_b3 vdd 0 gate_load
xlnb3 outn_b3 vdd 0 gate_load

.save v(clk) v(vdd) v(drive_a) v(drive_b) v(tap1_1)
.save v(outp_a1) v(outn_a1) v(outp_a2) v(outp_a3) v(outp_b1) v(outn_b1) v(outp_b2) v(outp_b3)
.save v(inp_a1) v(inn_a1) v(inp_b1) v(inn_b1)

.control
set failed = 0
set threshold_error = 0

* ramp settings, copied into the netlist's parameters
let t_start = 10.1n
let period = 50n
let span = 30m
let step = 1m
alterparam span=$&span
alterparam step=$&step

* one ramp for all six. A comparator that dithers near its trip flips more than once, so its
* trip lies between the drive at the first edge that set outp and that at the last edge that
* cleared it, and the error of each is the farther end of that window from zero.
let t_end = t_start + (2 * span / step + 5) * period
reset
* A largest step of 0.5 ns left the latch to decide on integration error: a comparator 40 mV from
* its trip flipped at random. With 0.1 ns every decision follows the input.
tran 0.1n $&t_end 0 0.1n
meas tran vsup find v(vdd) at=5n
let half = vsup / 2
set half = $&half
let t_first = t_start + 3 * period - 5n
let t_last = t_first + 30n
let t_tail = t_end - 4 * period
foreach side a b
  foreach case 1 2 3
    set dut = $side$case
    let t_flip = -1
    let t_drop = -1
    meas tran t_flip when v(outp_$dut)=$half rise=1 td=$&t_first
    meas tran t_drop when v(outp_$dut)=$half fall=last td=$&t_first
    meas tran low_before max v(outp_$dut) from=$&t_first to=$&t_last
    meas tran high_after min v(outp_$dut) from=$&t_tail to=$&t_end
    if t_flip < 0 or low_before > half or high_after < half
      echo error: comparator $dut did not go from low to high across the ramp
      set failed = 1
    else
      let t_edge = t_start + period * floor((t_flip - t_start) / period)
      meas tran drive_high find v(drive_$side) at=$&t_edge
      let trip_high = drive_high - step / 2
      let trip_low = trip_high
      if t_drop > t_flip
        let t_edge = t_start + period * floor((t_drop - t_start) / period)
        meas tran drive_low find v(drive_$side) at=$&t_edge
        let trip_low = drive_low + step / 2
      end
      let trip_now = (trip_high + trip_low) / 2
      set trip_$dut = $&trip_now
      let error_now = max(abs(trip_high), abs(trip_low)) * 1e3
      let window = (trip_low - trip_high) * 1e3
      echo comparator $dut trips $&error_now mV from its taps at worst, over a window of $&window mV
      let worst = max($threshold_error, error_now)
      set threshold_error = $&worst
    end
  end
end

* peak-to-peak kick on the lower tap
if $failed = 0
  meas tran kick_max max v(tap1_1) from=$&t_first to=$&t_end
  meas tran kick_min min v(tap1_1) from=$&t_first to=$&t_end
  let kickback = (kick_max - kick_min) * 1e3
  set kickback = $&kickback
end

* decision time at 1 mV overdrive about the trips at 0.9 V, rising then falling
if $failed = 0
  alterparam ramp_on=0
  alterparam decide_on=1
  alterparam trip_a=$trip_a1
  alterparam trip_b=$trip_b1
  reset
  tran 5p 130n 0 50p
  meas tran t_up when v(clk)=$half rise=2
  meas tran t_down when v(clk)=$half rise=3
  let t_worst = 0
  foreach dut a1 b1
    let op_rise = -1
    let on_fall = -1
    let on_rise = -1
    let op_fall = -1
    meas tran op_rise when v(outp_$dut)=$half rise=1 td=$&t_up
    meas tran on_fall when v(outn_$dut)=$half fall=1 td=$&t_up
    meas tran on_rise when v(outn_$dut)=$half rise=1 td=$&t_down
    meas tran op_fall when v(outp_$dut)=$half fall=1 td=$&t_down
    let rise = max(op_rise, on_fall) - t_up
    let fall = max(on_rise, op_fall) - t_down
    echo comparator $dut decides rising in $&rise s, falling in $&fall s
    if op_rise < 0 or on_fall < 0 or on_rise < 0 or op_fall < 0 or rise > 45n or fall > 45n
      echo error: comparator $dut missed a decision at 1 mV overdrive
      set failed = 1
    end
    let t_worst = max(t_worst, max(rise, fall))
  end
end

if $failed = 0
  let t_decide = t_worst * 1e9
  echo threshold_error_mv = $threshold_error
  echo t_decide_ns = $&t_decide
  echo kickback_mv = $kickback
end
.endc
.end
