import numpy as np
import pytest

from model import measure


def quantise(volts):
    return np.clip(np.floor(volts / measure.LSB_V + 128), 0, 255).astype(int)


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def waveform(codes, valid, period=200e-9, step=5e-9, delay=20e-9, vdd=1.8):
    """Outputs that change delay after each cycle start, as ngspice would write them."""
    time = np.arange(0, len(codes) * period, step)
    cycle = np.minimum(((time - delay) // period).astype(int), len(codes) - 1)
    columns = {"time": time}
    for bit in range(8):
        level = np.where(cycle >= 0, (np.asarray(codes)[cycle] >> bit) & 1, 0)
        columns[f"v(dout{bit})"] = vdd * level
    columns["v(valid)"] = vdd * np.where(cycle >= 0, np.asarray(valid)[cycle], 0)
    return columns


# SNDR

def test_sndr_two_tones_known_ratio():
    n = np.arange(64)
    signal = np.sin(2 * np.pi * 29 * n / 64)
    spur = 0.01 * np.sin(2 * np.pi * 5 * n / 64)
    assert measure.sndr_db(signal + spur, 29) == pytest.approx(40.0, abs=1e-6)
    assert measure.sndr_db(signal + 2 * spur, 29) == pytest.approx(33.98, abs=0.01)


def test_sndr_ideal_8bit_near_theory():
    n = np.arange(4096)
    volts = 0.5 * 10 ** (-1 / 20) * np.sin(2 * np.pi * 1853 * n / 4096)
    assert measure.sndr_db(quantise(volts), 1853) == pytest.approx(48.9, abs=0.5)


def test_sndr_wrong_bin_reads_low():
    n = np.arange(64)
    codes = quantise(0.45 * np.sin(2 * np.pi * 29 * n / 64))
    assert measure.sndr_db(codes, 27) < 0


def test_sndr_rejects_short_or_empty():
    with pytest.raises(measure.MeasureError):
        measure.sndr_db([1, 2, 3], 1)
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(np.full(64, 128), 29)


# DC levels

def test_ideal_converter_reads_under_half_lsb():
    levels = measure.dc_levels_lsb()
    codes = quantise(levels * measure.LSB_V)
    assert list(codes[[0, -1]]) == [4, 251]
    assert measure.dc_max_error_lsb(levels, codes) == pytest.approx(0.4667, abs=1e-3)
    assert measure.dc_end_error_lsb(levels, codes) == 0


def test_missing_code_step_is_seen_in_both_directions():
    levels = measure.dc_levels_lsb()
    codes = quantise(levels * measure.LSB_V)
    up = codes.copy()
    up[7] += 2
    down = codes.copy()
    down[8] -= 2
    assert measure.dc_max_error_lsb(levels, up) > 1.5
    assert measure.dc_max_error_lsb(levels, down) > 1.5


def test_stuck_converter_fails_end_codes():
    levels = measure.dc_levels_lsb()
    stuck = np.full(16, 128)
    assert measure.dc_max_error_lsb(levels, stuck) == 0
    assert measure.dc_end_error_lsb(levels, stuck) == 124


def test_half_gain_fails_end_codes():
    levels = measure.dc_levels_lsb()
    codes = quantise(levels * measure.LSB_V / 2)
    assert measure.dc_end_error_lsb(levels, codes) > 60


def test_dc_rejects_mismatched_input():
    with pytest.raises(measure.MeasureError):
        measure.dc_max_error_lsb(measure.dc_levels_lsb(), [1, 2])


# sampling the outputs

def test_sample_codes_reads_each_cycle(tmp_path):
    codes = [0, 255, 170, 85, 1, 128]
    valid = [0, 0, 1, 1, 1, 1]
    path = tmp_path / "codes.txt"
    write_table(path, waveform(codes, valid))
    table = measure.read_table(path)
    times, read, flags, changed = measure.sample_codes(table, 200e-9, 150e-9, 1.8)
    assert list(read) == codes
    assert list(flags) == [bool(v) for v in valid]
    assert changed[2] == pytest.approx(420e-9, abs=6e-9)


def test_sample_codes_bit_order(tmp_path):
    path = tmp_path / "codes.txt"
    write_table(path, waveform([1, 128], [1, 1]))
    _, read, _, _ = measure.sample_codes(measure.read_table(path), 200e-9, 150e-9, 1.8)
    assert list(read) == [1, 128]


def test_read_table_missing_or_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt")
    path = tmp_path / "garbled.txt"
    path.write_text("time v(dout0)\n0 1.8\n1e-9 nan?\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)
    path.write_text("time v(dout0)\n0 1.8 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_sample_codes_missing_column(tmp_path):
    columns = waveform([3, 4], [1, 1])
    del columns["v(valid)"]
    path = tmp_path / "codes.txt"
    write_table(path, columns)
    with pytest.raises(measure.MeasureError):
        measure.sample_codes(measure.read_table(path), 200e-9, 150e-9, 1.8)


# common mode at the sampling edges

def common_mode_table(levels, between=0.02, period=200e-9, step=1e-9, vdd=1.8):
    """A clock that falls 94 ns into each cycle, and a pair whose common mode is levels[n] up to that edge."""
    time = np.arange(0, len(levels) * period, step)
    phase = time % period
    cycle = (time // period).astype(int)
    held = np.where(phase < 95e-9, np.asarray(levels)[cycle], between)
    return {"time": time, "v(clk)": vdd * (phase < 94e-9), "v(a)": 0.9 + held + 0.1, "v(b)": 0.9 + held - 0.1,
            "v(cm)": np.full(len(time), 0.9)}


def test_common_mode_at_edges_reads_the_held_level():
    table = common_mode_table([-0.008, 0.003, -0.005])
    read = measure.common_mode_at_edges(table, 1.8, "clk", "a", "b", "cm", 0, 1)
    assert read == pytest.approx([-0.008, 0.003, -0.005], abs=2e-4)
    assert measure.worst(read) == pytest.approx(-0.008, abs=2e-4)


def test_common_mode_at_edges_worst_in_either_order():
    for levels in ([0.004, -0.012], [-0.012, 0.004]):
        read = measure.common_mode_at_edges(common_mode_table(levels), 1.8, "clk", "a", "b", "cm", 0, 1)
        assert measure.worst(read) == pytest.approx(-0.012, abs=2e-4)


def test_common_mode_at_edges_window_and_swapped_edge():
    table = common_mode_table([0.001, -0.009, 0.002])
    inside = measure.common_mode_at_edges(table, 1.8, "clk", "a", "b", "cm", 200e-9, 400e-9)
    assert inside == pytest.approx([-0.009], abs=2e-4)
    # the level between edges is 20 mV: a rising-edge reading would return it
    assert abs(inside[0]) < 0.015


def test_common_mode_at_edges_rejects_missing_input():
    table = common_mode_table([0.001, 0.002])
    with pytest.raises(measure.MeasureError):
        measure.common_mode_at_edges(table, 1.8, "clk", "a", "absent", "cm", 0, 1)
    with pytest.raises(measure.MeasureError):
        measure.common_mode_at_edges(table, 1.8, "clk", "a", "b", "cm", 1, 2)
    table["v(a)"][5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.common_mode_at_edges(table, 1.8, "clk", "a", "b", "cm", 0, 1)


# wake-up

def test_wakeup_first_good_valid_code():
    settled_at = np.arange(10) * 200e-9 + 20e-9
    codes = np.array([0, 0, 0, 90, 100, 101, 100, 100, 100, 100])
    flags = np.array([0, 0, 0, 0, 1, 1, 1, 1, 1, 1], dtype=bool)
    assert measure.wakeup_time(100e-9, settled_at, codes, flags, 100) == pytest.approx(720e-9)


def test_wakeup_late_excursion_moves_time():
    settled_at = np.arange(10) * 200e-9
    codes = np.array([0, 100, 100, 100, 97, 100, 100, 100, 100, 100])
    flags = np.ones(10, dtype=bool)
    assert measure.wakeup_time(0, settled_at, codes, flags, 100) == pytest.approx(1000e-9)
    early = codes.copy()
    early[4] = 100
    early[2] = 97
    assert measure.wakeup_time(0, settled_at, early, flags, 100) == pytest.approx(600e-9)


def test_wakeup_never_valid_is_none():
    settled_at = np.arange(5) * 200e-9
    assert measure.wakeup_time(0, settled_at, np.full(5, 100), np.zeros(5, dtype=bool), 100) is None


def test_bad_valid_codes_counts_only_flagged():
    codes = np.array([3, 100, 50, 100])
    flags = np.array([0, 1, 1, 1], dtype=bool)
    assert measure.bad_valid_codes(codes, flags, 100) == 1


def test_clock_period_from_edges():
    time = np.arange(0, 2e-6, 1e-9)
    table = {"time": time, "v(p1)": 1.8 * ((time % 100e-9) < 45e-9)}
    assert measure.clock_period(table, 1.8) == pytest.approx(100e-9, abs=1.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.clock_period({"time": time, "v(p1)": np.zeros_like(time)}, 1.8)


def test_crossings_order():
    time = np.arange(0, 10e-9, 1e-9)
    pd = np.array([1.8, 1.8, 0, 0, 0, 1.8, 1.8, 0, 0, 0])
    rises, falls = measure.crossings({"time": time, "v(pd)": pd}, 1.8, "pd")
    assert rises == pytest.approx([5e-9])
    assert falls == pytest.approx([2e-9, 7e-9])


def test_bad_valid_codes_against_per_sample_reference():
    codes = np.array([100, 100, 50, 50])
    flags = np.ones(4, dtype=bool)
    assert measure.bad_valid_codes(codes, flags, np.array([100, 100, 50, 50])) == 0
    assert measure.bad_valid_codes(codes, flags, np.array([50, 50, 100, 100])) == 4


def test_last_valid_record_takes_the_final_unbroken_run():
    codes = np.arange(10)
    flags = np.array([1, 1, 0, 1, 1, 1, 1, 0, 1, 1], dtype=bool)
    assert list(measure.last_valid_record(codes, flags, 2)) == [8, 9]
    with pytest.raises(measure.MeasureError):
        measure.last_valid_record(codes, flags, 3)
    assert list(measure.last_valid_record(codes, np.ones(10, dtype=bool), 3)) == [7, 8, 9]


# ramp linearity

def ramp(count=256 * 64, transitions=None):
    volts = np.linspace(-0.52, 0.52, count)
    if transitions is None:
        return quantise(volts)
    return np.clip(np.searchsorted(transitions, volts, side="right"), 0, 255)


def ideal_transitions():
    return (np.arange(1, 256) - 128) * measure.LSB_V


def test_ramp_ideal_quantiser_is_linear():
    dnl, inl = measure.ramp_linearity(ramp())
    assert len(dnl) == 254 and len(inl) == 255
    assert np.max(np.abs(dnl)) < 0.02
    assert np.max(np.abs(inl)) < 0.02


@pytest.mark.parametrize("shift", [0.5, -0.5])
def test_ramp_moved_transition_both_ways(shift):
    transitions = ideal_transitions()
    transitions[99] += shift * measure.LSB_V   # between codes 99 and 100
    dnl, inl = measure.ramp_linearity(ramp(transitions=transitions))
    assert dnl[98] == pytest.approx(shift, abs=0.03)
    assert dnl[99] == pytest.approx(-shift, abs=0.03)
    assert measure.worst(inl) == pytest.approx(shift, abs=0.03)
    assert inl[99] == pytest.approx(shift, abs=0.03)


def test_ramp_missing_code_reads_minus_one():
    transitions = ideal_transitions()
    transitions[149] = transitions[150]
    dnl, _ = measure.ramp_linearity(ramp(transitions=transitions))
    assert dnl[149] == pytest.approx(-1.0, abs=0.02)
    assert dnl[148] == pytest.approx(1.0, abs=0.03)
    assert dnl[150] == pytest.approx(0.0, abs=0.03)


def test_ramp_half_gain_reads_large_error():
    codes = np.clip(np.floor(np.linspace(-0.52, 0.52, 256 * 64) / measure.LSB_V / 2 + 128), 0, 255).astype(int)
    with pytest.raises(measure.MeasureError):
        measure.ramp_linearity(codes)


def test_worst_picks_largest_magnitude_in_either_order():
    assert measure.worst([0.3, -0.8]) == -0.8
    assert measure.worst([-0.8, 0.3]) == -0.8
    assert measure.worst([0.8, -0.3]) == 0.8
    assert measure.worst([-0.3, 0.8]) == 0.8
    with pytest.raises(measure.MeasureError):
        measure.worst([])


def test_ramp_garbled_input_raises():
    codes = ramp()
    with pytest.raises(measure.MeasureError):
        measure.ramp_linearity([])
    with pytest.raises(measure.MeasureError):
        measure.ramp_linearity(np.append(codes, 256))
    with pytest.raises(measure.MeasureError):
        measure.ramp_linearity(np.append(codes.astype(float), 3.5))
    with pytest.raises(measure.MeasureError):
        measure.ramp_linearity(codes[codes > 0])
    with pytest.raises(measure.MeasureError):
        measure.ramp_linearity(np.arange(256))


# residue gain

def test_residue_gain_error_known_and_signed():
    vin = np.linspace(-0.12, 0.12, 25)
    d = np.zeros(25)
    ideal = 4 * vin
    assert measure.residue_gain_error(vin, d, ideal / (1 + 1 / 100), 0.5) == pytest.approx(-0.0099, abs=1e-6)
    assert measure.residue_gain_error(vin, d, 1.02 * ideal + 1e-3, 0.5) == pytest.approx(0.02, abs=1e-9)


def test_residue_gain_error_uses_d():
    vin = np.array([0.1, 0.2, 0.3, 0.4])
    d = np.array([0, 1, 2, 3])
    residue = 0.99 * (4 * vin - d * 0.5)
    assert measure.residue_gain_error(vin, d, residue, 0.5) == pytest.approx(-0.01, abs=1e-9)
    assert measure.residue_gain_error(vin, d, residue, 0.25) != pytest.approx(-0.01, abs=1e-3)


def test_residue_gain_error_garbled_raises():
    with pytest.raises(measure.MeasureError):
        measure.residue_gain_error([0.1, 0.2], [0], [0.4, 0.8], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.residue_gain_error([0.1, np.nan], [0, 0], [0.4, 0.8], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.residue_gain_error([0.1, 0.1], [0, 0], [0.4, 0.4], 0.5)


# settling

@pytest.mark.parametrize("tau", [10e-9, 20e-9])
def test_settling_time_constant_known(tau):
    time = np.linspace(0, 100e-9, 2001)
    rising = 0.5 * (1 - np.exp(-time / tau))
    assert measure.settling_time_constant(time, rising, final=0.5) == pytest.approx(tau, rel=1e-3)
    falling = 0.2 - 0.5 * (1 - np.exp(-time / tau))
    assert measure.settling_time_constant(time, falling, final=-0.3) == pytest.approx(tau, rel=1e-3)


def test_settling_time_constant_from_last_sample():
    time = np.linspace(0, 200e-9, 4001)
    value = 0.5 * (1 - np.exp(-time / 10e-9))
    assert measure.settling_time_constant(time, value) == pytest.approx(10e-9, rel=1e-3)


def test_settling_garbled_raises():
    time = np.linspace(0, 100e-9, 101)
    value = 0.5 * (1 - np.exp(-time / 10e-9))
    with pytest.raises(measure.MeasureError):
        measure.settling_time_constant(time[:-1], value)
    with pytest.raises(measure.MeasureError):
        measure.settling_time_constant(time, np.where(time > 50e-9, np.nan, value))
    with pytest.raises(measure.MeasureError):
        measure.settling_time_constant(time[::-1], value)
    with pytest.raises(measure.MeasureError):
        measure.settling_time_constant(time, np.full(101, 0.5))


# ideal quantiser at full scale

def test_sndr_ideal_8bit_full_scale():
    n = np.arange(4096)
    volts = 0.5 * (1 - 1e-6) * np.sin(2 * np.pi * 1853 * n / 4096)
    assert measure.sndr_db(quantise(volts), 1853) == pytest.approx(49.92, abs=0.2)
    assert measure.sndr_db(quantise(volts / 2), 1853) == pytest.approx(49.92 - 6.02, abs=0.3)


# first valid code against a sine fit

RATIO = 29 / 64


def wake_sine(count=24, first=6, amplitude=114.0, offset=127.5, phase=0.3):
    n = np.arange(count)
    codes = offset + amplitude * np.sin(2 * np.pi * RATIO * n + phase)
    flags = n >= first
    return codes, flags


def test_sine_fit_recovers_a_known_sine():
    n = np.arange(5, 20)
    codes = 127.5 + 100 * np.cos(2 * np.pi * RATIO * n - 1.1)
    fit = measure.sine_fit(n, codes, RATIO)
    assert fit(0)[0] == pytest.approx(127.5 + 100 * np.cos(-1.1), abs=1e-9)
    assert fit([30, 31]) == pytest.approx(127.5 + 100 * np.cos(2 * np.pi * RATIO * np.array([30, 31]) - 1.1))


@pytest.mark.parametrize("step", [1.5, -1.5, 3.0])
def test_first_valid_error_known_and_signed(step):
    codes, flags = wake_sine()
    codes[6] += step
    first, first_error, later_error = measure.first_valid_sine_errors(codes, flags, RATIO)
    assert first == 6
    assert first_error == pytest.approx(step, abs=1e-9)
    assert later_error == pytest.approx(0, abs=1e-9)


def test_ideal_quantiser_reads_under_one_lsb():
    n = np.arange(24)
    volts = 0.5 * 10 ** (-1 / 20) * np.sin(2 * np.pi * RATIO * n + 0.3)
    _, first_error, later_error = measure.first_valid_sine_errors(quantise(volts), n >= 9, RATIO)
    assert abs(first_error) < 0.8
    assert 0.3 < abs(later_error) < 0.8


def test_wrong_frequency_reads_large():
    codes, flags = wake_sine()
    _, first_error, later_error = measure.first_valid_sine_errors(codes, flags, 27 / 64)
    assert abs(later_error) > 10


@pytest.mark.parametrize("small, large", [(9, 15), (15, 9)])
def test_worst_later_code_in_either_order(small, large):
    codes, flags = wake_sine(count=64)
    codes[small] += 0.4
    codes[large] -= 2.0
    # the fit of 57 codes takes up about a tenth of an outlier
    _, _, later_error = measure.first_valid_sine_errors(codes, flags, RATIO)
    assert later_error == pytest.approx(-2.0, abs=0.15)


def test_first_valid_sine_garbled_input_fails():
    codes, flags = wake_sine()
    with pytest.raises(measure.MeasureError):
        measure.first_valid_sine_errors(codes, np.zeros_like(flags), RATIO)
    with pytest.raises(measure.MeasureError):
        measure.first_valid_sine_errors(codes[:10], flags[:10], RATIO)
    with pytest.raises(measure.MeasureError):
        measure.first_valid_sine_errors(codes, flags[:-1], RATIO)
    dropped = flags.copy()
    dropped[12] = False
    with pytest.raises(measure.MeasureError):
        measure.first_valid_sine_errors(codes, dropped, RATIO)
    broken = codes.copy()
    broken[15] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.first_valid_sine_errors(broken, flags, RATIO)
    for ratio in (0, 0.5, 0.7):
        with pytest.raises(measure.MeasureError):
            measure.first_valid_sine_errors(codes, flags, ratio)
