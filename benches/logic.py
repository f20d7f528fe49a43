"""Conversion control in Icarus: the model's vectors and the reset test, on the RTL and on the synthesised netlist."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import vectors  # noqa: E402

HD = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
RTL = ["rtl/conversion_control.sv", "rtl/dlclkp_model.sv"]
GATES = ["build/synth/conversion_control.v", str(HD / "verilog/primitives.v"), str(HD / "verilog/sky130_fd_sc_hd.v")]
GATE_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.1"]
FIGURE = re.compile(r"^(\w+) = (\d+)$", re.M)

BENCHES = {
    "model": ("rtl/conversion_control_model_tb.sv", "conversion_control_model_tb", ("failures", "vectors")),
    "reset": ("rtl/conversion_control_reset_tb.sv", "conversion_control_reset_tb", ("reset_unknown_bits",)),
}


class BenchError(RuntimeError):
    pass


def run(command, folder, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    (folder / log).write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed ({result.returncode}), see {folder / log}:\n{result.stdout}"
                         f"{result.stderr}")
    return result.stdout


def simulate(bench, netlist, folder, plusargs=()):
    source, top, names = BENCHES[bench]
    if netlist == "rtl":
        files, flags = RTL, ["-Wall"]
    else:
        files, flags = GATES, GATE_DEFINES
    for path in [source] + files:
        if not (ROOT / path).is_file():
            raise BenchError(f"missing {path}" + (" (make synth)" if path.startswith("build/") else ""))
    image = folder / f"{bench}_{netlist}.vvp"
    run(["iverilog", "-g2012", *flags, "-s", top, "-o", str(image), source, *files], folder,
        f"{bench}_{netlist}_build.log")
    output = run(["vvp", "-n", str(image), *plusargs], folder, f"{bench}_{netlist}.log")
    found = dict(FIGURE.findall(output))
    missing = [name for name in names if name not in found]
    if missing or len(FIGURE.findall(output)) != len(names):
        raise BenchError(f"{bench} on {netlist} printed {found}, not each of {names} once")
    return {name: int(found[name]) for name in names}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vectors", help="run on this vector file instead of writing one")
    args = parser.parse_args()
    if not args.out:
        sys.exit("no run folder: set SIGNOFF_DIR or give --out")
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        if args.vectors:
            path = Path(args.vectors).resolve()
            vectors.read(path)
        else:
            path = folder / "vectors.txt"
            stimulus = vectors.make_vectors()
            bubbles = vectors.write(stimulus, path)
            vectors.read(path)
            print(f"{path}: {len(stimulus.dout)} cycles, {int(stimulus.valid.sum())} checked codes, "
                  f"{bubbles} checked codes with a bubble")
        for netlist in ("rtl", "gates"):
            figures = simulate("model", netlist, folder, [f"+vectors={path}"])
            figures.update(simulate("reset", netlist, folder))
            print(f"# {netlist}")
            for name, value in figures.items():
                print(f"{name} = {value}")
    except (BenchError, vectors.VectorError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic bench cannot run: {error}")


if __name__ == "__main__":
    main()
