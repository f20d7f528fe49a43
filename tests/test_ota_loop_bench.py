"""Known-answer runs of the loop-gain measurement in benches/ota_loop.sp, on linear stand-in MDACs."""

import math

import pytest

from standin import run_deck

MDAC_PORTS = ("inp inn outp outn ps psb pse pseb pa pab hi0 lo0 hi1 lo1 hi2 lo2 "
              "vrefp vrefn vcmi vcmo vcas ibias pre preb vdd vss")

# Two-pole OTA: a first stage of 2 gm1 R1 = 100 with its pole at 15.9 kHz, an output stage of
# 2 gm2 Ro = 10, a common-mode stage of gcm Ro = 50 driven from ctl, Cf = 200 fF over Cs = 600 fF
# (beta = 0.25, so T0 = 250 or 47.96 dB) and 190 fF sense capacitors onto ctl with 100 fF to ground.
OTA_BODY = """g1p vcmo {x1} {sumn} {sump} {gm1}
g1n vcmo {x2} {sump} {sumn} {gm1}
r1p {x1} vcmo 1meg
r1n {x2} vcmo 1meg
c1p {x1} vcmo 10p
c1n {x2} vcmo 10p
g2p vcmo outp {x1} {x2} 500u
g2n vcmo outn {x2} {x1} 500u
gcmp outp vcmo {ctl} {vcmfb} 5m
gcmn outn vcmo {ctl} {vcmfb} 5m
rop outp vcmo 10k
ron outn vcmo 10k
cop outp 0 {co}
con outn 0 {co}
csensep outp {ctl} 190f
csensen outn {ctl} 190f
cctl {ctl} 0 100f
vfb {vcmfb} 0 0.9
"""


def flat_mdac1(co="1p", gm1="50u"):
    """mdac1 as an extracted netlist gives it: flat, with the OTA's nets named xota_*."""
    nets = dict(x1="xota_x1", x2="xota_x2", ctl="xota_ctl", vcmfb="xota_vcmfb", sump="sump", sumn="sumn")
    return (f".subckt mdac1 {MDAC_PORTS}\n"
            "cfp outp sump 200f\ncfn outn sumn 200f\ncsp sump 0 600f\ncsn sumn 0 600f\n"
            + OTA_BODY.format(co=co, gm1=gm1, **nets) + ".ends mdac1\n")


def hierarchical_mdac2(co="1p"):
    """mdac2 as the schematic gives it: the OTA is the instance xota."""
    return (".subckt ota_standin sump sumn outp outn vcmo\n"
            + OTA_BODY.format(co=co, gm1="50u", x1="x1", x2="x2", ctl="ctl", vcmfb="vcmfb",
                              sump="sump", sumn="sumn")
            + ".ends ota_standin\n"
            f".subckt mdac2 {MDAC_PORTS}\n"
            "cfp outp sump 200f\ncfn outn sumn 200f\ncsp sump 0 600f\ncsn sumn 0 600f\n"
            "xota sump sumn outp outn vcmo ota_standin\n.ends mdac2\n")


OTHERS = """.subckt bias pd pdb ibias1 ibias2 vcmi vcas vdd vss
vi vcmi vss 0.6
vc vcas vss 0.4
r1 ibias1 vss 10k
r2 ibias2 vss 10k
.ends bias
.subckt load_ota vcmo
rc ctl vcmo 1meg
rf vcmfb vcmo 1meg
.ends load_ota
.subckt load_mdac outp outn
xota outp load_ota
.ends load_mdac
.subckt stage2 inp inn outp outn ps psb pse pseb pa pab clk t0 t1 t2 t3 t4 t5
+ tap3 tap5 tap7 tap9 tap11 tap13 vrefp vrefn vcmi vcmo vcas ibias pre preb pdb vdd vss
cinp inp 0 1p
cinn inn 0 1p
rop outp 0 1meg
ron outn 0 1meg
xmdac outp outn load_mdac
.ends stage2
.subckt flash4 inp inn clk f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 pdb vdd vss
cinp inp 0 100f
cinn inn 0 100f
.ends flash4
"""


