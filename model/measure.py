"""Measurements on nailpipe's output codes: sampling, SNDR, DC linearity and wake-up time."""

import numpy as np

LSB_V = 1.0 / 256


class MeasureError(ValueError):
    pass


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path} has rows that do not match its header")
    names = [name.lower() for name in header]
    return {name: data[:, column] for column, name in enumerate(names)}


def _column(table, name):
    for key in (name, f"v({name})"):
        if key in table:
            return table[key]
    raise MeasureError(f"no column {name}")


def sample_codes(table, period, offset, vdd, first=0):
    """Read dout7..dout0 and valid once a cycle, at first*period + offset and every period after.

    Returns (sample times, codes, valid flags, times at which each word last changed).
    """
    time = table["time"]
    bits = [_column(table, f"dout{bit}") for bit in range(8)]
    valid = _column(table, "valid")
    threshold = vdd / 2
    times = np.arange(first * period + offset, time[-1], period)
    if len(times) == 0:
        raise MeasureError("the run is shorter than one sample")
    index = np.searchsorted(time, times)
    codes = np.zeros(len(times), dtype=int)
    for weight, bit in enumerate(bits):
        codes += (bit[index] > threshold).astype(int) << weight
    flags = valid[index] > threshold

    levels = np.array([b > threshold for b in bits + [valid]])
    changed = np.any(levels[:, 1:] != levels[:, :-1], axis=0)
    change_times = time[1:][changed]
    settled_at = np.empty(len(times))
    for n, t in enumerate(times):
        start = times[n - 1] if n else time[0]
        inside = change_times[(change_times > start) & (change_times <= t)]
        settled_at[n] = inside[-1] if len(inside) else start
    return times, codes, flags, settled_at


def read_codes(path, vdd):
    """(table, clock period, sampled codes) of a whole-ADC run's wrdata file with p1, dout and valid."""
    table = read_table(path)
    period = clock_period(table, vdd)
    # outputs change just after p1 rises, so each word is read three quarters into its cycle
    return table, period, sample_codes(table, period, 0.75 * period, vdd)


def last_valid_record(codes, flags, count):
    """The last count codes of the final unbroken run of codes flagged valid."""
    codes = np.asarray(codes)
    invalid = np.nonzero(~np.asarray(flags, dtype=bool))[0]
    tail = codes[invalid[-1] + 1:] if len(invalid) else codes
    if len(tail) < count:
        raise MeasureError(f"only {len(tail)} consecutive valid codes at the end of the run, {count} needed")
    return tail[-count:]


