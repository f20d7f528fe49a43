import copy
import json
import math

import numpy as np
import pytest

from model import measure
from model.pipeline import (ModelParams, ParamsError, Pipeline, loop_poles, step_error, thermometer,
                            unit_levels)

LSB = 1 / 256


def params_dict(loop_gain_db=60.0, crossover_hz=1e12, phase_margin_deg=90.0, amplify_s=93e-9,
                sample_noise=0.0, amplify_noise=0.0):
    """A params.json with exact thresholds, in the form the model bench writes it."""
    stage = [k * 0.5 / 8 for k in (-5, -3, -1, 1, 3, 5)]

    def stage_entry(name, unit):
        return {"name": name, "unit_cap_f": unit, "loop_gain_db": loop_gain_db, "crossover_hz": crossover_hz,
                "phase_margin_deg": phase_margin_deg, "amplify_s": amplify_s,
                "sample_noise_v_rms": sample_noise, "amplify_noise_v_rms": amplify_noise}

    return {
        "corner": "tt", "seed": 0, "vref_v": 0.5,
        "thresholds_v": {"stage1": stage, "stage2": list(stage), "flash": [k * 0.5 / 8 for k in range(-7, 8)]},
        "comparator_offset_sigma_v": {"stage": 0.008, "flash": 0.005},
        "cap_unit_sigma": 0.002,
        "stages": [stage_entry("stage1", 2e-13), stage_entry("stage2", 1e-13)],
    }


def ideal_code(vin):
    return np.clip(np.floor(np.asarray(vin) / LSB + 128), 0, 255).astype(int)


# ideal converter

def test_ideal_codes_at_every_code_centre():
    vin = (np.arange(256) + 0.5) * LSB - 0.5
    conversion = Pipeline(ModelParams.ideal()).convert(vin)
    assert list(conversion.dout) == list(range(256))


def test_ideal_codes_away_from_transitions():
    rng = np.random.default_rng(7)
    vin = rng.uniform(-0.55, 0.55, 5000)
    position = vin / LSB - np.round(vin / LSB)
    vin = vin[np.abs(position) > 1e-6]
    conversion = Pipeline(ModelParams.ideal()).convert(vin)
    assert np.array_equal(conversion.dout, ideal_code(vin))
    assert conversion.dout.min() == 0 and conversion.dout.max() == 255


def test_ideal_conversion_shapes_and_correction():
    vin = np.linspace(-0.49, 0.49, 101)
    conversion = Pipeline(ModelParams.ideal()).convert(vin)
    assert conversion.t1.shape == (101, 6) and conversion.t2.shape == (101, 6) and conversion.t3.shape == (101, 15)
    assert np.array_equal(conversion.dout, 32 * conversion.t1.sum(1) + 8 * conversion.t2.sum(1)
                          + conversion.t3.sum(1))
    d1 = conversion.t1.sum(1) - 3
    assert np.allclose(conversion.residue1, 4 * vin - d1 * 0.5, atol=1e-12)
    assert np.all(np.abs(conversion.residue1) <= 0.5 + 1e-12)


def test_ideal_full_scale_sine_sndr():
    n = np.arange(4096)
    vin = 0.5 * (1 - 1e-6) * np.sin(2 * np.pi * 1853 * n / 4096)
    codes = Pipeline(ModelParams.ideal()).convert(vin).dout
    assert measure.sndr_db(codes, 1853) == pytest.approx(6.02 * 8 + 1.76, abs=0.2)


# comparators and DAC units

def test_unit_pairs_comparators_symmetric_about_zero():
    # comparator k, lowest first: thresholds -5 -3 -1 +1 +3 +5 eighths
    code = np.array([[0, 0, 0, 1, 0, 0],    # bubble: +1/8 high alone
                     [1, 0, 0, 0, 0, 0],    # bubble: -5/8 high alone
                     [1, 1, 1, 1, 1, 1],
                     [0, 0, 0, 0, 0, 0]])
    assert unit_levels(code).tolist() == [[0, -1, -1], [-1, -1, 0], [1, 1, 1], [-1, -1, -1]]
    assert list(unit_levels(code).sum(1)) == list(code.sum(1) - 3)


def test_outer_unit_switches_between_d2_and_d3():
    pipe = Pipeline(ModelParams.ideal())
    pipe.unit_weight = np.array([[1.0, 1.0, 1.1], [1.0, 1.0, 1.0]])
    vin = np.array([0.3])
    step_outer = pipe.residue(0, vin, 3) - pipe.residue(0, vin, 2)
    step_inner = pipe.residue(0, vin, 1) - pipe.residue(0, vin, 0)
    assert step_outer[0] == pytest.approx(-1.1 * 0.5)
    assert step_inner[0] == pytest.approx(-1.0 * 0.5)
    # below zero the outer unit moves between D = -3 and -2
    step_low = pipe.residue(0, vin, -2) - pipe.residue(0, vin, -3)
    assert step_low[0] == pytest.approx(-1.1 * 0.5)


