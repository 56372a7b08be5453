"""Runs the RTL with the real-number models in Icarus Verilog: compile once, run with plusargs."""

import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.lock import LockError, StateHistory, read_trace  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "sim" / "logic" / "tb_logic.sv"
FILE_LISTS = (ROOT / "rtl" / "files.f", ROOT / "rnm" / "files.f")
EXECUTABLE = "vioclk_rnm.vvp"
VERDICT = re.compile(r"^case (\S+): (pass|fail(?: \((.*)\))?)$")


class SimulationError(RuntimeError):
    """A compile or run that failed or left no usable output."""


def sources(extra_sources=()):
    """Every source in compile order: the RTL, the models, the testbench, then any extras."""
    paths = []
    for listing in FILE_LISTS:
        if not listing.is_file():
            raise SimulationError(f"{listing} is missing")
        for line in listing.read_text(encoding="ascii").splitlines():
            if line.strip() and not line.lstrip().startswith("#"):
                path = ROOT / line.strip()
                if not path.is_file():
                    raise SimulationError(f"{listing} names {line.strip()}, which is missing")
                paths.append(path)
    return paths + [TESTBENCH] + [Path(path) for path in extra_sources]


def compile(workdir, extra_sources=()):
    """Compiles once into workdir and returns the executable's path."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise SimulationError("iverilog and vvp must be on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    executable = workdir / EXECUTABLE
    command = ["iverilog", "-g2012", "-o", str(executable)] + [str(p) for p in sources(extra_sources)]
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (workdir / "compile.log").write_text(completed.stdout + completed.stderr, encoding="utf-8")
    if completed.returncode != 0 or not executable.is_file():
        raise SimulationError(f"iverilog failed ({completed.returncode}):\n{completed.stderr[-2000:]}")
    return executable


def run(executable, workdir, params_path, plusargs):
    """One simulation; returns the CompletedProcess with its output also kept in workdir."""
    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise SimulationError(f"parameter file {params_path} is missing")
    command = ["vvp", "-n", str(executable), f"+params={params_path}"] + list(plusargs)
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    name = "_".join(arg.lstrip("+").replace("=", "-").replace("/", "-") for arg in plusargs
                    if not arg.startswith("+trace"))
    (Path(workdir) / f"{name or 'run'}.log").write_text(completed.stdout + completed.stderr,
                                                        encoding="utf-8")
    if completed.returncode != 0 or "FATAL" in completed.stdout + completed.stderr:
        raise SimulationError(f"vvp {' '.join(plusargs)} failed ({completed.returncode}):\n"
                              f"{(completed.stdout + completed.stderr)[-2000:]}")
    return completed


def figure(completed, name):
    """A `name = value` line of a run's output, as a float."""
    for line in completed.stdout.splitlines():
        if line.startswith(name + " = "):
            try:
                return float(line.split("=", 1)[1])
            except ValueError:
                break
    raise SimulationError(f"the run printed no number for {name}")


FINALS = ("final_code", "final_gain_counts", "final_trim")
COUNTS = ("search_entries", "locked_entries", "final_state", "lost_events", "harmonic_events")


@dataclass(frozen=True)
class ColdLock:
    time_s: np.ndarray
    phase_error_s: np.ndarray
    en_time_s: float
    finals: dict
    history: StateHistory


def whole(completed, name):
    value = figure(completed, name)
    if not value.is_integer():
        raise SimulationError(f"{name} is {value}, not a whole number")
    return int(value)


def state_history(completed):
    """The logic's state entries, flags and final state as the cold lock case prints them."""
    try:
        return StateHistory(**{name: whole(completed, name) for name in COUNTS},
                            locked_at_s=figure(completed, "locked_at_s"),
                            end_s=figure(completed, "end_s"))
    except LockError as error:
        raise SimulationError(f"the run's state history: {error}") from error


def cold_lock(params_path, n, workdir, offset_v=None):
    """Cold start at N from EN; returns the model's phase error at every sampling instant, the
    logic's code, measured gain and pump trim at the end of the run, and its state history.

    With offset_v (volts) the pump's transfer is shifted by that input offset. The run lasts
    7500 REF cycles (30 us), and its own verdict on states and flags is kept in its log in
    workdir.
    """
    if not 13 <= int(n) <= 25:
        raise SimulationError(f"N = {n} is outside 13..25")
    workdir = Path(workdir)
    executable = workdir / EXECUTABLE
    if not executable.is_file():
        executable = compile(workdir)
    plusargs = ["+case=cold_lock", f"+n={n}"]
    name = f"cold_lock_{n}"
    if offset_v is not None:
        plusargs.append(f"+cp_offset_v={offset_v:.6f}")
        name += f"_offset_{offset_v:+.6f}"
    trace = workdir / f"{name}.txt"
    completed = run(executable, workdir, params_path, plusargs + [f"+trace={trace}"])
    en_time = figure(completed, "en_time_s")
    finals = {name: int(figure(completed, name)) for name in FINALS}
    if en_time < 0:
        raise SimulationError("EN never rose")
    history = state_history(completed)
    try:
        time_s, error_s = read_trace(trace)
    except LockError as error:
        raise SimulationError(str(error)) from error
    return ColdLock(time_s, error_s, en_time, finals, history)


HOP_LINE = re.compile(r"^hop from (\d+) to (\d+) write_s (\S+) searched ([01])$")


@dataclass(frozen=True)
class Hop:
    source_n: int
    target_n: int
    write_s: float
    searched: bool


def hops(output):
    """Every `hop from F to T write_s S searched 0|1` line of a run's output, in order, with S
    the REF edge that latches the write of N."""
    found = []
    for line in output.splitlines():
        if not line.startswith("hop "):
            continue
        match = HOP_LINE.match(line.strip())
        if not match:
            raise SimulationError(f"garbled hop line: {line!r}")
        try:
            write_s = float(match.group(3))
        except ValueError:
            raise SimulationError(f"hop line with no time: {line!r}") from None
        if not math.isfinite(write_s) or write_s < 0:
            raise SimulationError(f"hop line with a time that is not finite or positive: {line!r}")
        found.append(Hop(int(match.group(1)), int(match.group(2)), write_s, match.group(4) == "1"))
    return found


def verdict(completed, testbench_case):
    """(passed, reason) from the testbench's own case line."""
    lines = [VERDICT.match(line) for line in completed.stdout.splitlines()]
    lines = [match for match in lines if match]
    if len(lines) != 1 or lines[0].group(1) != testbench_case:
        raise SimulationError(f"case {testbench_case}: no single verdict line in the output")
    return lines[0].group(2) == "pass", lines[0].group(3) or ""
