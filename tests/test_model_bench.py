"""Known-answer tests of the model bench's measurements, on signals and stand-in decks."""

import math
import re

import numpy as np
import pytest

from model import blocks, spice
from model.bench import amplify_time, sample_seed, BenchError
from model.measure import MeasureError, read_table
from standin import ROOT, clocked_comparator, run_deck
from test_ota_loop_bench import OTHERS, flat_mdac1, hierarchical_mdac2, two_pole_margin

BOLTZMANN = 1.380649e-23


# comparator trips

def test_trip_lies_between_the_last_low_and_the_first_high_input():
    inputs = np.arange(-5, 6) * 1e-3
    assert blocks.trip_point(inputs, (inputs > 1.5e-3).astype(int)) == pytest.approx(1.5e-3)
    assert blocks.trip_point(inputs, (inputs > -3.5e-3).astype(int)) == pytest.approx(-3.5e-3)


def test_trip_is_centred_in_a_dither_zone():
    inputs = np.arange(8) * 1e-3
    assert blocks.trip_point(inputs, [0, 0, 0, 1, 0, 1, 1, 1]) == pytest.approx(3.5e-3)
    assert blocks.trip_point(inputs, [0, 0, 1, 0, 1, 0, 1, 1]) == pytest.approx(3.5e-3)
    assert blocks.dither_width(inputs, [0, 0, 1, 0, 1, 0, 1, 1]) == pytest.approx(3e-3)
    assert blocks.dither_width(inputs, [0, 0, 0, 0, 1, 1, 1, 1]) == 0


@pytest.mark.parametrize("decided", [
    [1, 1, 1, 0, 0, 0],      # falling edge
    [1, 0, 0, 1, 1, 1],      # starts high
    [0, 0, 0, 1, 1, 0],      # ends low
    [0, 0, 0, 0, 0, 0],      # no trip inside the ramp
    [1, 1, 1, 1, 1, 1],
])
def test_trip_needs_low_then_high(decided):
    with pytest.raises(MeasureError):
        blocks.trip_point(np.arange(6) * 1e-3, decided)


def test_trip_needs_a_rising_ramp_of_equal_steps():
    with pytest.raises(MeasureError):
        blocks.trip_point(np.arange(6)[::-1] * 1e-3, [0, 0, 0, 1, 1, 1])
    with pytest.raises(MeasureError):
        blocks.trip_point(np.array([0, 1, 2, 4, 5, 6]) * 1e-3, [0, 0, 0, 1, 1, 1])


def test_undecided_outputs_fail():
    time = np.array([0, 1, 2, 3]) * 1e-9
    with pytest.raises(MeasureError):
        blocks.decisions(time, np.array([0, 1.8, 0.9, 0.9]), np.array([1.8, 0, 0.9, 0.9]), 1.8, time)
    assert list(blocks.decisions(time[:2], np.array([0, 1.8]), np.array([1.8, 0]), 1.8, time[:2])) == [0, 1]


def clocked_table(offsets, period=25e-9, first_edge=12.6e-9, clocks=40, span=40e-3, vdd=1.8):
    """A table as the comparator deck writes it, for comparators that trip at the given ramp values."""
    step = 2 * span / clocks
    time = np.arange(0, (clocks + 5) * period, 0.25e-9)
    ramp = -span - 2 * step + (time - first_edge) * step / period
    ramp[time < first_edge] = -span - 2 * step
    table = {"time": time, "v(ramp)": ramp, "v(vdd)": np.full_like(time, vdd)}
    edges = first_edge + period * np.arange(clocks + 5)
    for name, offset in offsets.items():
        high = np.zeros_like(time)
        for edge in edges:
            value = np.interp(edge, time, ramp)
            high[time >= edge] = 1.0 if value > offset else 0.0
        table[f"v({name}p)"] = vdd * high
        table[f"v({name}n)"] = vdd * (1 - high)
    return table


def test_ramp_trips_recover_known_offsets_within_half_a_step():
    offsets = {"s1": 3.2e-3, "s2": -7.9e-3, "f1": 0.4e-3}
    trips, dither = blocks.ramp_trips(clocked_table(offsets), offsets, 25e-9, 12.6e-9, 40)
    for name, offset in offsets.items():
        assert trips[name] == pytest.approx(offset, abs=1e-3)
        assert dither[name] == 0


