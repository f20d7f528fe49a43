import shutil
from pathlib import Path

import pytest

from flow import reports

CASES = Path(__file__).parent / "cases" / "flow"
SOURCE_SDC = Path(__file__).parents[1] / "flow" / "conversion_control.sdc"


def text(name):
    return (CASES / name).read_text()


# slacks by corner

def test_slow_setup_and_fast_hold_are_picked():
    slacks = reports.corner_slacks(text("corners_slow_setup_fast_hold.rpt"))
    assert slacks["slow"] == {"max": 18.6898, "min": 0.5614}
    assert reports.worst(slacks, "max") == 18.6898
    assert reports.worst(slacks, "min") == 0.1230


def test_fast_setup_and_slow_hold_are_picked_with_fast_first():
    slacks = reports.corner_slacks(text("corners_fast_setup_slow_hold.rpt"))
    assert reports.worst(slacks, "max") == 3.25
    assert reports.worst(slacks, "min") == 0.21


def test_negative_slack_stays_negative():
    slacks = reports.corner_slacks(text("corners_negative.rpt"))
    assert reports.worst(slacks, "max") == -1.357
    assert reports.worst(slacks, "min") == -0.0825


@pytest.mark.parametrize("name", [
    "corners_fast_missing.rpt",
    "corners_garbled_number.rpt",
    "corners_fast_twice.rpt",
    "corners_no_path.rpt",
    "corners_truncated.rpt",
])
def test_bad_corner_report_fails(name):
    with pytest.raises(reports.ReportError):
        reports.corner_slacks(text(name))


def test_empty_corner_report_fails():
    with pytest.raises(reports.ReportError):
        reports.corner_slacks("")


# routed violations

def test_clean_route_has_no_violation():
    assert reports.route_violations(text("route_clean.log"), text("drc_clean.rpt")) == 0


def test_last_drc_count_and_last_antenna_check_add_up():
    assert reports.route_violations(text("route_violations.log"), text("drc_three.rpt")) == 5


@pytest.mark.parametrize("log, drc", [
    ("route_unfinished.log", "drc_clean.rpt"),
    ("route_no_antenna.log", "drc_clean.rpt"),
    ("route_clean.log", "drc_three.rpt"),
    ("route_violations.log", "drc_clean.rpt"),
])
def test_unfinished_or_disagreeing_route_fails(log, drc):
    with pytest.raises(reports.ReportError):
        reports.route_violations(text(log), text(drc))


# final SDC

def test_final_sdc_keeps_p1_waveform_and_derate():
    reports.check_final_sdc(SOURCE_SDC.read_text(), text("final.sdc"))
    assert reports.clock(text("final.sdc")) == (200.0, (0.0, 95.0))


@pytest.mark.parametrize("name", ["final_lost_waveform.sdc", "final_no_derate.sdc", "final_small_derate.sdc"])
def test_final_sdc_without_waveform_or_derate_fails(name):
    with pytest.raises(reports.ReportError):
        reports.check_final_sdc(SOURCE_SDC.read_text(), text(name))


# whole work folder

def work_folder(root, corners="corners_slow_setup_fast_hold.rpt", finish="finish.rpt"):
    design = reports.DESIGN
    for folder, name, case in [
        ("logs", "5_2_route.log", "route_clean.log"),
        ("reports", "5_route_drc.rpt", "drc_clean.rpt"),
        ("reports", "6_finish_corners.rpt", corners),
        ("reports", "6_finish.rpt", finish),
        ("results", "6_final.sdc", "final.sdc"),
    ]:
        (root / folder / design).mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, root / folder / design / name)
    return root


def test_figures_of_a_work_folder(tmp_path):
    values = reports.figures(work_folder(tmp_path), SOURCE_SDC)
    assert values == {"violations": 0, "setup_slack_ns": 18.6898, "hold_slack_ns": 0.123}


def test_corner_report_must_agree_with_final_report(tmp_path):
    with pytest.raises(reports.ReportError):
        reports.figures(work_folder(tmp_path, corners="corners_fast_setup_slow_hold.rpt"), SOURCE_SDC)


@pytest.mark.parametrize("missing", ["reports/6_finish_corners.rpt", "reports/5_route_drc.rpt", "results/6_final.sdc"])
def test_missing_report_fails(tmp_path, missing):
    folder, name = missing.split("/")
    work = work_folder(tmp_path)
    (work / folder / reports.DESIGN / name).unlink()
    with pytest.raises(reports.ReportError):
        reports.figures(work, SOURCE_SDC)


def test_command_prints_figures_and_fails_on_missing_report(tmp_path, capsys):
    reports.main(["reports.py", str(work_folder(tmp_path))])
    assert capsys.readouterr().out.splitlines() == [
        "violations = 0", "setup_slack_ns = 18.6898", "hold_slack_ns = 0.1230"]
    (tmp_path / "reports" / reports.DESIGN / "6_finish.rpt").unlink()
    with pytest.raises(SystemExit) as stop:
        reports.main(["reports.py", str(tmp_path)])
    assert stop.value.code != 0
