import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches.characterise import PERIOD


def read_csv(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} has no rows")
    return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}


def unwrapped(errors, period=PERIOD):
    """Errors paired with the nearest fb edge, moved by whole periods so that no step between finite
    neighbours exceeds half a period; a nan, a reference edge without an fb edge, stays nan."""
    errors = np.asarray(errors, dtype=float)
    if not period > 0 or errors.ndim != 1:
        raise ValueError(f"cannot unwrap {errors.shape} errors over a period of {period}")
    result = errors.copy()
    finite = np.flatnonzero(np.isfinite(errors))
    shift = 0.0
    for before, after in zip(finite[:-1], finite[1:]):
        shift -= period * np.round((errors[after] + shift - result[before]) / period)
        result[after] = errors[after] + shift
    return result


def lock(folder, output, caption, prefix):
    errors = read_csv(folder / f"{prefix}_lock.csv")
    vctrl = read_csv(folder / f"{prefix}_vctrl.csv")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.plot(errors["ref_edge_s"] * 1e6, unwrapped(errors["phase_error_s"]) * 1e12, ".-", markersize=3)
    top.set_ylabel("phase error (ps)")
    top.grid(True, alpha=0.3)
    bottom.plot(vctrl["time_s"] * 1e6, vctrl["vctrl_v"])
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    top.set_title(caption, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def step(folder, output, caption, prefix):
    table = read_csv(folder / "step.csv")
    figure, axes = plt.subplots(figsize=(6, 3.2))
    start = table["ref_edge_s"][0]
    cycles = (table["ref_edge_s"] - start) * 50e6
    axes.plot(cycles, table["transistor_error_s"] * 1e12, "o-", markersize=3, label="transistors, extracted pfdcp")
    axes.plot(cycles, table["model_error_s"] * 1e12, "s--", markersize=3, label="model")
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("phase error (ps)")
    axes.legend(fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.set_title(caption, fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def tuning(folder, output, caption, prefix):
    table = read_csv(folder / "tuning.csv")
    figure, axes = plt.subplots(figsize=(6, 4.5))
    for band in np.unique(table["band"]):
        pick = table["band"] == band
        axes.plot(table["vctrl"][pick], table["f_hz"][pick] / 1e6, label=f"{int(band)}")
    axes.axvspan(0.45, 1.3, color="0.9", zorder=0)
    axes.axhspan(600, 800, color="0.8", alpha=0.5, zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.legend(title="band", fontsize=6, ncol=2)
    axes.grid(True, alpha=0.3)
    axes.set_title(caption, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["lock", "step", "tuning"])
    parser.add_argument("folder", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--run", required=True, help="the run that made the data, for the caption")
    parser.add_argument("--prefix", default="settling", help="run whose lock traces are plotted")
    args = parser.parse_args()
    plot = {"lock": lock, "step": step, "tuning": tuning}[args.kind]
    captions = {"lock": f"{args.prefix} run of {args.run}", "step": f"closed run and model, {args.run}",
                "tuning": f"schematic: {args.run}"}
    plot(args.folder, args.output, captions[args.kind], args.prefix)


if __name__ == "__main__":
    main()