def test_ramp_trips_fail_for_an_offset_outside_the_ramp():
    with pytest.raises(MeasureError):
        blocks.ramp_trips(clocked_table({"s1": 55e-3}), ["s1"], 25e-9, 12.6e-9, 40)


def test_ramp_trips_fail_on_a_missing_output():
    with pytest.raises(MeasureError):
        blocks.ramp_trips(clocked_table({"s1": 1e-3}), ["s1", "s2"], 25e-9, 12.6e-9, 40)


def test_spread_is_the_sample_standard_deviation():
    assert blocks.spread([1e-3, -1e-3, 3e-3, -3e-3]) == pytest.approx(math.sqrt(20e-6 / 3))
    assert blocks.spread([2e-3, -2e-3, 6e-3, -6e-3]) == pytest.approx(2 * math.sqrt(20e-6 / 3))
    with pytest.raises(MeasureError):
        blocks.spread([1e-3, 2e-3])


def offset_comparator():
    """Stand-in whose trip lies 2 mV + 0.02 (refp - 0.9 V) above refp - refn, 2 mV + 0.625 k mV."""
    return clocked_comparator("(v(inp) - v(inn)) - (v(refp) - v(refn)) - 2m - 0.02 * (v(refp) - 0.9)")


def test_comparator_deck_finds_each_instance_trip(tmp_path):
    from model.bench import (COMPARATOR_CLOCKS, COMPARATOR_FIRST_EDGE, COMPARATOR_PERIOD, FLASH_INSTANCES,
                             STAGE_INSTANCES)
    run_deck(tmp_path, "model/comparators.sp", offset_comparator())
    trips, _ = blocks.ramp_trips(read_table(tmp_path / "trips.txt"), FLASH_INSTANCES, COMPARATOR_PERIOD,
                                 COMPARATOR_FIRST_EDGE, COMPARATOR_CLOCKS)
    deck = (ROOT / "benches/model/comparators.sp").read_text()
    ks = {line.split()[0][1:]: int(line.split("k=")[1]) for line in deck.splitlines()
          if "trip_cell k=" in line and line.startswith("x")}
    for name in FLASH_INSTANCES:
        assert trips[name] == pytest.approx(2e-3 + 0.02 * ks[name] * 0.03125, abs=1.05e-3), name
    expected = np.std([0.02 * ks[name] * 0.03125 for name in FLASH_INSTANCES], ddof=1)
    assert blocks.spread(trips[name] for name in FLASH_INSTANCES) == pytest.approx(expected, abs=0.3e-3)


# capacitance and the units

def test_capacitance_from_a_capacitor_current():
    omega = 2 * math.pi * 1e6
    assert blocks.capacitance(0, -omega * 200e-15, 1e6) == pytest.approx(200e-15)
    assert blocks.capacitance(0, -omega * 100e-15, 1e6) == pytest.approx(100e-15)


@pytest.mark.parametrize("current", [(0, 1.2e-6), (1e-3, 0), (1e-7, -1.2e-6)])
def test_capacitance_refuses_other_currents(current):
    with pytest.raises(MeasureError):
        blocks.capacitance(*current, 1e6)


def stand_in_ladder(ohms=250):
    taps = " ".join(f"tap{n}" for n in range(17))
    body = "\n".join(f"r{n} tap{n - 1} tap{n} {ohms}" for n in range(1, 17))
    return (f".subckt ladder vrefp vrefn {taps} pd pdb vdd vss\nrtop vrefp tap16 {ohms}\n{body}\n"
            f"rbottom tap0 vrefn {ohms}\n.ends ladder\n")


