* nailpipe comparator threshold and decision time

.param ramp_on=1 decide_on=0
.param trip_a=0.4375 trip_b=-0.4375
.param span=100m step=4m period=50n
.param cm_in=0.9

* supply and clock at 20 MHz through 100 Ohm with 0.2 ns edges
vdd vdd 0 {vdd}
vclk clk_drive 0 pulse(0 {vdd} 10n 0.2n 0.2n 24.8n {period})
rclk clk_drive clk 100

* comparator a on k = +7, b on k = -7 (taps swapped)
xa inp_a inn_a tap15 tap1 clk outp_a outn_a vdd 0 comparator
xb inp_b inn_b tap1 tap15 clk outp_b outn_b vdd 0 comparator

* references from the ladder cell itself, fed like the board feeds the ADC
* (2 Ohm and 10 nF at each pin). The comparators hang on taps 15 and 1 the way
* the flash's k = +7 and -7 comparators do, so each tap shows its own impedance
* (about 250 Ohm at the ends of the string) and takes both kicks on one edge.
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
xladder vrefp vrefn tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16 pd pdb vdd 0 ladder

* inputs through 50 Ohm, the ADC's input source, which drives the stage-1
* comparators directly (the flash sits on the stage-2 OTA instead; the
* comparator holds its gates while it decides, so the trip hardly depends on
* the source): a ramp of 4 mV per clock over +-100 mV about the threshold, then
* one of 0.1 mV per clock over +-5 mV about the coarse trip, then steps of 1 mV
* overdrive about the fine trip. The flash sees the stage-2 OTA's output common
* mode, so the trip is also found with the input pair 14 mV either side of 0.9 V
* while the taps stay where they are.
.param t_ramp={2 * span / step * period}
.param t_step1=40n t_step2=90n
vcm cm 0 {cm_in}
vramp_pa cm rp_a pwl(0 {ramp_on * (-trip_a + span) / 2} {t_ramp} {ramp_on * (-trip_a - span) / 2})
vramp_na cm rn_a pwl(0 {ramp_on * (trip_a - span) / 2} {t_ramp} {ramp_on * (trip_a + span) / 2})
vramp_pb cm rp_b pwl(0 {ramp_on * (-trip_b + span) / 2} {t_ramp} {ramp_on * (-trip_b - span) / 2})
vramp_nb cm rn_b pwl(0 {ramp_on * (trip_b - span) / 2} {t_ramp} {ramp_on * (trip_b + span) / 2})
vstep_pa rp_a sp_a pwl(0 {decide_on * (-trip_a + 20m) / 2} {t_step1} {decide_on * (-trip_a + 20m) / 2}
+ {t_step1 + 0.1n} {decide_on * (-trip_a - 1m) / 2} {t_step2} {decide_on * (-trip_a - 1m) / 2}
+ {t_step2 + 0.1n} {decide_on * (-trip_a + 1m) / 2})
vstep_na rn_a sn_a pwl(0 {decide_on * (trip_a - 20m) / 2} {t_step1} {decide_on * (trip_a - 20m) / 2}
+ {t_step1 + 0.1n} {decide_on * (trip_a + 1m) / 2} {t_step2} {decide_on * (trip_a + 1m) / 2}
+ {t_step2 + 0.1n} {decide_on * (trip_a - 1m) / 2})
vstep_pb rp_b sp_b pwl(0 {decide_on * (-trip_b + 20m) / 2} {t_step1} {decide_on * (-trip_b + 20m) / 2}
+ {t_step1 + 0.1n} {decide_on * (-trip_b - 1m) / 2} {t_step2} {decide_on * (-trip_b - 1m) / 2}
+ {t_step2 + 0.1n} {decide_on * (-trip_b + 1m) / 2})
vstep_nb rn_b sn_b pwl(0 {decide_on * (trip_b - 20m) / 2} {t_step1} {decide_on * (trip_b - 20m) / 2}
+ {t_step1 + 0.1n} {decide_on * (trip_b + 1m) / 2} {t_step2} {decide_on * (trip_b + 1m) / 2}
+ {t_step2 + 0.1n} {decide_on * (trip_b - 1m) / 2})
rinp_a sp_a inp_a 50
rinn_a sn_a inn_a 50
rinp_b sp_b inp_b 50
rinn_b sn_b inn_b 50

* outputs load: inputs of a kit inv_1 (nfet 0.65 um, pfet 1 um)
.subckt gate_load a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
xlpa outp_a vdd 0 gate_load
xlna outn_a vdd 0 gate_load
xlpb outp_b vdd 0 gate_load
xlnb outn_b vdd 0 gate_load

