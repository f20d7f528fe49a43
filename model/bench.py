"""Model bench: block simulations at one corner and sample, params.json, the model's SNDR and its residue check."""

import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from model import blocks, spice
from model.measure import MeasureError, read_table, sndr_db

RECORD = 4096
SIGNAL_BIN = 2039
AMPLITUDE_V = 0.5 * 10 ** (-1 / 20)
NOISE_SEED = 1

COMPARATOR_PERIOD = 25e-9
COMPARATOR_CLOCKS = 40
COMPARATOR_FIRST_EDGE = 12.6e-9
STAGE_INSTANCES = tuple(f"s{n}" for n in range(1, 7))
FLASH_INSTANCES = STAGE_INSTANCES + ("f1", "f2")
UNITS = 16
AC_FREQUENCY = 1e6

RESIDUE_PERIOD = 200e-9
RESIDUE_FIRST = 2
RESIDUE_LEVELS = 14
RESIDUE_SAMPLE_AT = 94e-9


class BenchError(RuntimeError):
    pass


class Run:
    """One corner and sample: where the decks run, what they include, and the time each part took."""

    def __init__(self, environ=os.environ):
        try:
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.corner = environ["SIGNOFF_CORNER"]
        except KeyError as error:
            raise BenchError(f"{error.args[0]} is not set") from error
        self.seed = sample_seed(environ.get("SIGNOFF_SEED", ""))
        self.seconds = {}

    def simulate(self, part, deck, prefix=None, text=None):
        start = time.monotonic()
        text = spice.compose(deck, self.header, self.netlist, netlist_body=prefix, text=text)
        figures, _, _ = spice.run(text, self.folder / part)
        self.seconds[part] = self.seconds.get(part, 0) + time.monotonic() - start
        return figures

    def table(self, part, name):
        return read_table(self.folder / part / name)


def sample_seed(text):
    """The mismatch sample's seed, or None for a nominal run, where signoff leaves SIGNOFF_SEED empty."""
    text = text.strip()
    if not text:
        return None
    if not re.fullmatch(r"\d+", text):
        raise BenchError(f"SIGNOFF_SEED is {text!r}, not a whole number")
    return int(text)


# block simulations

def passives(run):
    """Ladder thresholds and vref with the board's reference, unit capacitance and its spread."""
    stage1 = blocks.mim_units(Path(run.netlist).read_text(), "mdac1")
    stage2 = blocks.mim_units((spice.ROOT / "spice/mdac2.sp").read_text(), "mdac2")
    prefix = (f".param unit1_w={stage1[0]} unit1_l={stage1[1]} unit2_w={stage2[0]} unit2_l={stage2[1]}")
    figures = run.simulate("passives", "model/passives.sp", prefix)

    taps = [blocks.figure(figures, f"tap_v{n}") for n in range(17)]
    units = {}
    for unit in ("a", "b"):
        units[unit] = np.array([
            blocks.capacitance(blocks.figure(figures, f"unit_re_{unit}{n}"),
                               blocks.figure(figures, f"unit_im_{unit}{n}"), AC_FREQUENCY)
            for n in range(1, UNITS + 1)])
    return {
        "vref_v": blocks.figure(figures, "vref_v"),
        "thresholds_v": blocks.thresholds(taps),
        "unit_cap_f": [float(units["a"].mean()), float(units["b"].mean())],
        "cap_unit_sigma_by_stage": [blocks.spread(units[u]) / float(units[u].mean()) for u in ("a", "b")],
    }


def comparators(run):
    """Offset spread of the stage and flash comparators from separate instances, one ramp each."""
    run.simulate("comparators", "model/comparators.sp")
    trips, dither = blocks.ramp_trips(run.table("comparators", "trips.txt"), FLASH_INSTANCES, COMPARATOR_PERIOD,
                                      COMPARATOR_FIRST_EDGE, COMPARATOR_CLOCKS)
    stage = [trips[name] for name in STAGE_INSTANCES]
    flash = [trips[name] for name in FLASH_INSTANCES]
    return {"stage": blocks.spread(stage), "flash": blocks.spread(flash),
            "stage_mean": float(np.mean(stage)), "flash_mean": float(np.mean(flash)),
            "dither": max(dither.values())}


