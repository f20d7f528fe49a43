"""Wake-up time after each power-down release, and codes wrongly flagged valid."""

import numpy as np

from post import fail, measure, run_codes

VIN_LSB = 77.5  # the deck's input, in LSB from mid-scale
TOLERANCE = 1

try:
    table, vdd, period, (times, codes, flags, settled_at) = run_codes()
    rises, falls = measure.crossings(table, vdd, "pd")
    if len(falls) != 2 or len(rises) != 1 or not falls[0] < rises[0] < falls[1]:
        fail(f"pd should fall, rise and fall again: falls {falls}, rises {rises}")
    expected = int(measure.ideal_code(VIN_LSB))
    windows = [(falls[0], rises[0]), (falls[1], times[-1] + period)]
    worst, settled_error, references = 0.0, 0, []
    for number, (start, end) in enumerate(windows, 1):
        inside = (settled_at >= start) & (settled_at < end)
        if inside.sum() < 3:
            fail(f"window {number} holds fewer than three codes")
        settled = int(np.median(codes[inside][-3:]))
        wake = measure.wakeup_time(start, settled_at[inside], codes[inside], flags[inside], settled, TOLERANCE)
        if wake is None:
            fail(f"no code after release {number} stays within {TOLERANCE} LSB with valid high")
        print(f"t_code_{number}_us = {wake * 1e6:.3f}")
        worst = max(worst, wake)
        settled_error = max(settled_error, abs(settled - expected))
        references.append(settled)
    print(f"t_code_us = {worst * 1e6:.3f}")
    print(f"settled_error_lsb = {settled_error}")
    # a code flagged valid during the pulse must still be the first window's code
    reference = np.where(settled_at < falls[1], references[0], references[1])
    print(f"bad_valid_codes = {measure.bad_valid_codes(codes, flags, reference, TOLERANCE)}")
except measure.MeasureError as error:
    fail(str(error))
