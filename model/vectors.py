"""Comparator codes and expected outputs of the conversion control, cycle by cycle, from the pipeline model."""

import argparse
import dataclasses
from dataclasses import dataclass

import numpy as np

from model.pipeline import ModelParams, Pipeline

PERIOD_NS = 200.0
WAKE_CYCLES = 1
REFRESH_CYCLES = 3
LATENCY = 2
FORMAT = "nailpipe_vectors"

# Sleep events keep 1 ns clear of each p1 rising edge and of the check after it, so that none races them.
EDGE_GUARD_NS = 1.0
CHECK_NS = 5.0


class VectorError(ValueError):
    pass


@dataclass
class Vectors:
    period_ns: float
    events: list            # (time_ns, "pd" or "rst_n", level), in time order, both levels set at time 0
    t1: np.ndarray          # (N, 6) code presented for the sample of cycle n
    t2: np.ndarray
    t3: np.ndarray          # (N, 15)
    dout: np.ndarray        # expected after the p1 rising edge of cycle n, -1 where not checked
    valid: np.ndarray
    en: np.ndarray


def sleep_intervals(events, end_ns):
    """Intervals [start, end) in which pd is high or rst_n is low."""
    level = {}
    intervals, start = [], None
    times = sorted({time for time, _, _ in events})
    for time in times:
        for when, signal, value in events:
            if when == time:
                level[signal] = value
        asleep = level.get("pd", 1) == 1 or level.get("rst_n", 0) == 0
        if asleep and start is None:
            start = time
        elif not asleep and start is not None:
            intervals.append((start, time))
            start = None
    if start is not None:
        intervals.append((start, end_ns))
    return intervals


def wake_schedule(events, cycles, period_ns=PERIOD_NS, wake_cycles=WAKE_CYCLES, refresh_cycles=REFRESH_CYCLES):
    """Expected en and valid just after each p1 rising edge.

    The rule: pd high or rst_n low lowers en and valid at once. After both are released, the phases are enabled
    from the p1 rising edge wake_cycles + 1 periods after the first edge that follows the release, and the
    sample taken in a cycle is good once refresh_cycles enabled cycles have passed before it. A good sample's
    code comes out flagged valid LATENCY edges later, provided sleep has not been asserted again.
    """
    check = np.arange(cycles) * period_ns + CHECK_NS
    en = np.zeros(cycles, dtype=int)
    valid = np.zeros(cycles, dtype=int)
    intervals = sleep_intervals(events, cycles * period_ns)
    releases = [end for _, end in intervals]
    if not intervals or intervals[0][0] > 0:
        raise VectorError("the vectors must start in reset or power-down")
    for n, time in enumerate(check):
        if any(start <= time < end for start, end in intervals):
            continue
        release = max(r for r in releases if r <= time)
        first_edge = int(np.floor(release / period_ns)) + 1
        enabled = first_edge + wake_cycles + 1
        en[n] = n >= enabled
        valid[n] = n >= enabled + refresh_cycles + LATENCY
    return en, valid


def stimulus(rng):
    """Inputs (differential volts, one a cycle) and sleep events of the standard vector set.

    Each burst of samples follows a wake-up from reset or power-down, and its events are placed in cycles counted
    from the burst's start.
    """
    lsb = 1 / 256
    pieces, events = [], [(0.0, "pd", 0), (0.0, "rst_n", 0)]

    def burst(samples, *sleep):
        start = sum(len(piece) for piece in pieces)
        events.extend(((start + cycle) * PERIOD_NS + ns, signal, level) for cycle, ns, signal, level in sleep)
        pieces.append(samples)

    # sine near Nyquist after the power-up reset
    burst(0.49 * np.sin(2 * np.pi * 191 / 420 * np.arange(420) + 0.3), (2, 37.0, "rst_n", 1))

    # slow ramp past both ends, after pd in p2 released just before a p1 edge
    burst(np.linspace(-0.53, 0.53, 560) + 0.37 * lsb, (0, 150.0, "pd", 1), (9, 198.0, "pd", 0))

    # over-range and end levels, after pd in p1 released just after a p1 edge
    burst(rng.choice([-0.7, -0.56, -0.5, -0.499, 0.499, 0.5, 0.56, 0.7], 120),
          (0, 40.0, "pd", 1), (7, 2.0, "pd", 0))

    # over-range sine, after a pd pulse in p1 that no p1 edge sees
    burst(0.55 * np.sin(2 * np.pi * 0.47 * np.arange(150) + 1.1), (0, 10.0, "pd", 1), (0, 190.0, "pd", 0))

    # random levels, after a short pd pulse in p2
    burst(rng.uniform(-0.5, 0.5, 100), (0, 120.0, "pd", 1), (0, 140.0, "pd", 0))

    # sine closer to Nyquist, after a pd pulse across a p1 edge
    burst(0.45 * np.sin(2 * np.pi * 0.49 * np.arange(130)), (0, 190.0, "pd", 1), (1, 10.0, "pd", 0))

    # random levels, after a reset pulse in a burst
    burst(rng.uniform(-0.52, 0.52, 80), (0, 60.0, "rst_n", 0), (0, 80.0, "rst_n", 1))

    # sine, after pd and reset that overlap and end in the other order
    burst(0.49 * np.sin(2 * np.pi * 0.4 * np.arange(100) + 0.7),
          (0, 100.0, "pd", 1), (2, 30.0, "rst_n", 0), (4, 160.0, "pd", 0), (5, 110.0, "rst_n", 1))
    return np.concatenate(pieces), sorted(events, key=lambda event: event[0])


