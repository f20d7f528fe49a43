"""Parallel-device merging of mdac1's extracted netlist."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from merge_parallel import NetlistError, merge  # noqa: E402

CASES = ROOT / "tests/cases/merge_parallel"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def devices(text):
    """Each card of a netlist by name: its fields up to the parameters, and its parameters."""
    found = {}
    for line in text.splitlines():
        if line[:1] in ("X", "C"):
            tokens = line.split()
            found[tokens[0]] = ([t for t in tokens[1:] if "=" not in t],
                                dict(t.split("=") for t in tokens if "=" in t))
    return found


@pytest.fixture
def small_cell():
    text, before, after = merge((CASES / "small_cell.spice").read_text())
    return devices(text), before, after


def test_parallel_fingers_either_way_round_become_one_instance(small_cell):
    cards, _, _ = small_cell
    nets, values = cards["X0"]
    assert nets == ["a", "g", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    assert (values["m"], values["mult"], values["w"], values["l"]) == ("3", "3", "1", "0.15")
    assert "X1" not in cards and "X2" not in cards


def test_junctions_keep_their_totals_on_each_net(small_cell):
    cards, _, _ = small_cell
    values = cards["X0"][1]
    # on a: 0.29 + 0.145 (X1 turned round) + 0.145; on vss: 0.145 + 0.145 + 0.29
    assert float(values["ad"]) * 3 == pytest.approx(0.58)
    assert float(values["as"]) * 3 == pytest.approx(0.58)
    assert float(values["pd"]) * 3 == pytest.approx(5.16)
    assert float(values["ps"]) * 3 == pytest.approx(5.16)


def test_unequal_junctions_follow_the_turned_finger():
    text = (".subckt cell a b g\n"
            "X0 a g b b sky130_fd_pr__nfet_01v8 ad=0.4 pd=1 as=0.1 ps=2 w=1 l=0.15\n"
            "X1 b g a b sky130_fd_pr__nfet_01v8 ad=0.2 pd=3 as=0.8 ps=4 w=1 l=0.15\n"
            ".ends cell\n")
    values = devices(merge(text)[0])["X0"][1]
    assert (float(values["ad"]), float(values["as"])) == pytest.approx((0.6, 0.15))
    assert (float(values["pd"]), float(values["ps"])) == pytest.approx((2.5, 2.5))


def test_a_series_pair_stays_two_devices(small_cell):
    cards, _, _ = small_cell
    assert cards["X3"][0][:3] == ["a", "g", "mid"]
    assert cards["X4"][0][:3] == ["mid", "g", "b"]
    assert "m" not in cards["X3"][1] and "m" not in cards["X4"][1]


def test_unequal_length_or_width_stays_apart(small_cell):
    cards, _, _ = small_cell
    assert cards["X5"][1]["l"] == "0.15" and cards["X6"][1]["l"] == "0.5"
    assert cards["X7"][1]["w"] == "1"
    assert not any("m" in cards[name][1] for name in ("X5", "X6", "X7"))


def test_capacitors_between_the_same_nets_add_up(small_cell):
    cards, before, after = small_cell
    assert cards["C0"] == (["a", "b", "1.25e-15"], {})
    assert "C1" not in cards
    assert cards["C2"] == (["a", "vss", "3e-16"], {})
    assert (before["capacitor"], after["capacitor"]) == (4, 3)


def test_mim_units_on_the_same_plates_merge_and_others_pass(small_cell):
    cards, before, after = small_cell
    assert cards["X9"][1]["m"] == "2" and cards["X9"][1]["mult"] == "2"
    assert "X10" not in cards and "m" not in cards["X11"][1]
    assert cards["X8"] == (["b", "mid", "vss", "sky130_fd_pr__res_high_po_0p35"], {"l": "40"})
    assert (before["transistor"], after["transistor"]) == (8, 6)


def test_a_card_continued_on_the_next_line_is_read_whole():
    text = (".subckt cell a g vss\n"
            "X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58\n"
            "+ as=0.29 ps=2.58 w=1 l=0.15\n"
            "X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15\n"
            ".ends cell\n")
    assert devices(merge(text)[0])["X0"][1]["m"] == "2"


@pytest.mark.parametrize("line", [
    "X20 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=",
    "X20 a g vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15",
    "X20 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1",
    "X20 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 nf=2",
    "C20 a b",
    "C20 a b 1e-15x",
    "Q20 a b vss npn",
    "X0 a vss sky130_fd_pr__cap_mim_m3_1 l=9.81 w=9.81",
    "X20 a g vss vss ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15",
    "X20",
])
def test_a_garbled_line_fails(line):
    text = (CASES / "small_cell.spice").read_text().replace(".ends cell", f"{line}\n.ends cell")
    with pytest.raises(NetlistError):
        merge(text)


def test_a_netlist_without_its_end_fails():
    with pytest.raises(NetlistError):
        merge((CASES / "small_cell.spice").read_text().replace(".ends cell", ""))


def test_the_command_fails_on_a_garbled_netlist(tmp_path):
    source = tmp_path / "garbled.spice"
    source.write_text((CASES / "small_cell.spice").read_text().replace("l=0.5", "l=0.5 w"))
    result = subprocess.run([sys.executable, str(ROOT / "layout/merge_parallel.py"), str(source),
                             str(tmp_path / "merged.spice")], capture_output=True, text=True)
    assert result.returncode != 0 and "unexpected parameter" in result.stderr
    assert not (tmp_path / "merged.spice").exists()


def test_merged_fingers_simulate_as_the_fingers_apart(tmp_path):
    """Drain current over a sweep, and drain capacitance with the gate off, where the junctions weigh most.

    The kit's charges are not symmetric at a drain-source voltage of exactly zero, where a finger turned round
    reads another capacitance, so the capacitance is taken at 0.9 V."""
    apart = (CASES / "four_fingers.spice").read_text()
    merged = merge(apart)[0].replace(" fingers", " fingers_merged")
    assert devices(merged)["X0"][1]["m"] == "4"
    deck = f"""* four fingers apart and merged
.lib {KIT} tt
.temp 27
{apart}
{merged}
vg g 0 0.9
vd d 0 0.9 ac 1
va d da 0
vm d dm 0
xa da g 0 0 fingers
xm dm g 0 0 fingers_merged
.control
dc vd 0 1.8 0.05
let error = maximum(abs(i(va) - i(vm))) / maximum(abs(i(va)))
let current = i(va)[18]
echo "dc_error = $&error"
echo "dc_current = $&current"
alter vg dc = 0
ac lin 1 1e8 1e8
let capacitance = imag(i(va)) / (2 * pi * 1e8)
let error = abs(imag(i(va)) - imag(i(vm))) / abs(imag(i(va)))
echo "ac_capacitance = $&capacitance"
echo "ac_error = $&error"
.endc
.end
"""
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)\s*$", result.stdout, re.M)}
    assert set(figures) == {"dc_error", "dc_current", "ac_capacitance", "ac_error"}, result.stdout + result.stderr
    assert 1e-4 < abs(figures["dc_current"]) < 1e-2
    assert 1e-15 < abs(figures["ac_capacitance"]) < 1e-12
    assert figures["dc_error"] < 1e-4
    assert figures["ac_error"] < 1e-4
