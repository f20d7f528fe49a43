"""Linearity and end codes of the sixteen DC levels."""

import numpy as np

from post import fail, measure, run_codes

FIRST = 9  # the deck's first sample with a level
LATENCY = 2

try:
    _, _, period, (times, codes, flags, _) = run_codes()
    levels = measure.dc_levels_lsb()
    index = FIRST + LATENCY + np.arange(len(levels))
    if index[-1] >= len(codes):
        fail("the run ends before the last level's code")
    if not np.all(flags[index]):
        fail(f"valid is low on codes {list(index[~flags[index]])}")
    read = codes[index]
    print("level codes:", " ".join(str(code) for code in read))
    print(f"max_error_lsb = {measure.dc_max_error_lsb(levels, read):.3f}")
    print(f"end_error_lsb = {measure.dc_end_error_lsb(levels, read):.0f}")
except measure.MeasureError as error:
    fail(str(error))
