"""Step response plot of step runs"""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("runs", nargs="+", help="run folders of the step bench, each holding step.txt and run.log, named by corner")
    args = parser.parse_args()

    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=100)
    for run in args.runs:
        # read the differential output and the clock
        table = np.loadtxt(Path(run) / "step.txt")
        if table.ndim != 2 or table.shape[1] < 4:
            raise SystemExit(f"plot_step: {run}/step.txt has no diff and clk columns")
        time, diff = table[:, 0], table[:, 1]

        # start at the retiming edge that the bench measured
        log = (Path(run) / "run.log").read_text()
        match = re.search(r"tclkedge\s*=\s*([-+0-9.eE]+)", log)
        if not match:
            raise SystemExit(f"plot_step: {run}/run.log has no tclkedge")
        edge = float(match.group(1))
        before = diff[(time > 7.5e-9) & (time < 8.5e-9)].mean()
        after = diff[(time > 13.2e-9) & (time < 14.8e-9)].mean()
        lsb = (after - before) / 8
        window = (time > edge - 0.2e-9) & (time < edge + 1.5e-9)
        label = Path(run).name
        axes.plot(1e9 * (time[window] - edge), (diff[window] - before) / lsb, label=label)

    # mark the half-LSB band about the final value
    axes.axhspan(8 - 0.5, 8 + 0.5, color="0.85", zorder=0)
    axes.set_xlabel("time after the retiming clock edge (ns)")
    axes.set_ylabel("output step (LSB of its own final value)")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right")
    axes.set_title("Code 0 to 8, extracted array, 1 pF a side")
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot_step: wrote {args.output}")


if __name__ == "__main__":
    main()