def loop_deck():
    """ota_loop.sp's circuit under the model's own control block, loop.sp."""
    circuit = (spice.ROOT / "benches/ota_loop.sp").read_text().split("\n", 1)[1]
    if circuit.count("\n.control\n") != 1:
        raise BenchError("ota_loop.sp has no single control block")
    circuit = circuit.split("\n.control\n", 1)[0]
    title, control = (spice.ROOT / "benches/model/loop.sp").read_text().split("\n", 1)
    return f"{title}\n{circuit}\n{control}"


def loops_and_amplify_noise(run):
    """T0, crossover and margin of each MDAC's differential loop, and its output noise while amplifying."""
    figures = run.simulate("loop", None, text=loop_deck())
    loops = [blocks.loop(figures, mdac) for mdac in ("mdac1", "mdac2")]
    noise = [blocks.integrated_rms(*blocks.noise_spectrum(run.table("loop", f"amplify{stage}.txt")))
             for stage in (1, 2)]
    return loops, noise


def sample_noise(run):
    """Input-referred sampled noise of each stage."""
    run.simulate("sample_noise", "model/sample_noise.sp")
    return [blocks.integrated_rms(*blocks.noise_spectrum(run.table("sample_noise", f"sample{stage}.txt")))
            for stage in (1, 2)]


def amplify_time():
    """From the rise of the amplifying phase s2 to the fall of s2e, where stage 2 takes the residue."""
    deck = (spice.ROOT / "benches/model/residue.sp").read_text()
    pulses = {}
    for name in ("vs2", "vs2e"):
        match = re.search(rf"^{name} \S+ 0 pulse\(0 \{{vdd\}} ([\d.]+)n ([\d.]+)n ([\d.]+)n ([\d.]+)n", deck, re.M)
        if not match:
            raise BenchError(f"residue.sp has no phase source {name}")
        pulses[name] = [float(value) * 1e-9 for value in match.groups()]
    delay, rise, _, _ = pulses["vs2"]
    delay_e, rise_e, fall_e, width_e = pulses["vs2e"]
    return (delay_e + rise_e + width_e + fall_e / 2) - (delay + rise / 2)


def parameters(run):
    passive = passives(run)
    offsets = comparators(run)
    loop, amplify_noise = loops_and_amplify_noise(run)
    sampled_noise = sample_noise(run)
    amplify_s = amplify_time()
    stages = []
    for index, name in enumerate(("stage1", "stage2")):
        gain, crossover, margin = loop[index]

        # A two-pole loop has at most 90 deg of margin. mdac2's reads a little over 90 deg, from a zero
        # of its loop, so the model takes it as the single-pole loop that 90 deg describes.
        stages.append({
            "name": name,
            "unit_cap_f": passive["unit_cap_f"][index],
            "loop_gain_db": gain,
            "crossover_hz": crossover,
            "phase_margin_deg": min(margin, 90.0),
            "phase_margin_measured_deg": margin,
            "amplify_s": amplify_s,
            "sample_noise_v_rms": sampled_noise[index],
            "amplify_noise_v_rms": amplify_noise[index],
        })
    return {
        "corner": run.corner,
        "seed": 0 if run.seed is None else run.seed,
        "nominal": run.seed is None,
        "vref_v": passive["vref_v"],
        "thresholds_v": passive["thresholds_v"],
        "comparator_offset_sigma_v": {"stage": offsets["stage"], "flash": offsets["flash"]},
        "comparator_offset_mean_v": {"stage": offsets["stage_mean"], "flash": offsets["flash_mean"]},
        "comparator_dither_v": offsets["dither"],
        "cap_unit_sigma": max(passive["cap_unit_sigma_by_stage"]),
        "cap_unit_sigma_by_stage": passive["cap_unit_sigma_by_stage"],
        "noise_note": "every noise figure is an estimate from .noise, because ngspice has no periodic noise analysis",
        "stages": stages,
    }


