"""The power bench's sense-source copy of a SPICE level."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from sense_supplies import sense  # noqa: E402

LEVEL = """* two blocks
.subckt top vdd vss vrefp vrefn a
xone a b vdd vss one
xtwo b c
+ vrefp vrefn vdd vss two
r1 c vss 1k
.ends top
"""


def test_each_instance_gets_its_own_supply_and_reference_nodes():
    text = sense(LEVEL)
    assert "xone a b vdd_xone vss one" in text
    assert "+ vrefp_xtwo vrefn_xtwo vdd_xtwo vss two" in text
    assert "r_sense_vdd_xone vdd vdd_xone 1m" in text
    assert "r_sense_vrefp_xtwo vrefp vrefp_xtwo 1m" in text
    assert "r_sense_vrefp_xone" not in text
    assert "r1 c vss 1k" in text


def test_sense_sources_stay_inside_the_subcircuit():
    lines = sense(LEVEL).splitlines()
    assert lines.index(".ends top") > max(n for n, line in enumerate(lines) if line.startswith("r_sense"))


def test_a_node_name_that_only_starts_like_the_supply_is_left_alone():
    text = sense(".subckt top vdd\nxone vdda vdd one\n.ends top\n")
    assert "xone vdda vdd_xone one" in text


def test_an_instance_without_supply_fails():
    with pytest.raises(ValueError, match="xone"):
        sense(".subckt top vdd\nxone a b one\n.ends top\n")


def test_an_instance_outside_a_subcircuit_fails():
    with pytest.raises(ValueError):
        sense("xone a vdd one\n")


def test_a_chosen_node_list_senses_the_common_mode_but_not_a_longer_name():
    text = sense(".subckt top vdd vcm\nxone vcmi vcm vdd one\n.ends top\n", ("vdd", "vcm"))
    assert "xone vcmi vcm_xone vdd_xone one" in text
    assert "r_sense_vcm_xone vcm vcm_xone 1m" in text
