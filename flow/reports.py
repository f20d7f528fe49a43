"""Routed violations and the worse corner's slacks of a finished ORFS run of the conversion control."""

import math
import re
import sys
from pathlib import Path

DESIGN = "sky130hd/conversion_control/base"
CORNERS = ("slow", "fast")
DERATE_EARLY = 0.95
DERATE_LATE = 1.05

# sta::worst_slack gives about 1e30 when a corner has no constrained path
NO_PATH = 1e29


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def route_violations(route_log, drc_report):
    """DRC violations left by the last detailed_route, and antenna violations of the last check_antennas."""
    drc = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not drc:
        raise ReportError("route log: no detailed_route violation count")
    antenna = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", route_log)
    if not antenna:
        raise ReportError("route log: no check_antennas result")
    if not re.search(r"^Elapsed time: ", route_log, re.M):
        raise ReportError("route log: the step did not finish")

    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if listed != int(drc[-1]):
        raise ReportError(f"DRC report lists {listed} violations where the route log counts {drc[-1]}")
    return int(drc[-1]) + int(antenna[-1])


def corner_slacks(text):
    """{corner: {"max": setup slack, "min": hold slack}} from the per-corner report, in ns."""
    slacks = {}
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"Corner: (\w+)", line.strip())
        if match:
            corner = match.group(1)
            if corner in slacks:
                raise ReportError(f"corner report line {number}: corner {corner} twice")
            slacks[corner] = {}
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if not match or corner is None:
            raise ReportError(f"corner report line {number}: cannot read {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ReportError(f"corner report line {number}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH:
            raise ReportError(f"corner report line {number}: corner {corner} has no constrained {match.group(1)} path")
        if match.group(1) in slacks[corner]:
            raise ReportError(f"corner report line {number}: worst slack {match.group(1)} twice for {corner}")
        slacks[corner][match.group(1)] = value

    if sorted(slacks) != sorted(CORNERS):
        raise ReportError(f"corner report has corners {sorted(slacks)}, not {sorted(CORNERS)}")
    for corner, values in slacks.items():
        if sorted(values) != ["max", "min"]:
            raise ReportError(f"corner report: {corner} lacks a setup or hold slack")
    return slacks


def worst(slacks, kind):
    return min(values[kind] for values in slacks.values())


def stock_setup_slack(finish_report):
    """The stock final report's worst setup slack over all corners, printed to 10 ps."""
    match = re.search(r"^worst slack max (\S+)$", finish_report, re.M)
    if not match:
        raise ReportError("final report: no worst slack max")
    try:
        return float(match.group(1))
    except ValueError:
        raise ReportError(f"final report: worst slack {match.group(1)!r} is not a number") from None


def clock(sdc, name="p1"):
    """Period and waveform of a create_clock in an SDC, the waveform defaulting to a 50% duty cycle."""
    match = re.search(r"^create_clock\s+-name\s+" + name + r"\s+(.*)$", sdc, re.M)
    if not match:
        raise ReportError(f"SDC: no clock {name}")
    period = re.search(r"-period\s+([\d.]+)", match.group(1))
    if not period:
        raise ReportError(f"SDC: clock {name} has no period")
    period = float(period.group(1))
    waveform = re.search(r"-waveform\s+\{\s*([\d.]+)\s+([\d.]+)\s*\}", match.group(1))
    edges = (float(waveform.group(1)), float(waveform.group(2))) if waveform else (0.0, period / 2)
    return period, edges


def derates(sdc):
    found = {}
    for early_late, value in re.findall(r"^set_timing_derate\s+-(early|late)\s+([\d.]+)\s*$", sdc, re.M):
        found[early_late] = float(value)
    return found


def check_final_sdc(source_sdc, final_sdc):
    """The routed design must be timed with the source's p1 waveform and at least the 5% derate."""
    if clock(final_sdc) != clock(source_sdc):
        raise ReportError(f"final SDC times p1 as {clock(final_sdc)}, the source as {clock(source_sdc)}")
    found = derates(final_sdc)
    if found.get("early", 1.0) > DERATE_EARLY or found.get("late", 1.0) < DERATE_LATE:
        raise ReportError(f"final SDC derates {found}, under the 5% early and late")


def figures(work, source_sdc):
    work = Path(work)
    reports = work / "reports" / DESIGN
    check_final_sdc(read(source_sdc), read(work / "results" / DESIGN / "6_final.sdc"))
    violations = route_violations(read(work / "logs" / DESIGN / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    slacks = corner_slacks(read(reports / "6_finish_corners.rpt"))

    setup = worst(slacks, "max")
    stock = stock_setup_slack(read(reports / "6_finish.rpt"))
    if abs(setup - stock) > 0.0051:
        raise ReportError(f"corner report's worst setup slack {setup} differs from the final report's {stock}")
    return {"violations": violations, "setup_slack_ns": setup, "hold_slack_ns": worst(slacks, "min")}


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 flow/reports.py WORK_FOLDER")
    try:
        values = figures(argv[1], Path(__file__).with_name("conversion_control.sdc"))
    except ReportError as error:
        sys.exit(f"flow reports: {error}")
    print(f"violations = {values['violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    main(sys.argv)