def vector_params():
    """Ideal converter with offsets far past the redundancy, so that bubbles reach all three ones-counts.

    The codes are then often wrong as conversions, which does not matter here: the logic must add exactly the
    ones that the comparators present.
    """
    return dataclasses.replace(ModelParams.ideal(), stage_offset_sigma_v=0.08, flash_offset_sigma_v=0.045)


def make_vectors(seed=11):
    rng = np.random.default_rng(seed)
    vin, events = stimulus(rng)
    cycles = len(vin)
    for time, _, _ in events:
        offset = time % PERIOD_NS
        if time > 0 and min(offset, PERIOD_NS - offset, abs(offset - CHECK_NS)) < EDGE_GUARD_NS:
            raise VectorError(f"event at {time} ns lies on a p1 edge or a check")
    conversion = Pipeline(vector_params(), seed=seed).convert(vin)
    en, valid = wake_schedule(events, cycles)

    # a sample's codes are the model's where its code is checked, comparator junk elsewhere
    good = np.zeros(cycles, dtype=bool)
    good[:cycles - LATENCY] = valid[LATENCY:] == 1
    t1 = np.where(good[:, None], conversion.t1, rng.integers(0, 2, (cycles, 6)))
    t2 = np.where(good[:, None], conversion.t2, rng.integers(0, 2, (cycles, 6)))
    t3 = np.where(good[:, None], conversion.t3, rng.integers(0, 2, (cycles, 15)))
    dout = np.full(cycles, -1)
    dout[LATENCY:] = np.where(valid[LATENCY:] == 1, conversion.dout[:cycles - LATENCY], -1)
    return Vectors(PERIOD_NS, events, t1, t2, t3, dout, valid, en)


def bubble_counts(vectors):
    """Checked samples whose t1, t2 and t3 are not thermometer codes."""
    checked = np.r_[vectors.valid[LATENCY:], [0] * LATENCY] == 1
    return [int(np.sum(np.any(np.diff(table, axis=1) > 0, axis=1) & checked))
            for table in (vectors.t1, vectors.t2, vectors.t3)]


def _bits(code):
    """Comparator k is bit k, written most significant first."""
    return "".join(str(int(b)) for b in code[::-1])


def write(vectors, path):
    cycles = len(vectors.dout)
    bubbles = sum(bubble_counts(vectors))
    with open(path, "w") as handle:
        handle.write(f"# written by model/vectors.py; {bubbles} checked codes carry a bubble\n")
        handle.write(f"{FORMAT} period_ns {vectors.period_ns:g} wake_cycles {WAKE_CYCLES} "
                     f"refresh_cycles {REFRESH_CYCLES} cycles {cycles} events {len(vectors.events)}\n")
        for time, signal, level in vectors.events:
            handle.write(f"event {time:.1f} {signal} {level}\n")
        for n in range(cycles):
            handle.write(f"cycle {n} {_bits(vectors.t1[n])} {_bits(vectors.t2[n])} {_bits(vectors.t3[n])} "
                         f"{vectors.dout[n]} {vectors.valid[n]} {vectors.en[n]}\n")
        handle.write("end\n")
    return bubbles


def read(path):
    """Read a vector file back; anything out of form raises VectorError."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise VectorError(f"cannot read {path}: {error}") from error
    try:
        head = lines[0]
        if head[0] != FORMAT or head[1::2] != ["period_ns", "wake_cycles", "refresh_cycles", "cycles", "events"]:
            raise VectorError(f"{path} does not start with a {FORMAT} header")
        period, cycles, count = float(head[2]), int(head[8]), int(head[10])
        events = []
        for fields in lines[1:1 + count]:
            if fields[0] != "event" or len(fields) != 4 or fields[2] not in ("pd", "rst_n") or fields[3] not in "01":
                raise VectorError(f"bad event line {' '.join(fields)}")
            events.append((float(fields[1]), fields[2], int(fields[3])))
        rows = lines[1 + count:1 + count + cycles]
        if len(rows) != cycles or lines[1 + count + cycles:] != [["end"]]:
            raise VectorError(f"{path} does not hold {cycles} cycles and an end line")
        table = {name: [] for name in ("t1", "t2", "t3", "dout", "valid", "en")}
        for n, fields in enumerate(rows):
            widths = [6, 6, 15]
            if (len(fields) != 8 or fields[0] != "cycle" or int(fields[1]) != n
                    or [len(f) for f in fields[2:5]] != widths or set("".join(fields[2:5])) - set("01")
                    or fields[6] not in ("0", "1") or fields[7] not in ("0", "1")):
                raise VectorError(f"bad cycle line {' '.join(fields)}")
            for name, field in zip(("t1", "t2", "t3"), fields[2:5]):
                table[name].append([int(b) for b in field[::-1]])
            table["dout"].append(int(fields[5]))
            table["valid"].append(int(fields[6]))
            table["en"].append(int(fields[7]))
    except (IndexError, ValueError) as error:
        if isinstance(error, VectorError):
            raise
        raise VectorError(f"{path} is garbled: {error}") from error
    dout = np.array(table["dout"])
    if np.any((dout < -1) | (dout > 255)) or np.any((np.array(table["valid"]) == 1) != (dout >= 0)):
        raise VectorError(f"{path} has an expected code out of range or without its valid flag")
    return Vectors(period, events, *(np.array(table[name]) for name in ("t1", "t2", "t3")), dout,
                   np.array(table["valid"]), np.array(table["en"]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path")
    parser.add_argument("--seed", type=int, default=11)
    args = parser.parse_args()
    vectors = make_vectors(args.seed)
    bubbles = write(vectors, args.path)
    print(f"{args.path}: {len(vectors.dout)} cycles, {int(vectors.valid.sum())} checked codes, "
          f"{bubbles} checked codes with a bubble")


if __name__ == "__main__":
    main()
