"""SFDR and multitone plots of model runs"""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_columns(path, names):
    if not path.exists():
        raise SystemExit(f"plot_model: {path} is missing")
    with open(path) as stream:
        rows = list(csv.DictReader(stream))
    return [[float(row[name]) for row in rows] for name in names]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sfdr_png", help="PNG of SFDR against input frequency")
    parser.add_argument("multitone_png", help="PNG of the multitone spectrum of the first run")
    parser.add_argument("runs", nargs="+", help="run folders of the model bench, named by corner")
    args = parser.parse_args()
    runs = [Path(run) for run in args.runs]

    # plot SFDR against frequency, one line a corner
    figure, axes = plt.subplots(figsize=(7, 3.4), dpi=100)
    for run in runs:
        frequency, sfdr = read_columns(run / "sfdr.csv", ["frequency_mhz", "sfdr_db"])
        axes.plot(frequency, sfdr, marker="o", label=run.name)
    axes.axhline(50, color="C3", linestyle="--", linewidth=1)
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("in-band SFDR (dB)")
    axes.set_xlim(0, 52)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right", ncol=2)
    axes.set_title("-6 dBFS tone, model, nominal die")
    figure.tight_layout()
    figure.savefig(args.sfdr_png)
    print(f"plot_model: wrote {args.sfdr_png}")

    # plot the multitone spectrum of the first run about the empty slot
    frequency, level = read_columns(runs[0] / "multitone.csv", ["frequency_mhz", "level_dbfs"])
    figure, axes = plt.subplots(figsize=(7, 3.4), dpi=100)
    axes.plot(frequency, level, linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level per bin (dBFS)")
    axes.set_xlim(20, 30)
    axes.grid(alpha=0.3)
    axes.set_title(f"127 tones, -18 dBFS total, 25 MHz slot empty, model ({runs[0].name})")
    figure.tight_layout()
    figure.savefig(args.multitone_png)
    print(f"plot_model: wrote {args.multitone_png}")


if __name__ == "__main__":
    main()
