"""Known-answer runs of the measurements written inside the block decks, on stand-in circuits."""

import pytest

from standin import run_deck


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