def sndr_db(codes, signal_bin):
    """SNDR of a coherent record: the signal bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if count < 8 or not 0 < signal_bin < count // 2:
        raise MeasureError("record too short or signal bin outside the first Nyquist zone")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[signal_bin]
    rest = spectrum[1:].sum() - signal
    if signal <= 0:
        raise MeasureError("no signal in the record")
    if rest <= 0:
        return float("inf")
    return float(10 * np.log10(signal / rest))


def dc_levels_lsb(count=16):
    """DC test levels in LSB from mid-scale, each 0.25 LSB above a code transition."""
    return -123.75 + 16.5 * np.arange(count)


def ideal_code(level_lsb):
    return np.floor(np.asarray(level_lsb) + 128).astype(int)


def dc_max_error_lsb(levels_lsb, codes):
    """Worst distance of a code from the straight line through the end levels' codes."""
    levels = np.asarray(levels_lsb, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if len(levels) != len(codes) or len(codes) < 3:
        raise MeasureError("levels and codes differ in number or are too few")
    if levels[-1] == levels[0]:
        raise MeasureError("end levels coincide")
    slope = (codes[-1] - codes[0]) / (levels[-1] - levels[0])
    line = codes[0] + slope * (levels - levels[0])
    return float(np.max(np.abs(codes - line)))


def dc_end_error_lsb(levels_lsb, codes):
    """Worse distance of the two end codes from their ideal codes (offset and gain)."""
    ideal = ideal_code([levels_lsb[0], levels_lsb[-1]])
    return float(max(abs(codes[0] - ideal[0]), abs(codes[-1] - ideal[1])))


def wakeup_time(release, settled_at, codes, flags, settled_code, tolerance=1):
    """Time from release to the first code flagged valid after which every code stays within tolerance.

    Codes are those sampled after the release, in order; settled_at gives when each word appeared.
    Returns None where no such code exists.
    """
    codes = np.asarray(codes)
    flags = np.asarray(flags, dtype=bool)
    good = np.abs(codes - settled_code) <= tolerance
    after = np.asarray(settled_at) >= release
    candidates = np.nonzero(after & flags)[0]
    for n in candidates:
        later = np.arange(n, len(codes))
        if np.all(good[later]) and np.all(flags[later]):
            return float(settled_at[n] - release)
    return None


def bad_valid_codes(codes, flags, expected, tolerance=1):
    """Number of codes flagged valid that lie more than tolerance from the expected code."""
    codes = np.asarray(codes)
    flags = np.asarray(flags, dtype=bool)
    return int(np.sum(flags & (np.abs(codes - expected) > tolerance)))


def sine_fit(samples, codes, cycles_per_sample):
    """Least-squares sine of known frequency through codes taken at sample numbers samples.

    Returns a function giving the fitted sine, with its amplitude, phase and offset, at any sample number.
    """
    samples, codes = (np.asarray(x, dtype=float) for x in (samples, codes))
    if samples.shape != codes.shape or samples.ndim != 1:
        raise MeasureError("sample numbers and codes differ in number")
    if not (np.all(np.isfinite(samples)) and np.all(np.isfinite(codes))):
        raise MeasureError("a sample number or code is not finite")
    if not 0 < cycles_per_sample < 0.5:
        raise MeasureError("the sine frequency must lie inside the first Nyquist zone")
    if len(codes) < 4:
        raise MeasureError("a sine fit needs at least four codes")

    def basis(n):
        phase = 2 * np.pi * cycles_per_sample * np.asarray(n, dtype=float)
        return np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])

    matrix = basis(samples)
    if np.linalg.matrix_rank(matrix) < 3:
        raise MeasureError("the codes' sample numbers cannot separate amplitude, phase and offset")
    weights, *_ = np.linalg.lstsq(matrix, codes, rcond=None)
    return lambda n: basis(np.atleast_1d(n)) @ weights


def first_valid_sine_errors(codes, flags, cycles_per_sample, least=8):
    """Error of the first code flagged valid, and the worst of the later ones, against a sine fit of the later.

    Codes are one a sample, in order. Every code after the first valid one must be flagged valid, and at least
    least of them are fitted. Returns (index of the first valid code, its error, worst later error), each error
    signed, in LSB.
    """
    codes = np.asarray(codes, dtype=float)
    flags = np.asarray(flags, dtype=bool)
    if codes.shape != flags.shape or codes.ndim != 1:
        raise MeasureError("codes and valid flags differ in number")
    valid = np.nonzero(flags)[0]
    if len(valid) == 0:
        raise MeasureError("no code is flagged valid")
    first = valid[0]
    if not np.all(flags[first:]):
        raise MeasureError("valid falls after the first valid code")
    later = np.arange(first + 1, len(codes))
    if len(later) < least:
        raise MeasureError(f"only {len(later)} codes follow the first valid one, {least} needed")
    fit = sine_fit(later, codes[later], cycles_per_sample)
    first_error = float(codes[first] - fit(first)[0])
    return int(first), first_error, worst(codes[later] - fit(later))


def clock_period(table, vdd, name="p1"):
    """Period of a clock column from its rising crossings of vdd/2."""
    time = table["time"]
    high = _column(table, name) > vdd / 2
    rising = time[1:][high[1:] & ~high[:-1]]
    if len(rising) < 3:
        raise MeasureError(f"{name} has fewer than three rising edges")
    return float(np.median(np.diff(rising)))


def crossings(table, vdd, name):
    """Times of the rising and of the falling crossings of vdd/2."""
    time = table["time"]
    high = _column(table, name) > vdd / 2
    return time[1:][high[1:] & ~high[:-1]], time[1:][~high[1:] & high[:-1]]


