#!/usr/bin/env python3
"""Plots for the datasheet from the dco and loop bench folders."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def tuning_plot(folders, out):
    """Tuning curves and fine spans of one dco bench folder a corner, named after the folder."""
    figure, axis = plt.subplots(figsize=(6, 3.8), dpi=100)
    axis.axhspan(3.25, 6.25, color="0.9", zorder=0, label="3.25 to 6.25 GHz")
    for index, folder in enumerate(folders):
        corner = folder.name
        curve = np.loadtxt(folder / "tuning.csv", delimiter=",", skiprows=1, ndmin=2)
        span = np.loadtxt(folder / "fine_span.csv", delimiter=",", skiprows=1, ndmin=2)
        color = f"C{index}"
        axis.plot(curve[:, 0], curve[:, 1] / 1e9, "o-", ms=2.5, color=color,
                  label=f"{corner}, VCTRL at VMID")
        # the spans sit beside their codes so that the corners don't hide each other
        axis.vlines(span[:, 0] + 8 * (index - 1), span[:, 1] / 1e9, span[:, 2] / 1e9,
                    colors=color, lw=2.5, alpha=0.6)
    axis.plot([], [], color="0.4", lw=2.5, alpha=0.6, label="fine span, VCTRL 0.20 to 0.45 V")
    corners = ", ".join(folder.name for folder in folders)
    axis.set_xlabel("DAC code")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"DCO tuning at {corners} (schematic, dco bench)")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    name = "tuning_tt.png" if [folder.name for folder in folders] == ["tt"] else "tuning_corners.png"
    figure.savefig(out / name)
    plt.close(figure)


def lock_plot(folder, out):
    history = np.loadtxt(folder / "phase_error.txt", ndmin=2)
    edges, errors, vctrl = history[:, 0], history[:, 1], history[:, 2]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.plot(edges * 1e9, errors * 1e12, ".-", ms=3, label="transistors")
    if history.shape[1] > 3:
        top.plot(edges * 1e9, history[:, 3] * 1e12, "-", lw=1, color="C2", label="loop model")
    top.axvspan(edges[-11] * 1e9, edges[-1] * 1e9, color="0.9", label="judged: last 10 cycles")
    top.set_ylabel("error at sample (ps)")
    top.grid(True, lw=0.3)
    top.legend(fontsize=8)
    bottom.plot(edges * 1e9, vctrl * 1e3, ".-", ms=3, color="C1")
    bottom.set_ylabel("VCTRL (mV)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, lw=0.3)
    top.set_title("Lock from a reference phase error at tt (schematic, loop bench)")
    figure.tight_layout()
    figure.savefig(out / "lock_tt.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loop", type=Path, required=True)
    parser.add_argument("--dco", type=Path, nargs="+", required=True)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    for folder, needed in [(folder, "tuning.csv") for folder in args.dco] + [(args.loop, "phase_error.txt")]:
        if not (folder / needed).exists():
            print(f"plots: {folder / needed} is missing; run the bench first", file=sys.stderr)
            return 1
    tuning_plot(args.dco, args.out)
    lock_plot(args.loop, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
