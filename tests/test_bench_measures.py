"""Known-answer runs of the measurements written inside the block decks, on stand-in circuits."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)


def run_deck(folder, deck, cells):
    """Run a bench deck on the kit's tt models with the given cells in place of the schematics."""
    body = (ROOT / "benches" / deck).read_text().split("\n", 1)[1]
    text = f"* {deck} on stand-in cells\n.lib {KIT} tt\n.param vdd=1.8\n.temp 27\n{cells}\n{body}"
    path = Path(folder) / "run.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def resistor_sampler(ohms):
    return f".subckt sampler in out clk clkb vdd vss\nr1 in out {ohms}\n.ends sampler\n"


def test_sampler_bench_reads_a_known_resistance(tmp_path):
    figures = run_deck(tmp_path, "sampler.sp", resistor_sampler(120))
    assert figures["r_on_max_ohm"] == pytest.approx(120, rel=0.05)
    assert figures["r_on_spread_ohm"] < 6


def test_sampler_bench_follows_half_the_resistance(tmp_path):
    figures = run_deck(tmp_path, "sampler.sp", resistor_sampler(60))
    assert figures["r_on_max_ohm"] == pytest.approx(60, rel=0.05)


def test_sampler_bench_gives_no_figure_for_an_open_switch(tmp_path):
    figures = run_deck(tmp_path, "sampler.sp", resistor_sampler("1e12"))
    assert "r_on_max_ohm" not in figures
