#!/usr/bin/env python3
"""Doubled wire loads: every bench with corners rerun at wscale = 2, and the change of every margin."""

import argparse
import csv
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/vioclk.toml"
WSCALE = "2"


class Wire2Error(RuntimeError):
    """A run or a table of figures that the comparison can't use."""


def read_config(path):
    config = tomllib.loads((ROOT / path).read_text())
    included = config.get("include")
    if included:
        limits = tomllib.loads((ROOT / included).read_text())
        for key in ("corner", "spec"):
            config[key] = limits.get(key, []) + config.get(key, [])
    return config


def runs_of(config, names=None):
    """(bench, corner, extra --at settings) for every bench that runs at the corners."""
    corners = [corner["name"] for corner in config["corner"]]
    runs = []
    for bench in config.get("bench", []):
        name = bench["name"]
        if "no_corners" in bench or (names and name not in names):
            continue
        places = set()
        for row in config["spec"]:
            if row["figure"].split(".")[0] != name:
                continue
            settings = tuple(sorted((key, str(value)) for key, value in row.get("at", {}).items()))
            for corner in row.get("corners", corners):
                places.add((corner, settings))
        runs += [(name, corner, settings) for corner, settings in sorted(places)]
    if names:
        unknown = set(names) - {run[0] for run in runs}
        if unknown:
            raise Wire2Error("no bench with corners named " + ", ".join(sorted(unknown)))
    return runs


def out_folder(out, run):
    bench, corner, settings = run
    suffix = "".join(f"_{key}{value}" for key, value in settings)
    return out / f"{bench}_{corner}{suffix}"


def simulate(out, run):
    bench, corner, settings = run
    folder = out_folder(out, run)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    for key, value in settings:
        command += ["--at", f"{key}={value}"]
    command += ["--at", f"wscale={WSCALE}", "--out", str(folder)]
    folder.parent.mkdir(parents=True, exist_ok=True)
    with open(f"{folder}.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    return run, result.returncode


def read_values(path):
    """Row figures of a signoff values.csv, keyed by (row, corner)."""
    if not Path(path).is_file():
        raise Wire2Error(f"no figures at {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise Wire2Error(f"{path}: no row, where and value columns")
        for number, record in enumerate(reader, start=2):
            if not record["where"]:
                continue
            corner = record["where"].split()[0]
            try:
                values[(record["row"], corner)] = float(record["value"])
            except (TypeError, ValueError) as error:
                raise Wire2Error(f"{path} line {number}: no number in {record['value']!r}") from error
    return values


def margin(row, value):
    """Distance inside the row's bound, in its unit; negative is a miss. Two bounds take the nearer."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    if not distances:
        raise Wire2Error(f"row {row['name']} has no bound")
    return min(distances)


def table(config, base, doubled, missing=()):
    """Rows with figures at both loads; a row of a (bench, corner) in missing gets None at wscale 2."""
    corners = [corner["name"] for corner in config["corner"]]
    lines = []
    for row in config["spec"]:
        bench = row["figure"].split(".")[0]
        for corner in row.get("corners", corners):
            key = (row["name"], corner)
            if (bench, corner) in missing and key in base:
                lines.append((row["name"] + (" (stretch)" if row.get("stretch") else ""), bench,
                              corner, row.get("unit", ""), base[key], None, margin(row, base[key]),
                              None, None))
                continue
            if key not in doubled:
                continue
            if key not in base:
                raise Wire2Error(f"row {row['name']} at {corner} has a figure at wscale 2 but none at 1")
            one, two = base[key], doubled[key]
            kept, moved = margin(row, one), margin(row, two)
            lines.append((row["name"] + (" (stretch)" if row.get("stretch") else ""), bench, corner,
                          row.get("unit", ""), one, two, kept, moved, moved - kept))
    if not lines:
        raise Wire2Error("no row has figures at both wire loads")
    return lines


def list_table(header, rows):
    """The lines of an RST list-table with one header row."""
    text = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            text.append(("   * - " if index == 0 else "     - ") + cell)
    return text


def write_rst(lines, path, base_path, out):
    header = ["Row", "Bench", "Corner", "Unit", "wscale 1", "wscale 2", "Margin at 1",
              "Margin at 2", "Change"]
    rows = []
    for name, bench, corner, unit, one, two, kept, moved, change in lines:
        if two is None:
            rows.append([name, bench, corner, unit, f"{one:.4g}", "no figure", f"{kept:.4g}", "", ""])
        else:
            rows.append([name, bench, corner, unit, f"{one:.4g}", f"{two:.4g}", f"{kept:.4g}",
                         f"{moved:.4g}", f"{change:+.3g}"])
    text = [f".. Generated by sim/wire2.py from {base_path} (wscale 1) and the runs under",
            f"   {out} (wscale 2); rerun make wire2 to renew it.", ""] + list_table(header, rows)
    Path(path).write_text("\n".join(text) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--benches", nargs="*", help="only these benches (default: every bench with corners)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", default="build/wire2")
    parser.add_argument("--base", default="build/signoff/vioclk/spec/values.csv",
                        help="figures at wscale 1, from the last signoff run")
    parser.add_argument("--table", default="doc/wire2_table.rst")
    parser.add_argument("--base-name", help="how the table names the run of the wscale 1 figures")
    parser.add_argument("--no-run", action="store_true", help="only rebuild the table from earlier runs")
    options = parser.parse_args()

    config = read_config(CONFIG)
    out = ROOT / options.out
    all_runs = runs_of(config)
    if not options.no_run:
        chosen = runs_of(config, options.benches) if options.benches else all_runs
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            results = list(pool.map(lambda run: simulate(out, run), chosen))
        failed = [run for run, code in results if code != 0]
        for run in failed:
            print(f"wire2: {run[0]} at {run[1]} failed, see {out_folder(out, run)}.log", file=sys.stderr)
        if failed:
            return 1

    doubled = {}
    missing = set()
    for run in all_runs:
        values = out_folder(out, run) / "spec" / "values.csv"
        found = read_values(values) if values.is_file() else {}
        if not found:
            missing.add((run[0], run[1]))
        doubled.update(found)
    lines = table(config, read_values(ROOT / options.base), doubled, missing)
    write_rst(lines, ROOT / options.table, options.base_name or options.base, options.out)
    for line in lines:
        if line[5] is None:
            print(f"{line[0]:22s} {line[2]:3s} {line[4]:10.4g}  no figure at wscale 2")
            continue
        print(f"{line[0]:22s} {line[2]:3s} {line[4]:10.4g} {line[5]:10.4g}  margin {line[6]:9.4g} -> "
              f"{line[7]:9.4g} ({line[8]:+.3g}) {line[3]}")
    if missing:
        # the table still lists these rows, so that the gap is written down beside the rest
        raise Wire2Error("no wscale 2 figures for " + ", ".join(f"{bench} at {corner}"
                                                              for bench, corner in sorted(missing)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Wire2Error as error:
        print(f"wire2: {error}", file=sys.stderr)
        sys.exit(1)
