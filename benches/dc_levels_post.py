"""Linearity and end codes of the sixteen DC levels."""

import os
from pathlib import Path

import numpy as np

from post import fail, measure, run_codes

FIRST = 9  # the deck's first sample with a level
LATENCY = 2

try:
    _, vdd, period, (times, codes, flags, _) = run_codes()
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

    # stage 2 samples stage 1's output as p2e falls, the flash samples stage 2's as p1e falls
    table = measure.read_table(Path(os.environ["SIGNOFF_DIR"]) / "cm.txt")
    start, stop = FIRST * period, (FIRST + len(levels) + 1) * period
    stage1 = measure.common_mode_at_edges(table, vdd, "p2e", "xdut.r1p", "xdut.r1n", "vcm", start, stop)
    stage2 = measure.common_mode_at_edges(table, vdd, "p1e", "xdut.r2p", "xdut.r2n", "vcm", start, stop)
    print(f"cm_stage1_mv = {1e3 * measure.worst(stage1):.2f}")
    print(f"cm_stage2_mv = {1e3 * measure.worst(stage2):.2f}")
except measure.MeasureError as error:
    fail(str(error))
