"""SNDR of the last 64 consecutive valid codes of the sine bench."""

import numpy as np

from post import fail, measure, run_codes

RECORD = 64
SIGNAL_BIN = 29

try:
    _, _, period, (times, codes, flags, _) = run_codes()
    invalid = np.nonzero(~flags)[0]
    tail = codes[invalid[-1] + 1:] if len(invalid) else codes
    if len(tail) < RECORD:
        fail(f"only {len(tail)} consecutive valid codes at the end of the run, {RECORD} needed")
    print("codes:", " ".join(str(code) for code in tail[-RECORD:]))
    print(f"sndr_db = {measure.sndr_db(tail[-RECORD:], SIGNAL_BIN):.3f}")
except measure.MeasureError as error:
    fail(str(error))
