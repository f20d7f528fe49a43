"""Known-answer runs of the comparator bench's threshold search on a stand-in comparator."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(os.environ.get("BENCH_ROOT", Path(__file__).resolve().parents[1]))
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)


def run_deck(folder, deck, cells):
    body = (ROOT / "benches" / deck).read_text().split("\n", 1)[1]
    text = f"* {deck} on stand-in cells\n.lib {KIT} tt\n.param vdd=1.8\n.temp 27\n{cells}\n{body}"
    path = Path(folder).resolve() / "run.sp"
    path.write_text(text)
    (path.parent / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                            timeout=1200)
    (Path(folder) / "run.log").write_text(result.stdout + result.stderr)
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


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