def test_passives_deck_reads_the_kit_unit_and_the_ladder(tmp_path):
    figures = run_deck(tmp_path, "model/passives.sp",
                       ".param unit1_w=9.81 unit1_l=9.81 unit2_w=4.85 unit2_l=9.85\n" + stand_in_ladder())
    # the kit's unit is 2 fF/um2 over the drawn size grown by 0.15 um, without mismatch at tt
    for unit, area in (("a", 9.96 * 9.96), ("b", 5.0 * 10.0)):
        for n in range(1, 17):
            c = blocks.capacitance(figures[f"unit_re_{unit}{n}"], figures[f"unit_im_{unit}{n}"], 1e6)
            assert c == pytest.approx(2e-15 * area, rel=1e-3)

    # 18 equal resistors from 1.15 V to 0.65 V behind 2 ohm at each pin
    taps = [figures[f"tap_v{n}"] for n in range(17)]
    span = 0.5 * 18 * 250 / (18 * 250 + 4)
    assert figures["vref_v"] == pytest.approx(span, abs=1e-6)
    found = blocks.thresholds(taps)
    assert found["flash"][14] == pytest.approx(14 / 18 * span, abs=5e-6)
    assert found["stage1"][0] == pytest.approx(-10 / 18 * span, abs=5e-6)


def test_thresholds_from_ideal_taps():
    taps = 0.65 + np.arange(17) * 0.5 / 16
    found = blocks.thresholds(taps)
    assert found["stage1"] == pytest.approx([-0.3125, -0.1875, -0.0625, 0.0625, 0.1875, 0.3125])
    assert found["flash"] == pytest.approx(list(np.arange(-7, 8) * 0.0625))
    with pytest.raises(MeasureError):
        blocks.thresholds(taps[::-1])
    with pytest.raises(MeasureError):
        blocks.thresholds(taps[:16])


MDAC_TEXT = """.subckt mdac9 inp inn outp outn
xa sump bot0p sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xb sump bot1p sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xc sump bot2p sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
X4 botfp sump sky130_fd_pr__cap_mim_m3_1 l=6.88 w=6.88
xe sumn bot0n sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xf sumn bot1n sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xg sumn bot2n sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xh sumn botfn sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xcc outp z1 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mf=1 m=1
.ends mdac9
"""


def test_units_are_read_from_the_summing_nodes():
    assert blocks.mim_units(MDAC_TEXT, "mdac9") == (6.88, 6.88)
    assert blocks.mim_units((ROOT / "spice/mdac2.sp").read_text(), "mdac2") == (6.88, 6.88)
    with pytest.raises(MeasureError):
        blocks.mim_units(MDAC_TEXT.replace("xh sumn", "xh vss"), "mdac9")
    with pytest.raises(MeasureError):
        blocks.mim_units(MDAC_TEXT.replace("xg sumn bot2n sky130_fd_pr__cap_mim_m3_1 w=6.88",
                                           "xg sumn bot2n sky130_fd_pr__cap_mim_m3_1 w=0.688"), "mdac9")
    with pytest.raises(MeasureError):
        blocks.mim_units(MDAC_TEXT, "mdac1")


# noise

def test_integrated_one_pole_noise():
    pole = 1e8
    frequency = np.logspace(3, 11, 8 * 20 + 1)
    density = np.sqrt(1e-16 / (1 + (frequency / pole) ** 2))
    exact = math.sqrt(1e-16 * pole * (math.atan(1e11 / pole) - math.atan(1e3 / pole)))
    assert blocks.integrated_rms(frequency, density) == pytest.approx(exact, rel=0.01)
    assert blocks.integrated_rms(frequency, 2 * density) == pytest.approx(2 * exact, rel=0.01)


def test_integrated_noise_of_an_rc_is_kt_over_c():
    r, c, kelvin = 1e3, 1e-12, 300.15
    frequency = np.logspace(3, 12, 9 * 20 + 1)
    density = np.sqrt(4 * BOLTZMANN * kelvin * r / (1 + (2 * math.pi * frequency * r * c) ** 2))
    assert blocks.integrated_rms(frequency, density) == pytest.approx(math.sqrt(BOLTZMANN * kelvin / c), rel=0.01)


@pytest.mark.parametrize("frequency, density", [
    ([1e3, 1e4, 1e4], [1e-9, 1e-9, 1e-9]),
    ([1e3, 1e4], [1e-9, -1e-9]),
    ([1e3, 1e4], [1e-9, float("nan")]),
    ([1e3], [1e-9]),
])
def test_integrated_noise_refuses_a_garbled_spectrum(frequency, density):
    with pytest.raises(MeasureError):
        blocks.integrated_rms(frequency, density)


