"""Known-answer runs of the comparator bench's threshold search on a stand-in comparator."""

import pytest

from standin import ROOT, run_deck


def clocked_comparator(offset_mid, offset_low, offset_high):
    """Edge-triggered comparator whose trip lies offset_* above the tap difference, by input common mode."""
    ladder = (ROOT / "build/xschem/ladder.spice").read_text()
    return ladder + f"""
.subckt comparator inp inn refp refn clk outp outn vdd vss
bd d vss v = ((v(inp) - v(inn)) - (v(refp) - v(refn))
+ - ((v(inp) + v(inn)) / 2 < 0.893 ? {offset_low} : ((v(inp) + v(inn)) / 2 > 0.907 ? {offset_high} : {offset_mid}))) > 0 ? 1 : 0
s1 d m vss clk low_on
cm m vss 10f
bm mb vss v = v(m)
s2 mb s clk vss high_on
cs s vss 10f
bp op vss v = v(s) > 0.5 ? v(vdd) : 0
bn on vss v = v(s) > 0.5 ? 0 : v(vdd)
rp op outp 1k
rn on outn 1k
cp outp vss 20f
cn outn vss 20f
.model high_on sw vt=0.9 vh=0.01 ron=100 roff=1e12
.model low_on sw vt=-0.9 vh=0.01 ron=100 roff=1e12
.ends comparator
"""


@pytest.mark.parametrize("offsets, worst", [
    ((1e-3, 3e-3, 2e-3), 3.0),
    ((1e-3, 2e-3, 3e-3), 3.0),
    ((0.5e-3, 0.15, -0.12), 150.0),
])
def test_comparator_bench_takes_the_worst_common_mode(tmp_path, offsets, worst):
    figures = run_deck(tmp_path, "comparator.sp", clocked_comparator(*offsets))
    assert figures["threshold_error_mv"] == pytest.approx(worst, abs=0.15)
    assert 0 < figures["t_decide_ns"] < 1


def test_comparator_bench_gives_no_figure_for_a_dead_comparator(tmp_path):
    figures = run_deck(tmp_path, "comparator.sp", clocked_comparator(1e-3, 0.3, 0.3).replace(
        "bp op vss v = v(s) > 0.5 ? v(vdd) : 0", "bp op vss v = 0"))
    assert "threshold_error_mv" not in figures
