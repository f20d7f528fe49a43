"""Datasheet plots from the runs that `make plots` makes."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from model import measure, pipeline

RECORD = 64
SIGNAL_BIN = 29
WIDTH_IN, HEIGHT_IN, DPI = 6.4, 3.6, 100


def _figure():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    return plt, figure, axes


def _save(plt, figure, axes, run, path):
    axes.grid(True, alpha=0.3)
    figure.text(0.01, 0.01, run, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def _codes(folder, vdd):
    return measure.read_codes(Path(folder) / "codes.txt", vdd)


def spectrum(folder, vdd, run, path):
    """Spectrum of the last 64 consecutive valid codes of a sine run."""
    _, _, (_, codes, flags, _) = _codes(folder, vdd)
    record = measure.last_valid_record(codes, flags, RECORD).astype(float)
    sndr = measure.sndr_db(record, SIGNAL_BIN)

    # full scale is a sine of 128 codes in amplitude
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    full_scale = (128 * RECORD / 2) ** 2
    level = 10 * np.log10(np.maximum(power, 1e-30) / full_scale)
    frequency = np.arange(len(level)) / RECORD

    plt, figure, axes = _figure()
    axes.stem(frequency[1:], level[1:], bottom=-100, basefmt=" ", markerfmt=".")
    axes.set_ylim(-100, 5)
    axes.set_xlim(0, 0.5)
    axes.set_xlabel("frequency / fs")
    axes.set_ylabel("dBFS")
    axes.set_title(f"Sine at {SIGNAL_BIN}/{RECORD} fs, -1 dBFS, {RECORD} codes: SNDR {sndr:.2f} dB")
    _save(plt, figure, axes, run, path)
    return sndr


def wakeup(folder, vdd, run, path):
    """Codes after each power-down release, with the ones flagged valid marked."""
    table, period, (times, codes, flags, settled_at) = _codes(folder, vdd)
    rises, falls = measure.crossings(table, vdd, "pd")
    if len(falls) < 1:
        raise measure.MeasureError("pd never falls in the run")

    plt, figure, axes = _figure()
    micro = settled_at * 1e6
    axes.step(micro, codes, where="post", color="0.6", label="dout")
    axes.plot(micro[flags], codes[flags], "o", markersize=3, label="valid high")
    for edge in falls:
        axes.axvline(edge * 1e6, color="tab:green", linestyle="--", linewidth=1)
    for edge in rises:
        axes.axvline(edge * 1e6, color="tab:red", linestyle=":", linewidth=1)
    settled = int(np.median(codes[flags][-3:])) if flags.any() else int(codes[-1])
    axes.axhspan(settled - 1, settled + 1, color="tab:blue", alpha=0.08, label="within 1 LSB")
    axes.set_ylim(settled - 12, settled + 12)
    axes.set_xlabel("time (us); pd falls at the dashed lines, rises at the dotted one")
    axes.set_ylabel("code")
    axes.set_title(f"Wake-up at a DC input: settled code {settled}")
    axes.legend(loc="lower right", fontsize=8)
    _save(plt, figure, axes, run, path)


def linearity(folder, run, path):
    """DNL and INL of the model from a slow noiseless ramp, with the parameters and draw of a model bench run."""
    try:
        data = json.loads((Path(folder) / "params.json").read_text())
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"cannot read the run's params.json: {error}") from error
    params = pipeline.ModelParams.from_dict(data)
    seed = None if params.extra.get("nominal", True) else params.seed
    ramp = np.linspace(-0.52, 0.52, 256 * 64)
    dnl, inl = measure.ramp_linearity(pipeline.Pipeline(params, seed=seed).convert(ramp).dout)

    plt, figure, axes = _figure()
    axes.plot(np.arange(1, 255), dnl, label=f"DNL, worst {measure.worst(dnl):+.2f} LSB")
    axes.plot(np.arange(1, 256), inl, label=f"INL, worst {measure.worst(inl):+.2f} LSB")
    axes.set_xlim(0, 255)
    axes.set_xlabel("code")
    axes.set_ylabel("LSB")
    draw = "nominal" if seed is None else f"mismatch seed {seed}"
    axes.set_title(f"Model at {params.corner}, {draw}, noiseless ramp")
    axes.legend(loc="upper right", fontsize=8)
    _save(plt, figure, axes, run, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["spectrum", "wakeup", "linearity"])
    parser.add_argument("folder", help="the run folder that holds codes.txt, or params.json for linearity")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--run", required=True, help="the run that made the data, printed on the plot")
    args = parser.parse_args(argv)
    try:
        if args.kind == "spectrum":
            print(f"sndr_db = {spectrum(args.folder, args.vdd, args.run, args.png):.3f}")
        elif args.kind == "wakeup":
            wakeup(args.folder, args.vdd, args.run, args.png)
        else:
            linearity(args.folder, args.run, args.png)
    except (measure.MeasureError, pipeline.ParamsError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