def test_noise_table_without_its_spectrum_fails(tmp_path):
    (tmp_path / "n.txt").write_text("frequency v(x)\n1e3 1e-9\n1e4 1e-9\n")
    with pytest.raises(MeasureError):
        blocks.noise_spectrum(read_table(tmp_path / "n.txt"))
    (tmp_path / "g.txt").write_text("frequency onoise_spectrum\n1e3 1e-9\n1e4 garbage\n")
    with pytest.raises(MeasureError):
        read_table(tmp_path / "g.txt")


def rc_mdac(name, unit, switch):
    """MDAC stand-in in its sampling phase: every unit behind its own switch resistance, top plates on vcmi."""
    lines = [f".subckt {name} inp inn outp outn ps psb pse pseb pa pab hi0 lo0 hi1 lo1 hi2 lo2",
             "+ vrefp vrefn vcmi vcmo vcas ibias pre preb vdd vss"]
    for side in "pn":
        for plate in ("0", "1", "2", "f"):
            lines.append(f"rs{plate}{side} in{side} bot{plate}{side} {switch}")
            lines.append(f"c{plate}{side} bot{plate}{side} sum{side} {unit}")
        lines.append(f"rt{side} sum{side} vcmi {switch}")
    lines.append(f"ro1 outp vss 1meg\nro2 outn vss 1meg\n.ends {name}")
    return "\n".join(lines) + "\n"


def test_sampled_noise_of_rc_units(tmp_path):
    # four independent units a side, each with kT/C: the mean over a side has kT/4C, and p less n kT/2C
    cells = rc_mdac("mdac1", "200f", 300) + rc_mdac("mdac2", "100f", 600) + OTHERS
    run_deck(tmp_path, "model/sample_noise.sp", cells, drop_includes=True)
    kt = BOLTZMANN * 300.15
    for stage, unit in ((1, 200e-15), (2, 100e-15)):
        rms = blocks.integrated_rms(*blocks.noise_spectrum(read_table(tmp_path / f"sample{stage}.txt")))
        assert rms == pytest.approx(math.sqrt(kt / (2 * unit)), rel=0.03)


def test_loop_deck_reads_both_loops_and_their_amplify_noise(tmp_path):
    from model.bench import loop_deck
    combined = tmp_path / "loop.sp"
    combined.write_text(loop_deck())
    figures = run_deck(tmp_path, combined, flat_mdac1() + hierarchical_mdac2() + OTHERS, drop_includes=True)
    gain, crossover, margin = blocks.loop(figures, "mdac1")
    assert gain == pytest.approx(20 * math.log10(250), abs=0.5)
    assert margin == pytest.approx(two_pole_margin(2.34e-12), abs=1.5)
    assert blocks.loop(figures, "mdac2")[2] == pytest.approx(two_pole_margin(1.44e-12), abs=1.5)
    for stage in (1, 2):
        frequency, density = blocks.noise_spectrum(read_table(tmp_path / f"amplify{stage}.txt"))
        assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(1e10)
        assert blocks.integrated_rms(frequency, density) > 0


# loop figures

@pytest.mark.parametrize("change", [
    {"loop_gain_mdac1_db": 15.0},
    {"phase_1khz_dm_mdac1_deg": 178.0},
    {"phase_fc_dm_mdac1_deg": 20.0},
    {"fc_dm_mdac1_mhz": float("nan")},
])
def test_loop_refuses_a_void_loop(change):
    figures = {"loop_gain_mdac1_db": 60.0, "phase_1khz_dm_mdac1_deg": -0.5, "fc_dm_mdac1_mhz": 80.0,
               "phase_fc_dm_mdac1_deg": -112.0}
    assert blocks.loop(figures, "mdac1") == pytest.approx((60.0, 80e6, 68.0))
    figures.update(change)
    with pytest.raises(MeasureError):
        blocks.loop(figures, "mdac1")


def test_missing_figure_fails():
    with pytest.raises(MeasureError):
        blocks.loop({}, "mdac1")


# residue against the model

