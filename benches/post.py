"""Shared start of the whole-ADC post scripts: the run's codes, one a cycle."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import measure  # noqa: E402


def run_codes(name="codes.txt"):
    """(table, vdd, period, sampled codes) of the run's wrdata file."""
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise SystemExit("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    vdd = float(vdd)
    table, period, codes = measure.read_codes(Path(folder) / name, vdd)
    return table, vdd, period, codes


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    raise SystemExit(1)
