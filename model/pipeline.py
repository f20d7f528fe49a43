"""Sample-by-sample model of nailpipe's pipeline: comparators, MDAC residues with their errors, and the correction."""

import math
from dataclasses import dataclass, field

import numpy as np

STAGE_THRESHOLDS = 6
FLASH_THRESHOLDS = 15
CS_UNITS = 3


class ParamsError(ValueError):
    pass


def _number(where, value, positive=False, minimum=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamsError(f"{where} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ParamsError(f"{where} is {value}, not a finite number")
    if positive and value <= 0:
        raise ParamsError(f"{where} is {value}, not positive")
    if minimum is not None and value < minimum:
        raise ParamsError(f"{where} is {value}, below {minimum}")
    return value


def _key(table, key, where):
    if not isinstance(table, dict):
        raise ParamsError(f"{where} is {type(table).__name__}, not a table")
    if key not in table:
        raise ParamsError(f"{where} has no key {key!r}")
    return table[key]


def _numbers(where, values, count):
    if not isinstance(values, (list, tuple)) or len(values) != count:
        raise ParamsError(f"{where} must hold {count} numbers")
    numbers = np.array([_number(f"{where}[{k}]", v) for k, v in enumerate(values)])
    if np.any(np.diff(numbers) <= 0):
        raise ParamsError(f"{where} is not in rising order")
    return numbers


@dataclass(frozen=True)
class StageParams:
    name: str
    unit_cap_f: float
    loop_gain_db: float
    crossover_hz: float
    phase_margin_deg: float
    amplify_s: float
    sample_noise_v_rms: float
    amplify_noise_v_rms: float

    @property
    def loop_gain(self):
        return 10 ** (self.loop_gain_db / 20)


@dataclass(frozen=True)
class ModelParams:
    vref_v: float
    stage_thresholds_v: tuple
    flash_thresholds_v: np.ndarray
    stage_offset_sigma_v: float
    flash_offset_sigma_v: float
    cap_unit_sigma: float
    stages: tuple
    corner: str = ""
    seed: int = 0
    extra: dict = field(default_factory=dict)

    @classmethod
    def from_dict(cls, data):
        """Read params.json as the model bench writes it; a missing or garbled key raises ParamsError."""
        vref = _number("vref_v", _key(data, "vref_v", "params"), positive=True)
        thresholds = _key(data, "thresholds_v", "params")
        stage_thresholds = tuple(
            _numbers(f"thresholds_v.{name}", _key(thresholds, name, "thresholds_v"), STAGE_THRESHOLDS)
            for name in ("stage1", "stage2"))
        flash = _numbers("thresholds_v.flash", _key(thresholds, "flash", "thresholds_v"), FLASH_THRESHOLDS)
        sigma = _key(data, "comparator_offset_sigma_v", "params")
        stage_sigma = _number("comparator_offset_sigma_v.stage",
                              _key(sigma, "stage", "comparator_offset_sigma_v"), minimum=0)
        flash_sigma = _number("comparator_offset_sigma_v.flash",
                              _key(sigma, "flash", "comparator_offset_sigma_v"), minimum=0)
        cap_sigma = _number("cap_unit_sigma", _key(data, "cap_unit_sigma", "params"), minimum=0)

        stages = _key(data, "stages", "params")
        if not isinstance(stages, list) or len(stages) != 2:
            raise ParamsError("stages must list stage1 and stage2")
        read = []
        for expected, stage in zip(("stage1", "stage2"), stages):
            name = _key(stage, "name", "stage")
            if name != expected:
                raise ParamsError(f"stage {name!r} where {expected} belongs")
            where = f"stages.{name}"
            read.append(StageParams(
                name=name,
                unit_cap_f=_number(f"{where}.unit_cap_f", _key(stage, "unit_cap_f", where), positive=True),
                loop_gain_db=_number(f"{where}.loop_gain_db", _key(stage, "loop_gain_db", where), positive=True),
                crossover_hz=_number(f"{where}.crossover_hz", _key(stage, "crossover_hz", where), positive=True),
                phase_margin_deg=_number(f"{where}.phase_margin_deg", _key(stage, "phase_margin_deg", where),
                                         positive=True),
                amplify_s=_number(f"{where}.amplify_s", _key(stage, "amplify_s", where), positive=True),
                sample_noise_v_rms=_number(f"{where}.sample_noise_v_rms", _key(stage, "sample_noise_v_rms", where),
                                           minimum=0),
                amplify_noise_v_rms=_number(f"{where}.amplify_noise_v_rms",
                                            _key(stage, "amplify_noise_v_rms", where), minimum=0)))

        corner = data.get("corner", "")
        if not isinstance(corner, str):
            raise ParamsError(f"corner is {corner!r}, not a name")
        seed = data.get("seed", 0)
        if isinstance(seed, bool) or not isinstance(seed, int):
            raise ParamsError(f"seed is {seed!r}, not an integer")
        known = {"vref_v", "thresholds_v", "comparator_offset_sigma_v", "cap_unit_sigma", "stages", "corner", "seed"}
        extra = {key: value for key, value in data.items() if key not in known}
        return cls(vref, stage_thresholds, flash, stage_sigma, flash_sigma, cap_sigma, tuple(read), corner, seed,
                   extra)

    @classmethod
    def ideal(cls, vref_v=0.5):
        """Exact thresholds, infinite loop gain and bandwidth, matched units and no noise."""
        stage = (-5, -3, -1, 1, 3, 5)
        thresholds = np.array(stage) * vref_v / 8
        flash = np.arange(-7, 8) * vref_v / 8
        stages = tuple(StageParams(name, 1e-13, math.inf, math.inf, 90.0, 93e-9, 0.0, 0.0)
                       for name in ("stage1", "stage2"))
        return cls(vref_v, (thresholds, thresholds.copy()), flash, 0.0, 0.0, 0.0, stages, "ideal", 0, {})


# Settling of the amplifying loop

def loop_poles(loop_gain, crossover_hz, phase_margin_deg):
    """Poles p1 <= p2 (rad/s) of T(s) = T0 / ((1 + s/p1)(1 + s/p2)) with the given T0, crossover and margin.

    With a = wc/p1 and b = wc/p2, the denominator at the crossover is (1 - a b) + j (a + b), and it must equal
    T0 exp(j (180 deg - PM)) for |T(j wc)| = 1 and a phase margin PM. So

        a + b = T0 sin(PM),    a b = 1 + T0 cos(PM),

    and a, b are the roots of x^2 - (a + b) x + a b.
    """
    wc = 2 * math.pi * crossover_hz
    margin = math.radians(phase_margin_deg)
    total = loop_gain * math.sin(margin)
    product = 1 + loop_gain * math.cos(margin)
    discriminant = total ** 2 - 4 * product
    if product <= 0 or discriminant < 0:
        raise ValueError(f"no two-pole loop has T0 = {loop_gain:.4g}, a {crossover_hz:.4g} Hz crossover "
                         f"and {phase_margin_deg} deg of margin")
    root = math.sqrt(discriminant)
    a = (total + root) / 2
    b = product / a
    return wc / a, wc / b


def step_error(time_s, loop_gain, crossover_hz, phase_margin_deg):
    """Part of a step that the closed loop T/(1 + T) has not yet covered after time_s, relative to its final value.

    Normalised to its final value T0/(1 + T0), the closed loop is

        H(s) = wn^2 / (s^2 + (p1 + p2) s + wn^2),    wn^2 = p1 p2 (1 + T0),

    and with r1, r2 the roots of its denominator the step leaves

        e(t) = (r2 exp(r1 t) - r1 exp(r2 t)) / (r2 - r1),

    or (1 + wn t) exp(-wn t) where the roots coincide. At PM = 90 deg the second pole lies at T0 wc, and as T0
    grows e(t) tends to the single pole's exp(-wc t).
    """
    if math.isinf(crossover_hz):
        return np.zeros_like(np.asarray(time_s, dtype=float))
    p1, p2 = loop_poles(loop_gain, crossover_hz, phase_margin_deg)
    t = np.asarray(time_s, dtype=float)
    wn2 = p1 * p2 * (1 + loop_gain)
    half = (p1 + p2) / 2
    discriminant = complex(half ** 2 - wn2)
    r1 = -half + np.sqrt(discriminant)
    r2 = -half - np.sqrt(discriminant)
    if abs(r1 - r2) < 1e-9 * abs(r1):
        wn = math.sqrt(wn2)
        return (1 + wn * t) * np.exp(-wn * t)
    return np.real((r2 * np.exp(r1 * t) - r1 * np.exp(r2 * t)) / (r2 - r1))


# Pipeline

@dataclass
class Conversion:
    t1: np.ndarray
    t2: np.ndarray
    t3: np.ndarray
    dout: np.ndarray
    residue1: np.ndarray
    residue2: np.ndarray


def thermometer(ones, count):
    """Comparator code with the given number of ones, lowest thresholds first, no bubbles."""
    return (np.arange(count)[None, :] < np.asarray(ones)[:, None]).astype(int)


def unit_levels(code):
    """Reference level d_j of each Cs unit from a six-comparator code.

    Unit j pairs the comparators at +(2j+1)/8 and -(2j+1)/8 of Vref (upper k = 3 + j, lower k = 2 - j). It takes
    +Vref when both are high, -Vref when both are low, and shorts its plates otherwise, so d_j = upper + lower - 1
    and the sum over the units is ones - 3, bubbles included.
    """
    code = np.asarray(code)
    return np.stack([code[:, 3 + j] + code[:, 2 - j] - 1 for j in range(CS_UNITS)], axis=1)


class Pipeline:
    """Two 2.5-bit stages and a 4-bit flash with drawn offsets and capacitor units.

    We work with each side's units. Each side is a half circuit about the common mode that carries half the
    differential input and half the reference, so the differential residue is the mean of the two sides'
    ((sum Cs + Cf) Vin - sum_j Cs_j d_j Vref) / Cf.
    """

    def __init__(self, params, seed=None):
        self.params = params
        self.seed = seed
        # draw order: stage offsets, flash offsets, then each stage's units (p side Cs0..Cs2 Cf, n side alike)
        if seed is None:
            self.stage_offsets = np.zeros((2, STAGE_THRESHOLDS))
            self.flash_offsets = np.zeros(FLASH_THRESHOLDS)
            self.units = np.ones((2, 2, CS_UNITS + 1))
        else:
            rng = np.random.default_rng(seed)
            self.stage_offsets = params.stage_offset_sigma_v * rng.standard_normal((2, STAGE_THRESHOLDS))
            self.flash_offsets = params.flash_offset_sigma_v * rng.standard_normal(FLASH_THRESHOLDS)
            self.units = 1 + params.cap_unit_sigma * rng.standard_normal((2, 2, CS_UNITS + 1))

        self.thresholds = [params.stage_thresholds_v[stage] + self.stage_offsets[stage] for stage in (0, 1)]
        self.flash_thresholds = params.flash_thresholds_v + self.flash_offsets

        # residue = gain_in Vin - sum_j weight_j d_j Vref, before the amplifier's errors
        cs = self.units[:, :, :CS_UNITS]
        cf = self.units[:, :, CS_UNITS]
        self.input_gain = np.mean((cs.sum(axis=2) + cf) / cf, axis=1)
        self.unit_weight = np.mean(cs / cf[:, :, None], axis=1)

        self.settled = np.array([
            1 / (1 + 1 / stage.loop_gain)
            * (1 - step_error(stage.amplify_s, stage.loop_gain, stage.crossover_hz, stage.phase_margin_deg))
            for stage in params.stages])

    def _compare(self, volts, thresholds):
        return (np.asarray(volts)[:, None] > thresholds[None, :]).astype(int)

    def _amplify(self, stage, sampled, code):
        levels = unit_levels(code)
        ideal = self.input_gain[stage] * sampled - levels @ self.unit_weight[stage] * self.params.vref_v
        return self.settled[stage] * ideal

    def residue(self, stage, vin, d):
        """Noiseless residue of stage 0 or 1 for inputs vin and D = ones - 3 taken as a code without bubbles."""
        vin = np.atleast_1d(np.asarray(vin, dtype=float))
        d = np.broadcast_to(np.asarray(d), vin.shape)
        if np.any((d < -3) | (d > 3)):
            raise ValueError("D lies outside -3..3")
        return self._amplify(stage, vin, thermometer(d + 3, STAGE_THRESHOLDS))

    def convert(self, vin, noise_seed=None):
        vin = np.atleast_1d(np.asarray(vin, dtype=float))
        if not np.all(np.isfinite(vin)):
            raise ValueError("input holds a value that is not finite")
        count = len(vin)
        rng = None if noise_seed is None else np.random.default_rng(noise_seed)

        # noise draws: stage 1 sampling and amplifying, then stage 2 alike
        def noise(rms):
            return np.zeros(count) if rng is None else rms * rng.standard_normal(count)

        codes, residues = [], []
        signal = vin
        for stage, stage_params in enumerate(self.params.stages):
            sampled = signal + noise(stage_params.sample_noise_v_rms)
            code = self._compare(sampled, self.thresholds[stage])
            amplified = self._amplify(stage, sampled, code) + noise(stage_params.amplify_noise_v_rms)
            codes.append(code)
            residues.append(amplified)
            signal = amplified

        t3 = self._compare(signal, self.flash_thresholds)
        dout = 32 * codes[0].sum(axis=1) + 8 * codes[1].sum(axis=1) + t3.sum(axis=1)
        return Conversion(codes[0], codes[1], t3, dout, residues[0], residues[1])