def run_loop_deck(folder, mdac1, mdac2):
    """Run the loop deck with stand-ins for every block it builds."""
    return run_deck(folder, "ota_loop.sp", mdac1 + mdac2 + OTHERS, drop_includes=True)


def two_pole_margin(c_out):
    """Phase margin of T0 / ((1 + jf/p1)(1 + jf/p2)) with the stand-in OTA's poles."""
    p1 = 1 / (2 * math.pi * 1e6 * 10e-12)
    p2 = 1 / (2 * math.pi * 10e3 * c_out)
    f = 1e3
    while 250 / abs((1 + 1j * f / p1) * (1 + 1j * f / p2)) > 1:
        f *= 1.001
    return 180 - math.degrees(math.atan(f / p1) + math.atan(f / p2))


def test_loop_gain_of_a_known_loop(tmp_path):
    figures = run_loop_deck(tmp_path, flat_mdac1(), hierarchical_mdac2())
    assert figures["loop_gain_mdac1_db"] == pytest.approx(20 * math.log10(250), abs=0.5)
    assert figures["gain_db"] == pytest.approx(60, abs=0.5)

    # each output carries 1 pF of its own, Cf over Cs (150 fF) and a sense capacitor (190 fF),
    # and its load: the stage-2 stand-in's 1 pF for mdac1, the flash stand-in's 100 fF for mdac2
    assert figures["pm_dm_mdac1_deg"] == pytest.approx(two_pole_margin(2.34e-12), abs=1.5)
    assert figures["pm_dm_mdac2_deg"] == pytest.approx(two_pole_margin(1.44e-12), abs=1.5)
    assert 60 < figures["pm_cm_mdac1_deg"] < 120


def test_half_the_first_stage_reads_6_db_less(tmp_path):
    figures = run_loop_deck(tmp_path, flat_mdac1(gm1="25u"), hierarchical_mdac2())
    assert figures["loop_gain_mdac1_db"] == pytest.approx(20 * math.log10(125), abs=0.5)


@pytest.mark.parametrize("slow", ["mdac1", "mdac2"])
def test_worst_margin_is_kept_in_either_order(tmp_path, slow):
    heavy = "5p"
    mdac1 = flat_mdac1(co=heavy if slow == "mdac1" else "1p")
    mdac2 = hierarchical_mdac2(co=heavy if slow == "mdac2" else "1p")
    figures = run_loop_deck(tmp_path, mdac1, mdac2)
    fast = "mdac2" if slow == "mdac1" else "mdac1"
    assert figures[f"pm_dm_{slow}_deg"] < figures[f"pm_dm_{fast}_deg"] - 5
    assert figures["pm_dm_deg"] == pytest.approx(figures[f"pm_dm_{slow}_deg"])


def test_positive_feedback_voids_the_margin(tmp_path):
    figures = run_loop_deck(tmp_path, flat_mdac1(gm1="-50u"), hierarchical_mdac2())
    assert figures["pm_dm_deg"] < 0


def test_missing_control_node_fails_both_margins(tmp_path):
    mdac1 = flat_mdac1().replace("xota_ctl", "cmfb_ctl")
    figures = run_loop_deck(tmp_path, mdac1, hierarchical_mdac2())
    assert "pm_cm_deg" not in figures
    assert figures["pm_dm_deg"] < 0


def test_missing_summing_node_fails(tmp_path):
    mdac1 = flat_mdac1().replace("sump", "sum_p")
    figures = run_loop_deck(tmp_path, mdac1, hierarchical_mdac2())
    assert "pm_dm_deg" not in figures or figures["pm_dm_deg"] < 0
    assert "loop_gain_mdac1_db" not in figures or figures["loop_gain_mdac1_db"] < 20