def residue_table(vins, codes, residues, period=200e-9, first=2, vdd=1.8, undecided_cycle=None):
    time = np.arange(0, (first + len(vins) + 0.5) * period, 1e-9)
    table = {"time": time, "v(vdd)": np.full_like(time, vdd)}
    cycle = np.floor(time / period).astype(int) - first
    index = np.clip(cycle, 0, len(vins) - 1)
    table["v(diff)"] = np.asarray(vins)[index]
    table["v(res1p)"] = 0.9 + np.asarray(residues)[index] / 2
    table["v(res1n)"] = 0.9 - np.asarray(residues)[index] / 2
    for n in range(6):
        level = vdd * (np.asarray(codes)[index] + 3 > n)
        if undecided_cycle is not None and n == 2:
            level = np.where(cycle == undecided_cycle, vdd / 2, level)
        table[f"v(t{n})"] = level
    return table


def test_residue_levels_read_input_residue_and_code():
    vins = [-0.49, 0.0745, 0.49]
    codes = [-3, 1, 3]
    residues = [4 * v - d * 0.5 for v, d in zip(vins, codes)]
    vin, residue, d = blocks.residue_levels(residue_table(vins, codes, residues), 200e-9, 2, 3, 94e-9, 194e-9)
    assert vin == pytest.approx(vins)
    assert residue == pytest.approx(residues)
    assert list(d) == codes


def test_undecided_comparator_fails_the_residue_run():
    with pytest.raises(MeasureError):
        blocks.residue_levels(residue_table([0.1, 0.2], [1, 1], [0, 0], undecided_cycle=1), 200e-9, 2, 2,
                              94e-9, 194e-9)


def test_residue_run_that_ends_early_fails():
    with pytest.raises(MeasureError):
        blocks.residue_levels(residue_table([0.1, 0.2], [1, 1], [0, 0]), 200e-9, 2, 3, 94e-9, 194e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_difference_in_either_order(order):
    model = np.array([0.1, 0.2, 0.3])[::order]
    transistors = model + np.array([0.2e-3, -1.1e-3, 0.5e-3])[::order]
    worst, index = blocks.worst_difference(model, transistors)
    assert worst == pytest.approx(1.1e-3)
    assert transistors[index] - model[index] == pytest.approx(-1.1e-3)


@pytest.mark.parametrize("model, transistors", [([], []), ([0.1, 0.2], [0.1]), ([0.1], [float("nan")])])
def test_worst_difference_refuses_garbled_residues(model, transistors):
    with pytest.raises(MeasureError):
        blocks.worst_difference(model, transistors)


def bench_levels(margin=12e-3):
    thresholds = [-0.3125, -0.1875, -0.0625, 0.0625, 0.1875, 0.3125]
    return [-0.49, 0.49] + [t + s * margin for t in thresholds for s in (-1, 1)], thresholds


def test_levels_reach_both_ends_of_every_segment():
    levels, thresholds = bench_levels()
    assert blocks.covers_segments(levels, thresholds)
    assert not blocks.covers_segments(levels[1:], thresholds)
    assert not blocks.covers_segments([v for v in levels if v != 0.0625 + 12e-3], thresholds)
    assert not blocks.covers_segments(bench_levels(margin=40e-3)[0], thresholds)


def test_residue_deck_levels_reach_every_segment():
    deck = (ROOT / "benches/model/residue.sp").read_text()
    values = {"full": 0.49, "margin": 12e-3}
    levels = [eval(expression, {}, values) for expression in re.findall(r"^\.param level\d+=\{(.*)\}$", deck, re.M)]
    assert len(levels) == 15
    assert blocks.covers_segments(levels[1:], bench_levels()[1])


# seeds, timing and the simulator

def test_seed_of_a_nominal_run_and_of_a_sample():
    assert sample_seed("") is None
    assert sample_seed(" 3 ") == 3
    with pytest.raises(BenchError):
        sample_seed("three")


def test_amplify_time_follows_the_residue_deck_phases():
    # s2 rises at 100 ns (0.2 ns edge), s2e falls from 194 ns (0.2 ns edge): 94.0 ns between mid-edges
    assert amplify_time() == pytest.approx(94.0e-9, abs=1e-12)


def test_simulator_error_fails_the_run(tmp_path):
    (tmp_path / "bad.sp").write_text("* bad\nxmissing a b nosuchcell\n.tran 1n 10n\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.run((tmp_path / "bad.sp").read_text(), tmp_path / "run")