def test_bubble_gives_the_same_d_in_residue_and_code():
    pipe = Pipeline(ModelParams.ideal())
    # the -1/8 and +1/8 comparators cross, each just past the redundancy, so they bubble near zero
    pipe.thresholds[0] = pipe.thresholds[0] + np.array([0, 0, 0.064, -0.064, 0, 0])
    vin = np.array([-0.1, -0.01, -0.001, 0.0005, 0.001, 0.01, 0.1])
    conversion = pipe.convert(vin)
    assert [row.tolist() == [1, 1, 0, 1, 0, 0] for row in conversion.t1] == [False] * 2 + [True] * 3 + [False] * 2
    d1 = conversion.t1.sum(1) - 3
    assert np.allclose(conversion.residue1, 4 * vin - d1 * 0.5)
    assert np.array_equal(conversion.dout, ideal_code(vin))


def test_thermometer_counts_from_lowest():
    assert thermometer([0, 2, 6], 6).tolist() == [[0] * 6, [1, 1, 0, 0, 0, 0], [1] * 6]


def test_flash_offsets_move_codes_and_are_drawn_once():
    params = ModelParams.from_dict(params_dict())
    first, second = Pipeline(params, seed=3), Pipeline(params, seed=3)
    assert np.array_equal(first.flash_offsets, second.flash_offsets)
    assert np.array_equal(first.units, second.units)
    assert not np.array_equal(first.stage_offsets, Pipeline(params, seed=4).stage_offsets)
    nominal = Pipeline(params)
    assert not np.any(nominal.stage_offsets) and not np.any(nominal.flash_offsets)
    assert np.all(nominal.units == 1)
    assert 0.001 < np.std(first.flash_offsets) < 0.010


# amplifier errors

def test_residue_with_40db_loop_gain():
    params = ModelParams.from_dict(params_dict(loop_gain_db=40.0))
    pipe = Pipeline(params)
    vin = np.linspace(-0.1, 0.1, 41)
    error = measure.residue_gain_error(vin, np.zeros(41), pipe.residue(0, vin, 0), 0.5)
    assert error == pytest.approx(1 / (1 + 1 / 100) - 1, rel=1e-6)
    assert error == pytest.approx(-0.0099, abs=1e-5)


def test_single_pole_step_error_closed_form():
    # at 90 deg the second pole sits at T0 wc, so a large T0 leaves the single pole
    loop_gain, crossover = 1e6, 50e6
    wc = 2 * np.pi * crossover
    t = np.array([0.5, 1, 3, 6]) / wc
    expected = np.exp(-wc * t)
    assert step_error(t, loop_gain, crossover, 90.0) == pytest.approx(expected, rel=1e-4)
    assert not np.allclose(step_error(t, loop_gain, 2 * crossover, 90.0), expected, rtol=0.1)


def test_settled_residue_carries_static_and_dynamic_error():
    crossover, amplify = 10e6, 20e-9
    params = ModelParams.from_dict(params_dict(loop_gain_db=40.0, crossover_hz=crossover, amplify_s=amplify))
    residue = Pipeline(params).residue(0, np.array([0.1]), 0)[0]
    left = step_error(amplify, 100.0, crossover, 90.0)
    assert left == pytest.approx(math.exp(-2 * math.pi * crossover * amplify), rel=0.02)
    assert residue == pytest.approx(0.4 / (1 + 1 / 100) * (1 - left), rel=1e-9)


@pytest.mark.parametrize("margin", [45.0, 60.0, 75.0])
def test_loop_poles_give_the_loop_back(margin):
    loop_gain, crossover = 1000.0, 60e6
    p1, p2 = loop_poles(loop_gain, crossover, margin)
    assert p1 < p2
    s = 2j * np.pi * crossover
    loop = loop_gain / ((1 + s / p1) * (1 + s / p2))
    assert abs(loop) == pytest.approx(1, rel=1e-9)
    assert 180 + np.degrees(np.angle(loop)) == pytest.approx(margin, abs=1e-6)


def test_step_error_against_integrated_loop():
    loop_gain, crossover, margin = 1000.0, 60e6, 50.0
    p1, p2 = loop_poles(loop_gain, crossover, margin)
    wn2 = p1 * p2 * (1 + loop_gain)
    # y'' + (p1 + p2) y' + wn2 (y - 1) = 0 by fourth-order Runge-Kutta
    dt = 1e-12
    state = np.array([0.0, 0.0])

    def slope(x):
        return np.array([x[1], -(p1 + p2) * x[1] - wn2 * (x[0] - 1)])

    for _ in range(20000):
        k1 = slope(state)
        k2 = slope(state + dt / 2 * k1)
        k3 = slope(state + dt / 2 * k2)
        k4 = slope(state + dt * k3)
        state = state + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    assert step_error(20e-9, loop_gain, crossover, margin) == pytest.approx(1 - state[0], abs=1e-9)
    assert step_error(0.0, loop_gain, crossover, margin) == pytest.approx(1.0)
    # 50 deg rings: the error passes below zero before 20 ns
    assert np.min(step_error(np.linspace(0, 20e-9, 2001), loop_gain, crossover, margin)) < -0.05


