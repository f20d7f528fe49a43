"""SNDR of the last 64 consecutive valid codes of the sine bench."""

from post import fail, measure, run_codes

RECORD = 64
SIGNAL_BIN = 29

try:
    _, _, period, (times, codes, flags, _) = run_codes()
    record = measure.last_valid_record(codes, flags, RECORD)
    print("codes:", " ".join(str(code) for code in record))
    print(f"sndr_db = {measure.sndr_db(record, SIGNAL_BIN):.3f}")
except measure.MeasureError as error:
    fail(str(error))
