"""Known-answer runs of the comparator bench's threshold ramp on a stand-in comparator."""

import pytest

from standin import ROOT, clocked_comparator, run_deck


def common_mode_comparator(offset_mid, offset_stage1, offset_stage2):
    """Stand-in whose trip lies offset_* above the tap difference, by input common mode (0.9 V, 9 mV and
    4 mV below it), beside the ladder."""
    ladder = (ROOT / "build/xschem/ladder.spice").read_text()
    common_mode = "(v(inp) + v(inn)) / 2"
    offset = (f"({common_mode} < 0.8935 ? {offset_stage1} : ({common_mode} < 0.898 ? {offset_stage2} : "
              f"{offset_mid}))")
    return ladder + clocked_comparator(f"(v(inp) - v(inn)) - (v(refp) - v(refn)) - {offset}")


@pytest.mark.parametrize("offsets, worst", [
    ((1e-3, 3e-3, 2e-3), 3.0),
    ((1e-3, 2e-3, 3e-3), 3.0),
    ((-4.1e-3, 0.5e-3, 1e-3), 4.1),
])
def test_comparator_bench_takes_the_worst_common_mode(tmp_path, offsets, worst):
    figures = run_deck(tmp_path, "comparator.sp", common_mode_comparator(*offsets))
    assert figures["threshold_error_mv"] == pytest.approx(worst, abs=0.55)
    assert 0 < figures["t_decide_ns"] < 1


def test_comparator_bench_gives_no_figure_beyond_its_ramp(tmp_path):
    figures = run_deck(tmp_path, "comparator.sp", common_mode_comparator(1e-3, 1e-3, 35e-3))
    assert "threshold_error_mv" not in figures


def test_comparator_bench_gives_no_figure_for_a_dead_comparator(tmp_path):
    figures = run_deck(tmp_path, "comparator.sp", common_mode_comparator(1e-3, 1e-3, 1e-3).replace(
        "bp op vss v = v(s) > 0.5 ? v(vdd) : 0", "bp op vss v = 0"))
    assert "threshold_error_mv" not in figures