def test_impossible_loop_raises():
    with pytest.raises(ValueError):
        loop_poles(1000.0, 60e6, 95.0)


# noise

def test_amplify_noise_rms():
    params = ModelParams.from_dict(params_dict(amplify_noise=1e-3))
    pipe = Pipeline(params)
    vin = np.full(4000, 0.01)
    quiet = pipe.convert(vin).residue1
    noisy = pipe.convert(vin, noise_seed=5).residue1
    assert np.std(noisy - quiet) == pytest.approx(1e-3, rel=0.05)
    assert np.array_equal(noisy, pipe.convert(vin, noise_seed=5).residue1)


def test_sample_noise_is_amplified_by_four():
    params = ModelParams.from_dict(params_dict(sample_noise=1e-4))
    pipe = Pipeline(params)
    vin = np.full(4000, 0.01)
    noise = pipe.convert(vin, noise_seed=5).residue1 - pipe.convert(vin).residue1
    assert np.std(noise) == pytest.approx(4 * 1e-4 / (1 + 1e-3), rel=0.05)


# parameters

def test_params_read_from_json_text():
    params = ModelParams.from_dict(json.loads(json.dumps(params_dict())))
    assert params.vref_v == 0.5
    assert params.stages[1].name == "stage2" and params.stages[1].unit_cap_f == 1e-13
    assert params.stages[0].loop_gain == pytest.approx(1000)


@pytest.mark.parametrize("path", [
    ("vref_v",), ("thresholds_v",), ("thresholds_v", "flash"), ("comparator_offset_sigma_v", "stage"),
    ("cap_unit_sigma",), ("stages",), ("stages", 0, "loop_gain_db"), ("stages", 1, "amplify_noise_v_rms")])
def test_params_missing_key_raises(path):
    data = params_dict()
    table = data
    for key in path[:-1]:
        table = table[key]
    del table[path[-1]]
    with pytest.raises(ParamsError):
        ModelParams.from_dict(data)


@pytest.mark.parametrize("garble", [
    lambda d: d.__setitem__("vref_v", "0.5"),
    lambda d: d["stages"][0].__setitem__("crossover_hz", "fast"),
    lambda d: d["stages"][1].__setitem__("phase_margin_deg", True),
    lambda d: d["stages"][0].__setitem__("sample_noise_v_rms", float("nan")),
    lambda d: d["stages"][0].__setitem__("sample_noise_v_rms", -1e-4),
    lambda d: d["thresholds_v"].__setitem__("stage1", d["thresholds_v"]["stage1"][:5]),
    lambda d: d["thresholds_v"]["flash"].reverse(),
    lambda d: d["stages"].reverse(),
    lambda d: d.__setitem__("stages", d["stages"][:1]),
    lambda d: d.__setitem__("seed", "3"),
])
def test_params_garbled_value_raises(garble):
    data = copy.deepcopy(params_dict())
    garble(data)
    with pytest.raises(ParamsError):
        ModelParams.from_dict(data)


def test_non_finite_input_raises():
    with pytest.raises(ValueError):
        Pipeline(ModelParams.ideal()).convert(np.array([0.1, np.nan]))


@pytest.mark.parametrize("weight, sign", [(1.02, 1), (0.98, -1)])
def test_outer_unit_error_shows_in_ramp_dnl(weight, sign):
    # 1% of Vref at the residue is 2.5 mV, 0.64 LSB, at the input, where D steps between 2 and 3 and
    # between -3 and -2 (codes 47, 48 and 207, 208)
    pipe = Pipeline(ModelParams.ideal())
    pipe.unit_weight = np.array([[1.0, 1.0, weight], [1.0, 1.0, 1.0]])
    dnl, _ = measure.ramp_linearity(pipe.convert(np.linspace(-0.52, 0.52, 256 * 100)).dout)
    assert measure.worst(dnl) == pytest.approx(sign * 0.64, abs=0.02)
    spikes = set(np.nonzero(np.abs(dnl) > 0.3)[0] + 1)
    assert spikes == ({48, 207} if sign > 0 else {47, 208})


def test_ideal_ramp_dnl_is_flat():
    codes = Pipeline(ModelParams.ideal()).convert(np.linspace(-0.52, 0.52, 256 * 100)).dout
    dnl, inl = measure.ramp_linearity(codes)
    assert np.max(np.abs(dnl)) < 0.02 and np.max(np.abs(inl)) < 0.02