# the model

def model_sndr(pipe):
    n = np.arange(RECORD)
    vin = AMPLITUDE_V * np.sin(2 * math.pi * SIGNAL_BIN * n / RECORD)
    return sndr_db(pipe.convert(vin, noise_seed=NOISE_SEED).dout, SIGNAL_BIN)


def residue_check(run, pipe, thresholds_v):
    """Worst difference (V) between the model's stage-1 residue and the transistors' at the same D."""
    run.simulate("residue", "model/residue.sp")
    vin, residue, d = blocks.residue_levels(run.table("residue", "residue.txt"), RESIDUE_PERIOD, RESIDUE_FIRST,
                                            RESIDUE_LEVELS, RESIDUE_SAMPLE_AT, RESIDUE_SAMPLE_AT + 100e-9)
    if not blocks.covers_segments(vin, thresholds_v):
        raise BenchError("the residue levels do not reach both ends of every stage-1 segment")
    model = pipe.residue(0, vin, d)
    worst, index = blocks.worst_difference(model, residue)
    return worst, vin, d, residue, model, index


def main(environ=os.environ):
    from model.pipeline import ModelParams, Pipeline

    started = time.monotonic()
    run = Run(environ)
    params = parameters(run)
    (run.folder / "params.json").write_text(json.dumps(params, indent=2) + "\n")

    model_start = time.monotonic()
    pipe = Pipeline(ModelParams.from_dict(json.loads((run.folder / "params.json").read_text())), run.seed)
    sndr = model_sndr(pipe)
    run.seconds["model"] = time.monotonic() - model_start

    print(f"mismatch seed: {'none, nominal run' if run.seed is None else run.seed}")
    print("noise figures are estimates from .noise, because ngspice has no periodic noise analysis")
    print(f"vref_mv = {params['vref_v'] * 1e3:.4f}")
    print(f"offset_sigma_stage_mv = {params['comparator_offset_sigma_v']['stage'] * 1e3:.4f}")
    print(f"offset_sigma_flash_mv = {params['comparator_offset_sigma_v']['flash'] * 1e3:.4f}")
    print(f"comparator_dither_mv = {params['comparator_dither_v'] * 1e3:.3f}")
    print(f"cap_unit_sigma_pct = {params['cap_unit_sigma'] * 100:.5f}")
    for stage in params["stages"]:
        name = stage["name"]
        print(f"{name}_unit_cap_ff = {stage['unit_cap_f'] * 1e15:.3f}")
        print(f"{name}_loop_gain_db = {stage['loop_gain_db']:.3f}")
        print(f"{name}_crossover_mhz = {stage['crossover_hz'] / 1e6:.3f}")
        print(f"{name}_phase_margin_deg = {stage['phase_margin_measured_deg']:.3f}")
        print(f"{name}_amplify_ns = {stage['amplify_s'] * 1e9:.3f}")
        print(f"{name}_sample_noise_estimate_uv = {stage['sample_noise_v_rms'] * 1e6:.3f}")
        print(f"{name}_amplify_noise_estimate_uv = {stage['amplify_noise_v_rms'] * 1e6:.3f}")
    print(f"sndr_db = {sndr:.3f}")

    if run.seed is None:
        worst, vin, d, residue, model, index = residue_check(run, pipe, params["thresholds_v"]["stage1"])
        for level, code, transistor, modelled in zip(vin, d, residue, model):
            print(f"level {level:+.5f} V, D {code:+d}: transistors {transistor:+.6f} V, model {modelled:+.6f} V")
        print(f"residue_error_mv = {worst * 1e3:.4f}")
    else:
        print("residue check: nominal runs only, because the model draws its own mismatch, not the transistors'")

    for part, seconds in run.seconds.items():
        print(f"time_{part}_s = {seconds:.1f}")
    print(f"time_total_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, spice.SimulationError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
