#!/usr/bin/env python3
"""Input-referred offset of the pump under threshold mismatch, over fixed seeds at one corner."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deck  # noqa: E402
from benches.blocks.header import HeaderError, write_header  # noqa: E402
from benches.mismatch import seed_netlist  # noqa: E402

SIGMA = 0.010
SEEDS = range(1, 9)
TRIMS = (0, 7, 8, 15)
COMMON_MODE = 0.25
VCTRL = 0.325
REACH = 0.8
STEP = 0.005


def offset_deck(netlist, trims):
    """The pump alone with an ideal 5 uA bias, its window held open, swept at each trim."""
    lines = ["pump offset under mismatch",
             ".include corner.sp",
             f".include {netlist}",
             ".options rshunt=1e9",
             "",
             "Vdd VDD 0 {vdd}",
             "Ven EN 0 {vdd}",
             "Vcp CPEN 0 {vdd}",
             "Vbst BOOST 0 0",
             *[f"Vt{k} TRIM{k} 0 0" for k in range(deck.TRIM_BITS)],
             "Ibias VDD IB_CP 5u",
             "",
             "* differential input around the detector's common mode",
             "Vd VD 0 0",
             f"Vcm CM 0 {COMMON_MODE}",
             "Ep VSP CM VD 0 0.5",
             "En VSN CM VD 0 -0.5",
             f"Vout OUT 0 {VCTRL}",
             "X1 VDD 0 EN VSP VSN CPEN TRIM0 TRIM1 TRIM2 TRIM3 BOOST IB_CP OUT sscp",
             "",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             *deck.GATE_TUNNELLING_OFF]
    for trim in trims:
        lines += [f"alter Vt{k} dc={'$&vsup' if (trim >> k) & 1 else 0}"
                  for k in range(deck.TRIM_BITS)]
        lines += [f"dc Vd {-REACH} {REACH + STEP / 2} {STEP}",
                  f"wrdata offset_trim_{trim}.txt i(Vout)"]
    lines += ["echo VIOCLK_RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def zero_input(vd, current):
    """The differential input at which the output current changes sign, nearest zero input."""
    changes = np.flatnonzero(np.sign(current[:-1]) != np.sign(current[1:]))
    if changes.size == 0:
        raise deck.BenchError("the pump current never changes sign over the sweep")
    index = int(changes[np.argmin(np.abs(vd[changes]))])
    fraction = current[index] / (current[index] - current[index + 1])
    return float(vd[index] + fraction * (vd[index + 1] - vd[index]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(deck.ROOT / "build" / "pump_offset"))
    args = parser.parse_args(argv)

    directory = Path(args.out) / args.corner
    try:
        write_header(args.corner, directory)
    except HeaderError as error:
        raise deck.BenchError(str(error)) from error
    # the deck's .csparam gives alter a supply value to use
    with open(directory / "corner.sp", "a", encoding="ascii") as header:
        header.write(".csparam vsup={vdd}\n")

    source = (deck.ROOT / "blocks" / "sscp.sp").read_text()
    offsets = {trim: [] for trim in TRIMS}
    for seed in SEEDS:
        text, _ = seed_netlist(source, seed, SIGMA, cells=("sscp",))
        netlist = directory / f"sscp_seed{seed}.sp"
        netlist.write_text(text)
        deck.RUN_COUNT["runs"] += 1
        deck.run_ngspice(directory, f"offset_seed{seed}", offset_deck(netlist.name, TRIMS))
        for trim in TRIMS:
            table = np.loadtxt(directory / f"offset_trim_{trim}.txt", skiprows=1, ndmin=2)
            offsets[trim].append(zero_input(table[:, 0], table[:, 1]))

    print("seed  " + "  ".join(f"trim {trim:>2}" for trim in TRIMS))
    for index, seed in enumerate(SEEDS):
        print(f"{seed:>4}  " + "  ".join(f"{offsets[trim][index]:+7.4f}" for trim in TRIMS))
    for trim in TRIMS:
        values = np.array(offsets[trim])
        print(f"offset_sigma_v_trim_{trim} = {np.std(values, ddof=1):.4f}")
        print(f"offset_mean_v_trim_{trim} = {np.mean(values):+.4f}")


if __name__ == "__main__":
    deck.run_command_bench("pump offset", main)