.save v(clk) v(vdd) v(outp_a) v(outn_a) v(outp_b) v(outn_b) v(sp_a) v(sn_a) v(sp_b) v(sn_b)
.save v(tap15) v(tap1)

.control
* scalars that outlive a plot are kept as variables
set failed = 0
set threshold_error = 0

* coarse and fine ramps at each input common mode, each over 50 clocks or
* more; a trip lies between the input at the clock edge that flipped outp and
* the edge before it, and the worst case is the figure. The shifted cases are
* 0.9 V -+14 mV, the worst output common mode of the stage OTA in settling. At
* k = +-7 the trip moves by about twice the common-mode shift, so the shifted
* cases search +-200 mV.
foreach cm_case 0.9 0.886 0.914
  if $cm_case = 0.9
    set coarse_span = 100m
    set coarse_step = 4m
    set fine_span = 5m
    set fine_step = 0.1m
  else
    set coarse_span = 200m
    set coarse_step = 8m
    set fine_span = 6m
    set fine_step = 0.2m
  end
  foreach pass 0 1
    if $failed = 0
      if $pass = 0
        alterparam cm_in=$cm_case
        alterparam span=$coarse_span
        alterparam step=$coarse_step
        alterparam trip_a=0.4375
        alterparam trip_b=-0.4375
        set span_now = $coarse_span
        set step_now = $coarse_step
      else
        alterparam span=$fine_span
        alterparam step=$fine_step
        alterparam trip_a=$trip_a
        alterparam trip_b=$trip_b
        set span_now = $fine_span
        set step_now = $fine_step
      end
      reset
      let half_step = $step_now / 2
      let t_end = $span_now / half_step * 50n
      tran 20p $&t_end
      meas tran vsup find v(vdd) at=5n
      let taps = v(tap15) - v(tap1)
      meas tran tap_span find taps at=9n
      set tap_span = $&tap_span
      let half = vsup / 2
      set half = $&half
      let vd_a = v(sp_a) - v(sn_a)
      let vd_b = v(sp_b) - v(sn_b)
      * the first decision is left out: the taps and held gates start from
      * the operating point, and at a shifted common mode it came out high before the trip
      foreach dut a b
        let t_flip = -1
        meas tran t_flip when v(outp_$dut)=$half rise=1 td=60n
        meas tran low_before max v(outp_$dut) from=70n to=100n
        let t_after = t_flip + 5n
        meas tran high_after min v(outp_$dut) from=$&t_after to=$&t_end
        if t_flip < 0 or low_before > half or high_after < half
          echo error: comparator $dut did not flip once across ramp $pass at $cm_case V
          set failed = 1
        else
          let t_edge = 10.1n + 50n * floor((t_flip - 10.1n) / 50n)
          meas tran vd_edge find vd_$dut at=$&t_edge
          let trip_now = vd_edge - half_step
          set trip_$dut = $&trip_now
          echo ramp $pass at $cm_case V comparator $dut trip $&trip_now V at edge $&t_edge, taps $tap_span V
        end
      end
    end
  end
  if $failed = 0
    let case_error = max(abs($trip_a - $tap_span), abs($trip_b + $tap_span)) * 1e3
    echo input common mode $cm_case V: threshold error $&case_error mV
    let worst = max($threshold_error, case_error)
    set threshold_error = $&worst
    if $cm_case = 0.9
      set trip_a_mid = $trip_a
      set trip_b_mid = $trip_b

      * peak-to-peak kickback on the lower tap
      meas tran kick_max max v(tap1) from=100n to=$&t_end
      meas tran kick_min min v(tap1) from=100n to=$&t_end
      let kickback = (kick_max - kick_min) * 1e3
      set kickback = $&kickback
    end
  end
end

* decision time at 1 mV overdrive about each fine trip, rising then falling
if $failed = 0
  alterparam cm_in=0.9
  alterparam ramp_on=0
  alterparam decide_on=1
  alterparam trip_a=$trip_a_mid
  alterparam trip_b=$trip_b_mid
  reset
  tran 5p 150n
  meas tran t_up when v(clk)=$half rise=2
  meas tran t_down when v(clk)=$half rise=3
  let t_worst = 0
  foreach dut a b
    meas tran op_rise when v(outp_$dut)=$half rise=1 td=$&t_up
    meas tran on_fall when v(outn_$dut)=$half fall=1 td=$&t_up
    meas tran on_rise when v(outn_$dut)=$half rise=1 td=$&t_down
    meas tran op_fall when v(outp_$dut)=$half fall=1 td=$&t_down
    let rise = max(op_rise, on_fall) - t_up
    let fall = max(on_rise, op_fall) - t_down
    echo comparator $dut decides rising in $&rise s, falling in $&fall s
    if rise <= 0 or fall <= 0 or rise > 45n or fall > 45n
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
