"""The power-down bench: its block currents on stand-in blocks, and the highest node at the start of its window."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from standin import ROOT, run_deck

sys.path.insert(0, str(ROOT / "benches"))

import pd_current_post as post  # noqa: E402
from sense_supplies import sense  # noqa: E402

CASES = ROOT / "tests" / "cases" / "pd_current"
STATE = CASES / "state.raw"


def raw_text(nodes, points=1):
    """An ngspice ASCII raw file holding the given node voltages and one current, at 200 ns and later."""
    names = [("time", "time")] + [(f"v({node})", "voltage") for node in nodes] + [("i(vsupply)", "current")]
    lines = ["Title: test", "Plotname: Transient Analysis (cut out)", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{number}\t{name}\t{kind}" for number, (name, kind) in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        values = [200e-9 + point * 1e-9] + list(nodes.values()) + [-5e-6]
        lines.append(f" {point}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def report_of(tmp_path, text):
    path = tmp_path / "start.raw"
    path.write_text(text)
    return post.report(post.read_raw(path))


# the state at the start

def test_known_state_gives_the_highest_node_and_its_margin():
    lines, error = post.report(post.read_raw(STATE))
    assert lines[0] == "start_max_v = 2.3120"
    assert lines[1] == "start_margin_mv = -422.0"
    assert "xdut.xflash.xc3.sp_mid" in lines[2] and "0.200 us" in lines[2]
    assert "xdut.xflash.xc3.sp_mid 2.312 V" in error
    assert "sn_mid" not in error


def test_currents_are_not_nodes():
    nodes = post.node_voltages(post.read_raw(STATE))
    assert "i(vsupply)" not in nodes and "vsupply" not in nodes
    assert nodes["vdd"] == pytest.approx(1.889997)


@pytest.mark.parametrize("above, fails", [(0.099, False), (0.101, True)])
def test_a_node_just_under_the_limit_passes_and_just_over_fails(tmp_path, above, fails):
    lines, error = report_of(tmp_path, raw_text({"vsup": 1.89, "xdut.x1.mid": 1.89 + above, "xdut.x2.mid": 0.7}))
    assert lines[0] == f"start_max_v = {1.89 + above:.4f}"
    assert lines[1] == f"start_margin_mv = {-above * 1e3:.1f}"
    assert (error is not None) == fails
    if fails:
        assert "xdut.x1.mid" in error and "xdut.x2.mid" not in error


def test_a_healthy_state_has_the_supply_as_its_highest_node(tmp_path):
    lines, error = report_of(tmp_path, raw_text({"vsup": 1.89, "vdd": 1.889997, "xdut.x1.mid": 1.2}))
    assert lines[0] == "start_max_v = 1.8900"
    assert lines[1] == "start_margin_mv = 0.0"
    assert error is None


@pytest.mark.parametrize("order", [("xdut.a", "xdut.b"), ("xdut.b", "xdut.a")])
def test_the_highest_node_wins_in_either_order(tmp_path, order):
    values = {"xdut.a": 1.95, "xdut.b": 2.4}
    nodes = {"vsup": 1.8, **{name: values[name] for name in order}}
    lines, error = report_of(tmp_path, raw_text(nodes))
    assert lines[0] == "start_max_v = 2.4000"
    assert "xdut.b" in lines[2]
    assert error.index("xdut.b 2.400 V") < error.index("xdut.a 1.950 V")


def test_the_supply_is_the_supply_node_not_the_highest(tmp_path):
    lines, _ = report_of(tmp_path, raw_text({"vsup": 1.62, "xdut.a": 1.8}))
    assert lines[1] == "start_margin_mv = -180.0"


# inputs that must fail

def garble(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old, new", [
    ("\t2.312000000000000e+00", "\t2.312000000000000e+0x"),
    ("\t2.312000000000000e+00", "\tnan"),
    ("\t7.450000000000000e-01\n", ""),
    ("No. Points: 1", "No. Points: 2"),
    ("No. Variables: 6", "No. Variables: 7"),
    ("\t3\tv(xdut.xflash.xc3.sp_mid)\tvoltage", "\t3\tv(xdut.xflash.xc3.sp_mid)"),
    ("Flags: real", "Flags: complex"),
    ("Values:", "Value:"),
    ("\tv(vsup)\t", "\tv(vtop)\t"),
    ("\ttime\ttime", "\ttime\tvoltage"),
    (" 0\t2.0", " 1\t2.0"),
])
def test_a_garbled_state_fails(tmp_path, old, new):
    with pytest.raises(post.RawError):
        report_of(tmp_path, garble(STATE.read_text(), old, new))


def test_a_missing_state_fails(tmp_path):
    with pytest.raises(post.RawError, match="cannot read"):
        post.read_raw(tmp_path / "start.raw")


def test_a_state_of_more_than_one_time_point_fails(tmp_path):
    with pytest.raises(post.RawError, match="one time point"):
        report_of(tmp_path, raw_text({"vsup": 1.8, "xdut.a": 1.0}, points=2))


def run_post(folder):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "pd_current_post.py")], env=environment,
                          capture_output=True, text=True, timeout=60)


def test_the_script_exits_non_zero_with_the_node_named(tmp_path):
    (tmp_path / "start.raw").write_text(STATE.read_text())
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert "start_max_v = 2.3120" in result.stdout
    assert "xdut.xflash.xc3.sp_mid" in result.stderr


def test_the_script_fails_without_its_state(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert "cannot read" in result.stderr


# the deck on stand-in blocks

def standin_cells(held=False, nodes=("vdd", "vrefp", "vrefn", "vcm")):
    top = (CASES / "standin_nailpipe.sp").read_text()
    if held:
        top = garble(top, "r1 vdd vss 3.6meg\n", "r1 vdd vss 3.6meg\nvheld held vss 2.3\n")
    return (ROOT / "benches" / "adc_sources.sp").read_text() + sense(top, nodes)


def test_the_deck_reads_each_blocks_known_current(tmp_path):
    figures = run_deck(tmp_path, "pd_current.sp", standin_cells(), drop_includes=True, kit=False)
    expected = {"pd_inverter_ua": 0.1, "bias_ua": 0.2, "clock_gate_ua": 0.4, "ladder_ua": 1.3, "stage1_ua": 2.0,
                "stage2_ua": 3.0, "flash_ua": 0.5, "control_ua": 0.6, "i_ua": 8.1}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-3), name
    assert figures["other_ua"] < 1e-3
    lines, error = post.report(post.read_raw(tmp_path / "start.raw"))
    assert lines[0] == "start_max_v = 1.8000"
    assert "0.200 us" in lines[2]
    assert error is None


def test_the_deck_gives_no_block_figure_without_its_sense_resistor(tmp_path):
    figures = run_deck(tmp_path, "pd_current.sp", standin_cells(nodes=("vdd", "vrefp", "vrefn")),
                       drop_includes=True, kit=False)
    assert "i_ua" in figures and "flash_ua" in figures
    assert "stage1_ua" not in figures and "stage2_ua" not in figures and "other_ua" not in figures


def test_the_deck_shows_a_node_held_above_the_supply(tmp_path):
    run_deck(tmp_path, "pd_current.sp", standin_cells(held=True), drop_includes=True, kit=False)
    lines, error = post.report(post.read_raw(tmp_path / "start.raw"))
    assert lines[0] == "start_max_v = 2.3000"
    assert "xdut.xflash.held 2.300 V" in error
