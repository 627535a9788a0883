"""Spectrum plot of a tone run"""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the tone bench, holding spectrum.csv")
    parser.add_argument("output", help="PNG to write")
    args = parser.parse_args()

    # read the bins
    with open(Path(args.run) / "spectrum.csv") as stream:
        rows = list(csv.DictReader(stream))
    frequency = [float(row["frequency_mhz"]) for row in rows]
    transistors = [float(row["transistors_dbfs"]) for row in rows]
    codes = [float(row["codes_dbfs"]) for row in rows]

    # plot both spectra with the band edge
    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=100)
    axes.plot(frequency, codes, color="0.6", label="ideal codes")
    axes.plot(frequency, transistors, color="C0", label="transistors")
    axes.axvline(50, color="C3", linestyle="--", linewidth=1)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBFS)")
    axes.set_ylim(-110, 5)
    axes.set_xlim(0, 400)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right")
    axes.set_title(f"18.75 MHz, -6 dBFS, 128 filtered samples ({Path(args.run).name})")
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot_spectrum: wrote {args.output}")


if __name__ == "__main__":
    main()
