#!/usr/bin/env python3
"""Plots for the datasheet from the dco, loop and model bench folders."""

import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import noise  # noqa: E402
from model.measure import MeasureError  # noqa: E402

# characters a title line holds at its font size across the figure's width
TITLE_WIDTH = 78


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


def phase_noise_plot(table_path, png_path, run):
    """L(f) by source from a model bench's phase_noise.csv, the run that made it in the title."""
    table = noise.read_table(table_path)
    f = table["frequency"]
    figure, axis = plt.subplots(figsize=(6, 3.8), dpi=100)
    for index, name in enumerate(noise.SOURCES):
        label = f"{name}, {noise.jitter_rms(f, table[name]) * 1e12:.2f} ps"
        axis.semilogx(f, table[name], lw=1.2, color=f"C{index}", label=label)
    axis.semilogx(f, table["total"], lw=2, color="k",
                  label=f"total, {noise.jitter_rms(f, table['total']) * 1e12:.2f} ps rms")
    axis.semilogx(f, table["supply"], lw=1.2, ls="--", color="0.5",
                  label=f"VDD {noise.SUPPLY_NOISE_V * 1e9:g} nV/rtHz (not in total), "
                        f"{noise.jitter_rms(f, table['supply']) * 1e12:.2f} ps")
    axis.set_xlabel("offset from 6.25 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_ylim(max(np.min(table["total"]) - 40, -180), np.max(table["total"]) + 10)
    # a run named by its whole command is longer than one line of the figure
    title = f"Phase noise by source, estimate (model, {run})"
    axis.set_title(textwrap.fill(title, TITLE_WIDTH), fontsize=9)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=7, loc="lower left", ncol=2)
    figure.tight_layout()
    figure.savefig(png_path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loop", type=Path, help="loop bench folder: the lock transient")
    parser.add_argument("--dco", type=Path, nargs="+", help="dco bench folders: the tuning curves")
    parser.add_argument("--noise", type=Path, help="a model bench's phase_noise.csv")
    parser.add_argument("--run", help="the run that made the noise table, for its title")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    if not (args.loop or args.dco or args.noise):
        parser.error("give --loop, --dco or --noise")
    if bool(args.noise) != bool(args.run):
        parser.error("--noise and --run go together")
    if bool(args.loop) != bool(args.dco):
        parser.error("--loop and --dco go together")
    args.out.mkdir(parents=True, exist_ok=True)
    needed = [(folder / "tuning.csv") for folder in args.dco or []]
    needed += [args.loop / "phase_error.txt"] if args.loop else []
    needed += [args.noise] if args.noise else []
    for path in needed:
        if not path.exists():
            print(f"plots: {path} is missing; run the bench first", file=sys.stderr)
            return 1
    if args.dco:
        tuning_plot(args.dco, args.out)
        lock_plot(args.loop, args.out)
    if args.noise:
        try:
            # named after the corner folder of the run, as the tuning plot is
            png = args.out / f"phase_noise_{args.noise.parent.name}.png"
            phase_noise_plot(args.noise, png, args.run)
        except MeasureError as error:
            print(f"noise plot: {error}", file=sys.stderr)
            return 1
    return 0

if __name__ == "__main__":
    sys.exit(main())
