#!/usr/bin/env python3
"""Input-referred offset of the pump under threshold mismatch, over fixed seeds at one corner."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import deck  # noqa: E402
from sim.blocks.header import HeaderError, write_header  # noqa: E402
from sim.mismatch import seed_netlist  # noqa: E402

SIGMA = 0.010
SEEDS = range(1, 9)
TRIMS = (0, 7, 8, 15)
# BOOST switches in output mirrors of its own, with their own mismatch
BOOSTS = (0, 1)
COMMON_MODE = 0.25
VCTRL = 0.325
REACH = 0.8
STEP = 0.01


def sweep_file(trim, boost):
    return f"offset_trim_{trim}_boost_{boost}.txt"


def offset_deck(header, netlist, trims=TRIMS, boosts=BOOSTS):
    """The pump alone with a 5 uA bias, its window held open, swept at each trim and BOOST
    level."""
    lines = ["pump offset under mismatch",
             f".include {header}",
             f".include {netlist}",
             ".options rshunt=1e9",
             "* a supply value for alter",
             ".csparam vsup={vdd}",
             "",
             "Vdd VDD 0 {vdd}",
             "Ven EN 0 {vdd}",
             "Vcp CPEN 0 {vdd}",
             "Vbst BOOST 0 0",
             *[f"Vt{k} TRIM{k} 0 0" for k in range(deck.TRIM_BITS)],
             "* 5 uA that falls away within tens of millivolts of VDD, as the bias block's output does:",
             "* an ideal source let some seeds' operating points at ff put IB_CP near 11 V",
             "Bbias VDD IB_CP I = 5u * tanh(max(v(VDD) - v(IB_CP), 0) / 0.03)",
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
    for boost in boosts:
        lines.append(f"alter Vbst dc={'$&vsup' if boost else 0}")
        for trim in trims:
            lines += [f"alter Vt{k} dc={'$&vsup' if (trim >> k) & 1 else 0}"
                      for k in range(deck.TRIM_BITS)]
            lines += [f"dc Vd {-REACH} {REACH + STEP / 2} {STEP}",
                      f"wrdata {sweep_file(trim, boost)} i(Vout)"]
    lines += ["echo VIOCLK_RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    """Input (V) and output current (A) columns of one sweep."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise deck.BenchError(f"{path}: cannot read the sweep ({error})") from error
    if table.shape[1] != 2 or table.shape[0] < 3:
        raise deck.BenchError(f"{path}: 2 columns and 3 rows or more expected, found {table.shape}")
    if not np.all(np.isfinite(table)):
        raise deck.BenchError(f"{path}: a value is not finite")
    return table[:, 0], table[:, 1]


def zero_input(vd, current):
    """The differential input at which the output current changes sign, nearest zero input."""
    changes = np.flatnonzero(np.sign(current[:-1]) != np.sign(current[1:]))
    if changes.size == 0:
        raise deck.BenchError("the pump current never changes sign over the sweep")
    index = int(changes[np.argmin(np.abs(vd[changes]))])
    fraction = current[index] / (current[index] - current[index + 1])
    return float(vd[index] + fraction * (vd[index + 1] - vd[index]))


def measure(directory, header, source, sigma=SIGMA, seeds=SEEDS, trims=TRIMS, boosts=BOOSTS):
    """Zero-input offset of every seed, as {(trim, boost): [volts, one a seed]}.

    header is the corner's header and source a netlist that holds the sscp subcircuit. Every
    seed's netlist and deck are written into directory, where ngspice runs.
    """
    directory = Path(directory).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    header = Path(header).resolve()
    offsets = {(trim, boost): [] for boost in boosts for trim in trims}
    for seed in seeds:
        text, _ = seed_netlist(source, seed, sigma, cells=("sscp",))
        netlist = directory / f"sscp_seed{seed}.sp"
        # drawn, not merged: the pump's devices run in weak inversion, where a merged group's
        # second order moved the offset sigma by up to a fifth at ff (whole CI run of 08fcced),
        # and this deck costs under a CPU minute
        netlist.write_text(text)
        for key, value in run_offsets(directory, f"offset_seed{seed}", header, netlist.name,
                                      trims, boosts).items():
            offsets[key].append(value)
    return offsets


def run_offsets(directory, name, header, netlist, trims=TRIMS, boosts=BOOSTS):
    """Zero-input offset of the pump in netlist (a file name in directory) at each trim and
    BOOST level, as {(trim, boost): volts}, from one run of the offset deck."""
    deck.RUN_COUNT["runs"] += 1
    deck.run_ngspice(directory, name, offset_deck(header, netlist, trims, boosts))
    return {(trim, boost): zero_input(*read_sweep(Path(directory) / sweep_file(trim, boost)))
            for boost in boosts for trim in trims}


def spread(offsets):
    """Sample standard deviation over the seeds, for each (trim, boost)."""
    sigmas = {}
    for key, values in offsets.items():
        if len(values) < 2:
            raise deck.BenchError(f"trim {key[0]}, boost {key[1]}: {len(values)} seeds, 2 or more needed")
        sigmas[key] = float(np.std(values, ddof=1))
    return sigmas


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
    source = (deck.ROOT / "blocks" / "sscp.sp").read_text()
    offsets = measure(directory, directory / "corner.sp", source)

    keys = list(offsets)
    print("seed  " + "  ".join(f"trim {trim:>2} boost {boost}" for trim, boost in keys))
    for index, seed in enumerate(SEEDS):
        print(f"{seed:>4}  " + "  ".join(f"{offsets[key][index]:+16.4f}" for key in keys))
    sigmas = spread(offsets)
    for trim, boost in keys:
        print(f"offset_sigma_v_trim_{trim}_boost_{boost} = {sigmas[trim, boost]:.4f}")
        print(f"offset_mean_v_trim_{trim}_boost_{boost} = {np.mean(offsets[trim, boost]):+.4f}")


if __name__ == "__main__":
    deck.run_command_bench("pump offset", main)
