"""First code flagged valid after a wake into a sine, against a sine fit of the codes that follow it."""

from post import fail, measure, run_codes

CYCLES_PER_SAMPLE = 29 / 64  # the deck's sine

try:
    table, vdd, period, (times, codes, flags, settled_at) = run_codes()
    rises, falls = measure.crossings(table, vdd, "pd")
    if len(falls) != 1 or len(rises) != 0:
        fail(f"pd should fall once: falls {falls}, rises {rises}")
    if flags[times < falls[0]].any():
        fail("a code is flagged valid before the release")
    first, first_error, later_error = measure.first_valid_sine_errors(codes, flags, CYCLES_PER_SAMPLE)
    print("codes:", " ".join(str(code) for code in codes[first:]))
    print(f"t_valid_us = {(settled_at[first] - falls[0]) * 1e6:.3f}")
    print(f"first_error_signed_lsb = {first_error:.3f}")
    print(f"later_error_signed_lsb = {later_error:.3f}")
    print(f"first_error_lsb = {abs(first_error):.3f}")
    print(f"later_error_lsb = {abs(later_error):.3f}")
except measure.MeasureError as error:
    fail(str(error))
