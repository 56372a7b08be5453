#!/usr/bin/env python3
"""Corner header and ngspice settings for the hand decks of the blocks."""

import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "vioclk.limits.toml"
DECK_PARAMS = ("rscale", "cscale", "wscale")
OVERRIDES = ("vdd", "temp") + DECK_PARAMS


class HeaderError(RuntimeError):
    """An unknown corner, a garbled corner table or a missing kit file."""


def load_corner(name, limits=LIMITS):
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise HeaderError(f"cannot read the corner table {limits}: {error}") from error

    corners = {corner.get("name"): corner for corner in table.get("corner", [])}
    if name not in corners:
        known = ", ".join(sorted(str(key) for key in corners)) or "none"
        raise HeaderError(f"unknown corner '{name}' (the corner table has {known})")

    corner = corners[name]
    missing = [key for key in ("process", "vdd", "temp") if key not in corner]
    missing += [key for key in DECK_PARAMS if key not in corner.get("params", {})]
    if missing:
        raise HeaderError(f"corner '{name}' lacks " + ", ".join(missing))
    return corner


def kit_files(process, pdk_root):
    if not pdk_root:
        raise HeaderError("PDK_ROOT is not set")
    models = Path(pdk_root) / "asap7" / "models"
    card = models / "ngspice" / f"7nm_{process.upper()}.pm"
    osdi = models / "osdi" / "bsimcmg.osdi"
    for path in (card, osdi):
        if not path.is_file():
            raise HeaderError(f"the kit file {path} is missing")
    return card, osdi


def apply_overrides(corner, overrides):
    """The corner with vdd, temp or a deck parameter replaced, as for a crossing of two corners."""
    corner = dict(corner, params=dict(corner["params"]))
    for key, value in (overrides or {}).items():
        if key not in OVERRIDES:
            raise HeaderError(f"'{key}' cannot be overridden (only {', '.join(OVERRIDES)})")
        try:
            value = float(value)
        except (TypeError, ValueError) as error:
            raise HeaderError(f"override {key}={value!r} is not a number") from error
        if key in DECK_PARAMS:
            corner["params"][key] = value
        else:
            corner[key] = value
    return corner


def describe(name, overrides):
    if not overrides:
        return name
    return name + " with " + " ".join(f"{key}={float(value):g}" for key, value in overrides.items())


def write_header(name, directory, pdk_root=None, limits=LIMITS, overrides=None):
    """Writes corner.sp and .spiceinit for corner name, with any overrides, into directory and
    returns directory."""
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
    corner = apply_overrides(load_corner(name, limits), overrides)
    card, osdi = kit_files(corner["process"], pdk_root)

    params = " ".join(f"{key}={corner['params'][key]:g}" for key in DECK_PARAMS)
    header = [f"* corner {describe(name, overrides)}: {corner['process']}, {corner['vdd']:g} V, "
              f"{corner['temp']:g} C",
              f".include {card}",
              f".temp {corner['temp']:g}",
              f".param vdd={corner['vdd']:g} {params}"]

    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "corner.sp").write_text("\n".join(header) + "\n")
    (directory / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n" f"osdi {osdi}\n")
    return directory


def main(argv):
    if len(argv) != 3:
        print(f"usage: {Path(argv[0]).name} CORNER OUTDIR", file=sys.stderr)
        return 2
    try:
        write_header(argv[1], argv[2])
    except HeaderError as error:
        print(f"header: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
