"""Plot VOUT, READY and the load current of a tran run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from manrail.raw import read_plot


def plot_tran(raw, png, title="Wake-up and load steps, tt"):
    plot = read_plot(raw, "transient")
    time = np.real(plot["time"]) * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(7, 5.5), sharex=True,
                                gridspec_kw={"height_ratios": [3, 1, 1]})
    axes[0].plot(time, np.real(plot["v(vout)"]), color="tab:blue", linewidth=1)
    axes[0].axhspan(1.176, 1.224, color="tab:green", alpha=0.15, linewidth=0)
    axes[0].set_ylabel("VOUT (V)")
    axes[0].set_title(title)
    axes[1].plot(time, np.real(plot["v(en)"]), label="EN", linewidth=1)
    axes[1].plot(time, np.real(plot["v(ready)"]), label="READY", linewidth=1)
    axes[1].set_ylabel("V")
    axes[1].legend(loc="lower right", fontsize=8)
    axes[2].plot(time, np.real(plot["i(vsense)"]) * 1e3, color="tab:red", linewidth=1)
    axes[2].set_ylabel("step leg (mA)")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=80)
    return png


def plot_steps(raw, png, compare=None, title="Load steps, tt, 200 pF"):
    """VOUT around both load steps, with an optional second run overlaid."""
    runs = [(raw, "with spike detection")]
    if compare:
        runs.append((compare, "coupling capacitors removed"))
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for path, label in runs:
        plot = read_plot(path, "transient")
        time = np.real(plot["time"]) * 1e6
        vout = np.real(plot["v(vout)"])
        for axis, start in zip(axes, (14.0, 24.0)):
            mask = (time >= start - 0.5) & (time <= start + 4.0)
            axis.plot(time[mask] - start, vout[mask], linewidth=1, label=label)
    axes[0].set_title("0.1 to 5 mA")
    axes[1].set_title("5 to 0.1 mA")
    axes[0].set_ylabel("VOUT (V)")
    for axis in axes:
        axis.set_xlabel("time after the step (us)")
        axis.grid(True, linewidth=0.3)
    axes[1].legend(fontsize=7, loc="upper right")
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=80)
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot a tran raw file")
    parser.add_argument("raw")
    parser.add_argument("png")
    parser.add_argument("--title", default="Wake-up and load steps, tt")
    parser.add_argument("--steps", action="store_true", help="zoom on the two load steps")
    parser.add_argument("--compare", help="second raw file to overlay on the steps")
    args = parser.parse_args(argv)
    if args.steps:
        print(plot_steps(args.raw, args.png, args.compare))
    else:
        print(plot_tran(args.raw, args.png, args.title))
    return 0


if __name__ == "__main__":
    sys.exit(main())
