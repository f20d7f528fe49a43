"""Runs a bench deck on the kit's tt models with stand-in cells in place of the project's blocks."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(os.environ.get("BENCH_ROOT", Path(__file__).resolve().parents[1]))
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)


def run_deck(folder, deck, cells, drop_includes=False, kit=True):
    """Return the figures that the deck prints; drop_includes leaves out its .include lines, and stand-ins without
    kit devices can leave out the kit, which takes about 12 s to load."""
    body = (ROOT / "benches" / deck).read_text().split("\n", 1)[1]
    if drop_includes:
        body = "\n".join(line for line in body.split("\n") if not line.startswith(".include"))
    models = f".lib {KIT} tt\n" if kit else ""
    text = f"* {deck} on stand-in cells\n{models}.param vdd=1.8\n.temp 27\n{cells}\n{body}"
    path = Path(folder).resolve() / "run.sp"
    path.write_text(text)
    (path.parent / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                            timeout=1200)
    (path.parent / "run.log").write_text(result.stdout + result.stderr)
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def clocked_comparator(trip):
    """Edge-triggered stand-in comparator: its outputs latch high on clk rising where trip, a B-source expression of
    its ports, is positive, and hold until the next rising edge."""
    return f"""
.subckt comparator inp inn refp refn clk pdb outp outn vdd vss
bd d vss v = ({trip}) > 0 ? 1 : 0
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
