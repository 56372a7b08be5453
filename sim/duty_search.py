"""Runs the RTL duty search in Icarus against a detector whose mean differences come from a caller."""

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "rtl" / "duty.sv", ROOT / "sim" / "logic" / "tb_duty_table.sv")
EXECUTABLE = "duty_table.vvp"
TABLE = "duty_table.txt"
TRIM_MIN, TRIM_MAX = -31, 31
# a search visits each code at most twice, once a phase, so 64 codes bound any real one
CODE_LIMIT = 64
TIMEOUT_S = 120

NEED = re.compile(r"^need (-?\d+)$")
DONE = re.compile(r"^done (-?\d+) ([01]) (\d+)$")
DECISION = re.compile(r"^decision (-?\d+) ([01]) ([01])$")
VISITED = re.compile(r"^visited((?: -?\d+)*)$")


class DutySearchError(RuntimeError):
    """A compile or run that failed, or a log that ends neither in `done` nor in `need`."""


@dataclass(frozen=True)
class Decision:
    code: int
    swap: bool
    dec: bool


@dataclass(frozen=True)
class SearchResult:
    code: int
    limit: bool
    steps: int
    visited: tuple
    decisions: tuple


@dataclass(frozen=True)
class Run:
    """One simulation's end: a code it needs, or the finished search."""
    need: int = None
    result: SearchResult = None


def _code(text, line):
    code = int(text)
    if not TRIM_MIN <= code <= TRIM_MAX:
        raise DutySearchError(f"code outside {TRIM_MIN}..{TRIM_MAX}: {line!r}")
    return code


def parse(log):
    """The end of one tb_duty_table run: Run(need=CODE) or Run(result=SearchResult)."""
    need = None
    done = None
    visited = None
    decisions = []
    for line in log.splitlines():
        line = line.strip()
        if line.startswith("need"):
            match = NEED.match(line)
            if not match or need is not None:
                raise DutySearchError(f"garbled or second need line: {line!r}")
            need = _code(match.group(1), line)
        elif line.startswith("decision"):
            match = DECISION.match(line)
            if not match:
                raise DutySearchError(f"garbled decision line: {line!r}")
            decisions.append(Decision(_code(match.group(1), line), match.group(2) == "1",
                                      match.group(3) == "1"))
        elif line.startswith("done"):
            match = DONE.match(line)
            if not match or done is not None:
                raise DutySearchError(f"garbled or second done line: {line!r}")
            done = (_code(match.group(1), line), match.group(2) == "1", int(match.group(3)))
        elif line.startswith("visited"):
            match = VISITED.match(line)
            if not match or visited is not None:
                raise DutySearchError(f"garbled or second visited line: {line!r}")
            visited = tuple(_code(text, line) for text in match.group(1).split())

    if need is not None and done is not None:
        raise DutySearchError("the run both needs a code and is done")
    if need is not None:
        return Run(need=need)
    if done is None:
        raise DutySearchError("the run ended neither in a done nor in a need line")
    if visited is None:
        raise DutySearchError("the done line has no visited line")
    decided = tuple(dict.fromkeys(decision.code for decision in decisions))
    if decided != visited:
        raise DutySearchError(f"visited codes {visited} disagree with the decisions' {decided}")
    code, limit, steps = done
    if visited and not min(visited) <= code <= max(visited):
        raise DutySearchError(f"the search ended on {code}, outside the visited codes {visited}")
    return Run(result=SearchResult(code, limit, steps, visited, tuple(decisions)))


def compile(workdir):
    """Compiles the search and its table bench once into workdir; returns the executable."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise DutySearchError(f"{tool} is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    executable = workdir / EXECUTABLE
    command = ["iverilog", "-g2012", "-s", "tb_duty_table", "-o", str(executable)]
    completed = subprocess.run(command + [str(path) for path in SOURCES], capture_output=True,
                               text=True, timeout=TIMEOUT_S)
    (workdir / "duty_compile.log").write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0 or not executable.is_file():
        raise DutySearchError(f"iverilog failed ({completed.returncode}): {completed.stderr[-2000:]}")
    return executable


def run_once(executable, workdir, table, f0_mv, f1_mv, start):
    """One vvp run on the codes known so far (code to mV); returns its Run."""
    workdir = Path(workdir)
    table_path = workdir / TABLE
    table_path.write_text("".join(f"{code} {table[code]:.9g}\n" for code in sorted(table)))
    command = ["vvp", "-n", str(executable), f"+table={table_path}", f"+f0_mv={f0_mv:.9g}",
               f"+f1_mv={f1_mv:.9g}", f"+start={start}"]
    try:
        completed = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise DutySearchError(f"vvp timed out after {TIMEOUT_S} s") from None
    log = completed.stdout + completed.stderr
    (workdir / "duty_run.log").write_text(log)
    if completed.returncode != 0 or "FATAL" in log:
        raise DutySearchError(f"vvp failed ({completed.returncode}): {log[-2000:]}")
    return parse(completed.stdout)


def search(workdir, mean_difference, f0, f1, start=0):
    """The RTL search from trim `start`, with mean_difference(code) in volts and the detector's
    thresholds f0 (SWAP low decides 1 above it) and f1 (SWAP high decides 1 below it) in volts.

    mean_difference is called once for each code that the search asks for, in the order asked,
    and every such code is in the result's visited codes.
    """
    start = int(start)
    if not TRIM_MIN <= start <= TRIM_MAX:
        raise DutySearchError(f"start trim {start} outside {TRIM_MIN}..{TRIM_MAX}")
    f0_mv, f1_mv = 1e3 * float(f0), 1e3 * float(f1)
    if not (math.isfinite(f0_mv) and math.isfinite(f1_mv)):
        raise DutySearchError("the thresholds must be finite")
    executable = compile(workdir)
    table = {}
    while True:
        run = run_once(executable, workdir, table, f0_mv, f1_mv, start)
        if run.result is not None:
            missing = sorted(set(table) - set(run.result.visited))
            if missing:
                raise DutySearchError(f"codes {missing} were run but the search did not visit them")
            return run.result
        if run.need in table:
            raise DutySearchError(f"the search asked again for code {run.need}")
        if len(table) >= CODE_LIMIT:
            raise DutySearchError(f"the search asked for more than {CODE_LIMIT} codes")
        volts = float(mean_difference(run.need))
        if not math.isfinite(volts):
            raise DutySearchError(f"mean difference at code {run.need} is not finite")
        table[run.need] = 1e3 * volts
