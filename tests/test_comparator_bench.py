"""Known-answer runs of the comparator bench's threshold search on a stand-in comparator."""

import pytest

from standin import ROOT, clocked_comparator, run_deck


def common_mode_comparator(offset_mid, offset_low, offset_high):
    """Stand-in whose trip lies offset_* above the tap difference, by input common mode, beside the ladder."""
    ladder = (ROOT / "build/xschem/ladder.spice").read_text()
    common_mode = "(v(inp) + v(inn)) / 2"
    offset = f"({common_mode} < 0.893 ? {offset_low} : ({common_mode} > 0.907 ? {offset_high} : {offset_mid}))"
    return ladder + clocked_comparator(f"(v(inp) - v(inn)) - (v(refp) - v(refn)) - {offset}")


@pytest.mark.parametrize("offsets, worst", [
    ((1e-3, 3e-3, 2e-3), 3.0),
    ((1e-3, 2e-3, 3e-3), 3.0),
    ((0.5e-3, 0.15, -0.12), 150.0),
])
def test_comparator_bench_takes_the_worst_common_mode(tmp_path, offsets, worst):
    figures = run_deck(tmp_path, "comparator.sp", common_mode_comparator(*offsets))
    assert figures["threshold_error_mv"] == pytest.approx(worst, abs=0.15)
    assert 0 < figures["t_decide_ns"] < 1


def test_comparator_bench_gives_no_figure_for_a_dead_comparator(tmp_path):
    figures = run_deck(tmp_path, "comparator.sp", common_mode_comparator(1e-3, 0.3, 0.3).replace(
        "bp op vss v = v(s) > 0.5 ? v(vdd) : 0", "bp op vss v = 0"))
    assert "threshold_error_mv" not in figures