def common_mode_at_edges(table, vdd, clock, plus, minus, reference, start, stop):
    """Common mode of plus and minus against reference at each falling edge of clock inside [start, stop), in V.

    The edges are the clock's falling crossings of vdd/2, where the next block samples the pair.
    """
    time = table["time"]
    _, falling = crossings(table, vdd, clock)
    edges = falling[(falling >= start) & (falling < stop)]
    if len(edges) == 0:
        raise MeasureError(f"{clock} has no falling edge between {start:g} and {stop:g} s")
    common = (_column(table, plus) + _column(table, minus)) / 2 - _column(table, reference)
    if not np.all(np.isfinite(common)):
        raise MeasureError(f"{plus} or {minus} holds a value that is not a number")
    return np.interp(edges, time, common)


def ramp_linearity(codes, bits=8):
    """DNL and INL in LSB from the code histogram of a uniform ramp that overdrives both end codes.

    The end codes also collect the over-range, so they are left out. DNL holds codes 1 to 2^bits - 2, and INL holds
    the transitions 1 to 2^bits - 1 against the straight line through the end transitions.
    """
    codes = np.asarray(codes)
    top = 2 ** bits - 1
    if codes.ndim != 1 or codes.size == 0:
        raise MeasureError("no codes")
    if not np.issubdtype(codes.dtype, np.integer):
        if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise MeasureError("codes must be whole numbers")
        codes = codes.astype(int)
    if codes.min() < 0 or codes.max() > top:
        raise MeasureError(f"codes outside 0..{top}")
    counts = np.bincount(codes, minlength=top + 1)
    if counts[0] == 0 or counts[top] == 0:
        raise MeasureError("the ramp does not reach both end codes")
    inner = counts[1:top].astype(float)
    if inner.sum() < 4 * len(inner):
        raise MeasureError("too few samples for a histogram")
    dnl = inner / inner.mean() - 1
    inl = np.concatenate([[0.0], np.cumsum(dnl)])
    return dnl, inl


def worst(values):
    """Largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("nothing to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


def residue_gain_error(vin, d, residue, vref):
    """Relative gain error of a residue against 4 Vin - D Vref, from a straight-line fit (slope - 1)."""
    vin, d, residue = (np.asarray(x, dtype=float) for x in (vin, d, residue))
    if not (vin.shape == d.shape == residue.shape) or vin.ndim != 1:
        raise MeasureError("inputs, codes and residues differ in number")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(d)) and np.all(np.isfinite(residue))):
        raise MeasureError("a residue input is not finite")
    ideal = 4 * vin - d * vref
    if len(ideal) < 2 or np.ptp(ideal) == 0:
        raise MeasureError("the ideal residue takes a single value")
    slope, _ = np.polyfit(ideal, residue, 1)
    return float(slope - 1)


def rising_curve(x, y, x_name, y_name, least=2):
    """x and y as equal one-dimensional float arrays of at least least points, all finite, with x rising."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < least:
        raise MeasureError(f"{x_name} and {y_name} differ in length or are too short")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{x_name} or {y_name} holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{x_name} does not rise")
    return x, y


def settling_time_constant(time, value, final=None, upper=0.5, lower=0.01):
    """Time constant of a settling step from the log of its remaining error.

    The error against the final value (the last sample unless given) is fitted where it lies between upper and
    lower parts of the step, so neither the start nor the noise floor of the tail weighs in.
    """
    time, value = rising_curve(time, value, "time", "value", 3)
    final = value[-1] if final is None else float(final)
    step = final - value[0]
    if step == 0:
        raise MeasureError("no step")
    error = (final - value) / step
    inside = (error <= upper) & (error >= lower)
    if inside.sum() < 3:
        raise MeasureError("too few points between the fit limits")
    slope, _ = np.polyfit(time[inside], np.log(error[inside]), 1)
    if slope >= 0:
        raise MeasureError("the step does not settle")
    return float(-1 / slope)
