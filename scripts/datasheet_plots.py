"""Datasheet curves from a sign-off run"""

import argparse
import glob
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE_SIZE = (5.0, 3.2)
DPI = 110


def run_figures(path):
    """Read the 'name = number' lines of a post.log, skipping its progress line."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    figures = {}
    pattern = re.compile(rf"^\s*(\S+)\s*=\s*({measure.NUMBER})\s*$")
    for line in lines:
        if not line.strip() or line.startswith("post:"):
            continue
        match = pattern.match(line)
        if not match:
            raise measure.MeasureError(f"{path}: cannot parse '{line.strip()}'")
        figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise measure.MeasureError(f"{path} holds no figures")
    return figures


def runs(results, bench, pattern="*"):
    """Map each run folder of a bench to its figures; no run is an error."""
    folders = sorted(glob.glob(os.path.join(results, bench, pattern)))
    found = {os.path.basename(folder): run_figures(os.path.join(folder, "post.log"))
             for folder in folders if os.path.isdir(folder)}
    if not found:
        raise measure.MeasureError(f"no {bench} runs under {results}")
    return found


def rejection_samples(results):
    """Residual of each mismatch sample, by corner."""
    samples = {}
    for name, figures in runs(results, "rejection").items():
        corner = name.split("_sample_")[0]
        if "residual_na" not in figures:
            raise measure.MeasureError(f"rejection run {name} lacks residual_na")
        samples.setdefault(corner, []).append(figures["residual_na"])
    return samples


def chain_readings(results):
    """Reading error and ideal of every chain run."""
    readings = []
    for name, figures in runs(results, "chain").items():
        keys = [key for key in figures if key.startswith("reading_")]
        if len(keys) != 1 or "error_na" not in figures:
            raise measure.MeasureError(f"chain run {name} lacks its reading")
        match = re.search(r"sign_(-?1)_", name)
        if not match:
            raise measure.MeasureError(f"chain run {name} names no sign")
        sign = float(match.group(1))
        readings.append((name, 10.0 * sign, figures[keys[0]]))
    return readings


def noise_spectra(results, corner):
    """Input-referred current density of the three operating points."""
    spectra = {}
    for case in ("rest", "up", "down"):
        table = measure.read_raw(os.path.join(results, "noise", corner, f"noise_{case}.raw"))
        spectra[case] = (measure.column(table, "frequency"),
                         measure.column(table, "inoise_spectrum"))
    return spectra


def plot_noise(results, corner, out):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for case, (frequency, density) in noise_spectra(results, corner).items():
        axes.loglog(frequency, density * 1e15, label=case)
    axes.axvline(5e3, color="grey", linestyle=":")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (fA/rtHz)")
    axes.set_title(f"Input-referred noise, .noise estimate, {corner}")
    axes.legend()
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def plot_rejection(results, out):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    samples = rejection_samples(results)
    for index, corner in enumerate(CORNERS):
        values = np.asarray(samples.get(corner, []))
        if values.size == 0:
            raise measure.MeasureError(f"no rejection samples at {corner}")
        axes.plot(np.full(values.size, index) + np.linspace(-0.2, 0.2, values.size), values,
                  "o", markersize=3)
    for limit in (-3, 3):
        axes.axhline(limit, color="red", linestyle="--")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("background residual (nA)")
    axes.set_title("Rejection over mismatch samples")
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def plot_chain(results, out):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    readings = chain_readings(results)
    names = [name for name, _, _ in readings]
    errors = [reading - ideal for _, ideal, reading in readings]
    axes.barh(range(len(names)), errors)
    for limit in (-1.5, 1.5):
        axes.axvline(limit, color="red", linestyle="--")
    axes.set_yticks(range(len(names)), names, fontsize=6)
    axes.set_xlabel("reading less ideal (nA)")
    axes.set_title("Chain readings of +-10 nA, 256 bits")
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def sndr_sweep(path):
    """Model SNDR against input level, two columns: dBFS and dB."""
    try:
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 or data.shape[0] < 3 or not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path} is not a sweep of level and SNDR")
    return data[:, 0], data[:, 1]


def plot_sndr(results, corner, out):
    import matplotlib.pyplot as plt
    level, sndr = sndr_sweep(os.path.join(results, "model", corner, "sndr_sweep.csv"))
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(level, sndr, "o-", markersize=3)
    axes.axhline(36, color="red", linestyle="--")
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 5 kHz (dB)")
    axes.set_title(f"Model SNDR, noise from .noise, {corner}")
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("results", help="spec folder of a sign-off run of sopfscvfront")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--noise-corner", default="ss_cold")
    parser.add_argument("--model-corner", default="tt")
    args = parser.parse_args()
    if not os.path.isdir(args.results):
        raise SystemExit(f"no results folder {args.results}")

    import matplotlib
    matplotlib.use("Agg")
    os.makedirs(args.out, exist_ok=True)
    steps = [
        ("noise spectrum", lambda: plot_noise(args.results, args.noise_corner,
                                              os.path.join(args.out, "noise_spectrum.png"))),
        ("rejection samples", lambda: plot_rejection(args.results,
                                                     os.path.join(args.out, "rejection.png"))),
        ("chain readings", lambda: plot_chain(args.results,
                                              os.path.join(args.out, "chain_readings.png"))),
        ("model SNDR", lambda: plot_sndr(args.results, args.model_corner,
                                         os.path.join(args.out, "model_sndr.png"))),
    ]
    for name, step in steps:
        print(f"plot: {name}")
        step()


if __name__ == "__main__":
    main()
