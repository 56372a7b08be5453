#!/usr/bin/env python3
"""Runs the hand decks of the blocks at one corner, one after another."""

import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from header import ROOT, HeaderError, write_header  # noqa: E402

DECKS = Path(__file__).resolve().parent
MARKER = "VIOCLK_RUN_COMPLETE"
TIMEOUT_S = 3600

# ngspice chatter that carries no result
QUIET = re.compile(r"^(Note:|Circuit:|Doing analysis|Using (SPARSE|KLU)|No\. of Data Rows|"
                   r"\s*Reference value|\s*Measurements for|Reset re-loads|ngspice-\d+ done|"
                   r"Total |DRAM|Maximum ngspice|Current ngspice|Shared ngspice|Text \(code\)|"
                   r"Stack =|Library pages|" + MARKER + r"|\s*$)")

FATAL = re.compile(r"error|abort|timestep too small|cannot|could not|unknown subckt|no such|"
                   r"failed!", re.I)
FAILED_MEASURE = re.compile(r"meas(?:ure)?\s+(?:(?:tran|ac|dc|op)\s+)?(\w+)", re.I)
MAY_FAIL = re.compile(r"^\*\s*may fail:(.*)$", re.I | re.M)


class RunError(RuntimeError):
    """A deck that ngspice could not run to its end."""


def allowed_failures(deck):
    """Measures that the deck declares in a '* may fail: NAME ...' line."""
    names = set()
    for line in MAY_FAIL.findall(deck.read_text()):
        names.update(line.lower().split())
    return names


def check_log(deck, returncode, stdout, log):
    if returncode != 0:
        raise RunError(f"{deck.name}: ngspice exited {returncode}")
    if MARKER not in stdout:
        raise RunError(f"{deck.name}: the log has no end marker, so the run stopped early")

    allowed = allowed_failures(deck)
    for line in log.splitlines():
        if not FATAL.search(line) or line.startswith("Warning from checkvalid"):
            continue
        measure = FAILED_MEASURE.search(line)
        if measure and measure.group(1).lower() in allowed and "meas" in line.lower():
            continue
        raise RunError(f"{deck.name}: ngspice reported '{line.strip()}'")


def run_deck(deck, directory):
    """Runs deck with directory as the working folder and returns its result lines and CPU seconds."""
    log_path = directory / f"{deck.stem}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise RunError(f"{deck.name}: ngspice did not finish in {TIMEOUT_S} s") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    log = result.stdout + result.stderr
    log_path.write_text(log)
    try:
        check_log(deck, result.returncode, result.stdout, log)
    except RunError as error:
        raise RunError(f"{error} (log {log_path})") from error
    return results(result.stdout), cpu


def results(stdout):
    """The deck's own output, without ngspice's notes and initial-solution tables."""
    lines = []
    blanks = None
    for line in stdout.splitlines():
        if line.startswith("Initial Transient Solution"):
            blanks = 0
        if blanks is not None:
            # the table ends at its second blank line
            blanks += not line.strip()
            if blanks == 2:
                blanks = None
            continue
        if not QUIET.match(line):
            lines.append(line)
    return lines


def find_deck(name):
    deck = DECKS / (name if name.endswith(".sp") else name + ".sp")
    if not deck.is_file():
        raise RunError(f"no hand deck {deck.name} in {DECKS}")
    return deck


def main(argv):
    if len(argv) < 2:
        print(f"usage: {Path(argv[0]).name} CORNER [DECK...]", file=sys.stderr)
        return 2
    corner = argv[1]
    directory = ROOT / "build" / "blocks" / corner

    # ngspice looks for a relative .include in the working folder first and then in the deck's
    # own folder, so corner.sp comes from the run folder and ../../blocks from beside the deck.
    # Nothing may be written to build/blocks itself, where a block's name would shadow it.
    try:
        decks = [find_deck(name) for name in argv[2:]] or sorted(DECKS.glob("*.sp"))
        write_header(corner, directory)
        for deck in decks:
            lines, cpu = run_deck(deck, directory)
            print(f"== {deck.name} at {corner}: {cpu:.1f} s CPU")
            print("\n".join(lines))
    except (HeaderError, RunError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
