"""ngspice runs of the model bench's block decks, with the corner's header and the listed cells."""

import os
import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$", re.M)


class SimulationError(RuntimeError):
    pass


def compose(deck, header, netlist, root=ROOT, netlist_body=None, text=None):
    """Deck text (from benches/DECK, or text) with the header and the cells included after its title line."""
    title, body = (text if text is not None else (Path(root) / "benches" / deck).read_text()).split("\n", 1)
    body = body.replace("$ROOT", str(root))
    if netlist_body is not None:
        body = netlist_body.replace("$ROOT", str(root)) + "\n" + body
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def run(text, folder, timeout=1200):
    """Run a deck in its own folder; returns (figures, log). Any ngspice error fails the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    start = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{folder.name}: ngspice ran past {timeout} s") from error
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    seconds = time.monotonic() - start
    if result.returncode != 0:
        raise SimulationError(f"{folder.name}: ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    for line in log.splitlines():
        lower = line.lower()
        if lower.startswith("error") or "fatal" in lower or "simulation(s) aborted" in lower \
                or "timestep too small" in lower:
            raise SimulationError(f"{folder.name}: {line.strip()}")
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return figures, log, seconds
