#!/usr/bin/env python3
"""reset bench: the logic alone in Icarus, counting output bits that are unknown during and after reset."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import deck  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FILE_LIST = ROOT / "rtl" / "files.f"
TESTBENCH = ROOT / "sim" / "logic" / "reset_tb.sv"
DIV16_MODES = 3
PORT_MODES = 6
TIMEOUT_S = 600

UNKNOWN = re.compile(r"^unknown (\w+\[\d+\]) div16_mode (\d+) port_mode (\d+) .*$")
DONE = re.compile(r"^reset_tb done div16_mode (\d+) port_mode (\d+) samples (\d+) unknowns (\d+)$")


class ResetBenchError(RuntimeError):
    """A compile or run that failed, or a log that can't be read."""


def parse(log, div16_mode, port_mode):
    """Returns the output bits found unknown in one reset_tb run, and its sample count."""
    bits = set()
    lines = 0
    done = None
    for line in log.splitlines():
        line = line.strip()
        match = UNKNOWN.match(line)
        if match:
            bits.add(match.group(1))
            lines += 1
            continue
        match = DONE.match(line)
        if match:
            if done:
                raise ResetBenchError("two end lines in the log")
            done = tuple(int(group) for group in match.groups())
    if not done:
        raise ResetBenchError("the testbench did not finish (no end line)")
    if done[:2] != (div16_mode, port_mode):
        raise ResetBenchError(f"the log is of modes {done[:2]}, not {(div16_mode, port_mode)}")
    samples, unknowns = done[2:]
    if samples == 0:
        raise ResetBenchError("no samples were checked")
    if unknowns != lines:
        raise ResetBenchError(f"the end line counts {unknowns} unknowns, the log lists {lines}")
    return bits, samples


def sources():
    if not FILE_LIST.is_file():
        raise ResetBenchError(f"missing {FILE_LIST}")
    paths = [ROOT / line.strip() for line in FILE_LIST.read_text().splitlines() if line.strip()]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise ResetBenchError("missing sources: " + ", ".join(missing))
    return [str(path) for path in paths] + [str(TESTBENCH)]


def run(command, workdir, log_name):
    try:
        completed = subprocess.run(command, cwd=workdir, capture_output=True, text=True,
                                   timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ResetBenchError(f"{command[0]} timed out after {TIMEOUT_S} s")
    (workdir / log_name).write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        raise ResetBenchError(f"{command[0]} failed ({completed.returncode}): "
                              + completed.stderr.strip()[-2000:])
    return completed.stdout


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise ResetBenchError("not started by signoff: SIGNOFF_DIR is not set")
    started = time.time()
    workdir = Path(directory)
    workdir.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise ResetBenchError(f"{tool} is not installed")

    executable = workdir / "reset_tb.vvp"
    run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(executable)] + sources(),
        workdir, "compile.log")
    bits = set()
    samples = 0
    for div16_mode in range(DIV16_MODES):
        for port_mode in range(PORT_MODES):
            log = run(["vvp", "-n", str(executable), f"+div16_mode={div16_mode}",
                       f"+port_mode={port_mode}"],
                      workdir, f"run_{div16_mode}_{port_mode}.log")
            run_bits, run_samples = parse(log, div16_mode, port_mode)
            bits |= run_bits
            samples += run_samples

    print(f"samples = {samples}")
    print(f"unknown_outputs = {len(bits)}")
    if bits:
        print("unknown bits: " + " ".join(sorted(bits)))
    deck.print_minutes(started)


if __name__ == "__main__":
    try:
        main()
    except ResetBenchError as error:
        print(f"reset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
