"""Measurements on the model bench's block simulations, each from a simulator output."""

import math
import re

import numpy as np

from model.measure import MeasureError, rising_curve

STAGE_K = (-5, -3, -1, 1, 3, 5)
FLASH_K = tuple(range(-7, 8))


def figure(figures, name):
    """One printed figure; a missing or non-finite one is an error."""
    if name not in figures:
        raise MeasureError(f"the simulation printed no {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return value


# comparator trip points

def decisions(time, outp, outn, vdd, sample_times):
    """Latched decision (1 high, 0 low) at each sample time; an output pair that is not complementary fails."""
    high_p = np.interp(sample_times, time, outp) / vdd
    high_n = np.interp(sample_times, time, outn) / vdd
    undecided = (np.abs(high_p - high_n) < 0.6) | (np.minimum(high_p, high_n) > 0.2)
    if np.any(undecided):
        first = sample_times[np.argmax(undecided)]
        raise MeasureError(f"the comparator is undecided at {first * 1e9:.1f} ns")
    return (high_p > high_n).astype(int)


def trip_point(inputs, decided):
    """Input at which a rising ramp of equal steps decides high, from the number of low decisions.

    With one clean change this is the midpoint of the last low and the first high input. Near the trip
    ngspice can decide either way for a few clocks, and counting the lows centres the trip in that zone.
    The first decision must be low and the last high, or no trip lies inside the ramp.
    """
    inputs = np.asarray(inputs, dtype=float)
    decided = np.asarray(decided, dtype=int)
    if len(inputs) != len(decided) or len(inputs) < 2:
        raise MeasureError("inputs and decisions differ in number or are too few")
    steps = np.diff(inputs)
    if np.any(steps <= 0) or np.ptp(steps) > 0.01 * steps.mean():
        raise MeasureError("the ramp does not rise in equal steps")
    if decided[0] != 0 or decided[-1] != 1:
        raise MeasureError(f"the decisions run from {decided[0]} to {decided[-1]}, not from low to high")
    lows = len(decided) - int(decided.sum())
    return float(inputs[0] - steps.mean() / 2 + lows * steps.mean())


def dither_width(inputs, decided):
    """Span of inputs from the first high to the last low decision, zero for one clean change."""
    inputs = np.asarray(inputs, dtype=float)
    decided = np.asarray(decided, dtype=int)
    highs = np.nonzero(decided == 1)[0]
    lows = np.nonzero(decided == 0)[0]
    if len(highs) == 0 or len(lows) == 0:
        raise MeasureError("the decisions never change")
    return float(max(0.0, inputs[lows[-1]] - inputs[highs[0]]))


def ramp_trips(table, instances, period, first_edge, clocks, lead=2):
    """Trip of each instance against its threshold, and the width of its dither zone, from the ramp at each edge.

    Decisions are read just before the next rising edge, where the latch holds them. The first lead edges
    start from the operating point and are left out.
    """
    time = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    edges = first_edge + period * np.arange(lead, lead + clocks + 1)
    if edges[-1] + period > time[-1]:
        raise MeasureError("the run ends before the last decision")
    ramp = np.interp(edges, time, table["v(ramp)"])
    trips, dither = {}, {}
    for name in instances:
        try:
            outp, outn = table[f"v({name}p)"], table[f"v({name}n)"]
        except KeyError as error:
            raise MeasureError(f"no outputs of {name}") from error
        decided = decisions(time, outp, outn, vdd, edges + period - 0.5e-9)
        try:
            trips[name] = trip_point(ramp, decided)
            dither[name] = dither_width(ramp, decided)
        except MeasureError as error:
            raise MeasureError(f"comparator {name}: {error}") from error
    return trips, dither


def spread(values):
    """Sample standard deviation; at least three values."""
    values = np.asarray(list(values), dtype=float)
    if len(values) < 3:
        raise MeasureError("a spread needs three values or more")
    return float(np.std(values, ddof=1))


# capacitance from an AC current

def capacitance(current_re, current_im, frequency, volts=1.0):
    """C = -Im(I) / (2 pi f V) for a source whose current flows from its + node through it into the circuit.

    The current must be capacitive (Im(I) < 0) and nearly all reactive.
    """
    if current_im >= 0:
        raise MeasureError(f"the current {current_re:.4g} + {current_im:.4g}j is not capacitive")
    if abs(current_re) > 0.01 * abs(current_im):
        raise MeasureError(f"the current {current_re:.4g} + {current_im:.4g}j is not a capacitor's")
    return -current_im / (2 * math.pi * frequency * volts)


def mim_units(netlist_text, subckt):
    """(w, l) of the MIM units that sit on the summing nodes (sump, sumn) of one subcircuit."""
    match = re.search(rf"^\.subckt\s+{subckt}\b(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise MeasureError(f"no subcircuit {subckt}")
    units = []
    for line in match.group(1).splitlines():
        fields = line.split()
        if len(fields) < 4 or "cap_mim_m3_1" not in fields[3].lower():
            continue
        if not {"sump", "sumn"} & {fields[1].lower(), fields[2].lower()}:
            continue
        sizes = dict(re.findall(r"\b([wl])\s*=\s*([0-9.eE+-]+)", line, re.I))
        sizes = {key.lower(): float(value) for key, value in sizes.items()}
        if set(sizes) != {"w", "l"}:
            raise MeasureError(f"a unit of {subckt} has no w and l: {line.strip()}")
        units.append((sizes["w"], sizes["l"]))
    if len(units) != 8:
        raise MeasureError(f"{subckt} has {len(units)} MIM units on its summing nodes, not 8")
    if len(set(units)) != 1:
        raise MeasureError(f"{subckt}'s units differ in size: {sorted(set(units))}")
    return units[0]


# ladder thresholds

def thresholds(taps):
    """Differential thresholds tap(8 + k) - tap(8 - k), lowest first: the stages' k and the flash's."""
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (17,):
        raise MeasureError(f"the ladder has {taps.size} taps, not 17")
    if np.any(np.diff(taps) <= 0):
        raise MeasureError("the ladder taps do not rise")

    def at(ks):
        return [float(taps[8 + k] - taps[8 - k]) for k in ks]
    return {"stage1": at(STAGE_K), "stage2": at(STAGE_K), "flash": at(FLASH_K)}


# noise

def integrated_rms(frequency, density):
    """rms of a noise density (V/sqrt(Hz)) over its frequency span, by the trapezoidal rule on the power."""
    frequency, density = rising_curve(frequency, density, "frequency", "density")
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")
    power = density ** 2
    return float(math.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


def noise_spectrum(table):
    for name in ("frequency", "onoise_spectrum"):
        if name not in table:
            raise MeasureError(f"the noise table has no {name}")
    return table["frequency"], table["onoise_spectrum"]


# differential loop

def loop(figures, mdac):
    """T0 (dB), crossover (Hz) and margin (deg) of one MDAC's differential loop from ota_loop's figures.

    The loop must start as negative feedback with gain above 20 dB, and fall with its phase below 0 at the
    crossover, as ota_loop asks of its own margins.
    """
    gain = figure(figures, f"loop_gain_{mdac}_db")
    start = figure(figures, f"phase_1khz_dm_{mdac}_deg")
    crossover = figure(figures, f"fc_dm_{mdac}_mhz") * 1e6
    phase = figure(figures, f"phase_fc_dm_{mdac}_deg")
    if gain < 20 or abs(start) > 30:
        raise MeasureError(f"{mdac}'s loop has {gain:.1f} dB and {start:.1f} deg at 1 kHz")
    if phase > 0 or crossover <= 0:
        raise MeasureError(f"{mdac}'s loop has {phase:.1f} deg at a {crossover:.4g} Hz crossover")
    return gain, crossover, 180 + phase


# residue against the model

def residue_levels(table, period, first, count, sample_at, use_at):
    """Input at each sampling instant, residue and D where stage 2 takes it, for count cycles from first.

    D is the ones among the six comparator outputs less 3; an output that is not at a logic level fails.
    """
    time = table["time"]
    samples = (first + np.arange(count)) * period + sample_at
    uses = (first + np.arange(count)) * period + use_at
    if uses[-1] > time[-1]:
        raise MeasureError("the run ends before the last residue")
    vin = np.interp(samples, time, table["v(diff)"])
    residue = np.interp(uses, time, table["v(res1p)"]) - np.interp(uses, time, table["v(res1n)"])
    vdd = np.interp(uses, time, table["v(vdd)"])
    levels = np.array([np.interp(uses, time, table[f"v(t{n})"]) for n in range(6)]) / vdd
    undecided = (levels > 0.2) & (levels < 0.8)
    if np.any(undecided):
        cycle, = np.nonzero(undecided.any(axis=0))
        raise MeasureError(f"a stage-1 comparator is undecided in cycle {first + cycle[0]}")
    d = (levels > 0.5).sum(axis=0) - 3
    return vin, residue, d


def worst_difference(model, transistors):
    """Largest |model - transistors|, with the index where it lies."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.size == 0:
        raise MeasureError("model and transistor residues differ in number or are empty")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise MeasureError("a residue is not finite")
    difference = np.abs(model - transistors)
    index = int(np.argmax(difference))
    return float(difference[index]), index


def covers_segments(vin, thresholds_v, full_scale=0.5):
    """True where the levels reach both ends of every segment of a stage's transfer.

    Each threshold needs a level on either side of it within a fifth of the narrowest segment, and each end
    of the full scale a level within 3% of it.
    """
    vin = np.asarray(vin, dtype=float)
    edges = [-full_scale] + list(thresholds_v) + [full_scale]
    reach = min(np.diff(edges[1:-1])) / 5
    for low, high in zip(edges[:-1], edges[1:]):
        inside = vin[(vin > low) & (vin < high)]
        if inside.size == 0:
            return False
        reach_low = 0.03 * full_scale if low == -full_scale else reach
        reach_high = 0.03 * full_scale if high == full_scale else reach
        if inside.min() - low > reach_low or high - inside.max() > reach_high:
            return False
    return True
