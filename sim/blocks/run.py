#!/usr/bin/env python3
"""Runs the hand decks of the blocks at one corner, one after another."""

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from header import ROOT, HeaderError, describe, write_header  # noqa: E402
from sim.deck import (BINARY_BITS, UNARY_UNITS, BenchError, dac_for_code,  # noqa: E402
                          merge_parallel)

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
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)
END = re.compile(r"^\.end\s*$", re.I)

# merged copies of the blocks, in this subfolder of the run folder
MERGED = "merged"
DAC = re.compile(r"^\.subckt\s+dac\s", re.I | re.M)
CODE_PARAM = re.compile(r"(?:^|\s)code\s*=\s*(\S+)", re.I)
CODE_ALTERPARAM = re.compile(r"^\s*alterparam\s+(?:\w+\s+)?code\s*=", re.I)
ALTER = re.compile(r"^\s*alter\s+@?(\w+)", re.I)
SOURCE = re.compile(r"^(v\w*)\s+(\S+)\s+\S+\s+(.*?)\s*$", re.I)
UNARY_LEVEL = re.compile(r"^\{\s*floor\(\s*code\s*/\s*32\s*\)\s*>\s*([\d.]+)\s*"
                         r"\?\s*vdd\s*:\s*0\s*\}$", re.I)
CODE_PORTS = slice(4, 4 + UNARY_UNITS + BINARY_BITS)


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


def defines(text, name):
    return any(re.search(rf"(^|\s){re.escape(name)}\s*=", line, re.I)
               for line in text.splitlines() if line.lower().startswith(".param"))


def dac_ports(text):
    """Nets on the ports of the deck's DAC instance, or None without one."""
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and words[-1].lower() == "dac":
            return words[1:-1]
    return None


def sources(text):
    """The deck's voltage sources as {positive node: (name, value)}, in lower case."""
    found = {}
    for line in text.splitlines():
        source = SOURCE.match(line)
        if source:
            found[source.group(2).lower()] = (source.group(1).lower(), source.group(3))
    return found


def code_changes(text):
    """Whether the deck moves the DAC code between its analyses, by alterparam code or by
    altering a source on one of the DAC's code lines."""
    nets = {net.lower() for net in (dac_ports(text) or [])[CODE_PORTS]}
    drivers = {name for node, (name, _) in sources(text).items() if node in nets}
    for line in text.splitlines():
        altered = ALTER.match(line)
        if CODE_ALTERPARAM.match(line) or (altered and altered.group(1).lower() in drivers):
            return True
    return False


def deck_code(deck, text, params):
    """The static code of a run: its code param if given, else the deck's .param default."""
    value = next((value for name, value in params.items() if name.lower() == "code"), None)
    if value is None:
        for line in text.splitlines():
            if line.lower().startswith(".param"):
                for match in CODE_PARAM.finditer(line[len(".param"):]):
                    value = match.group(1)
    if value is None:
        raise RunError(f"{deck.name} includes the DAC at a static code but sets none "
                       "(no .param code= and no code param for the run)")
    try:
        code = float(value)
    except ValueError as error:
        raise RunError(f"{deck.name}: code '{value}' is not a number") from error
    if code != int(code) or not 0 <= code <= 1023:
        raise RunError(f"{deck.name}: code {value} is not a DAC code (0 to 1023)")
    return int(code)


def check_unary_lines(deck, text):
    """The DAC written for a code joins the unary lines of one level inside, so every unary
    line of the deck must follow the code as the hand decks' own sources do."""
    ports = dac_ports(text)
    if not ports or len(ports) < CODE_PORTS.stop:
        raise RunError(f"{deck.name} includes the DAC but has no instance of it")
    found = sources(text)
    for unit, net in enumerate(ports[CODE_PORTS][:UNARY_UNITS]):
        value = found.get(net.lower(), (None, "no source"))[1]
        level = UNARY_LEVEL.match(value)
        if not level or float(level.group(1)) != unit + 0.5:
            raise RunError(f"{deck.name}: unary line {net} does not follow code ({value}), "
                           "so the DAC cannot be written for a code")


def block_code(deck, text, params, block):
    """The code that a block is written for, or None: only the DAC is written for a code, and
    only in a deck that keeps its code through the run."""
    if not DAC.search(block.read_text()) or code_changes(text):
        return None
    check_unary_lines(deck, text)
    return deck_code(deck, text, params)


def merged_block(block, directory, code=None):
    """Writes the block with its parallel devices merged (and, with a code, the DAC written
    for it) into the run folder's MERGED subfolder, and returns its path from the run folder."""
    text = block.read_text()
    name = block.stem
    if code is not None:
        try:
            text = dac_for_code(text, code)
        except BenchError as error:
            raise RunError(f"{block.name}: {error}") from error
        name += f"_code{code}"
    text = merge_parallel(text)
    folder = directory / MERGED
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return Path(MERGED) / path.name


def deck_with_params(deck, directory, params, label, options=None):
    """Writes a copy of deck into directory with its blocks merged and params and ngspice
    options set, and returns its path.

    Each block that the deck includes from ../../blocks is included as its merged copy in the
    run folder (merged_block). The values go in as a last .param line, since ngspice keeps the
    last definition of a parameter. Other relative includes that the run folder does not hold
    are pointed back beside the deck, because ngspice would otherwise look for them beside the
    copy."""
    text = deck.read_text()
    unknown = [name for name in params if not defines(text, name)]
    if unknown:
        raise RunError(f"{deck.name} has no .param " + ", ".join(unknown))

    blocks = (deck.parent / ".." / ".." / "blocks").resolve()
    lines = []
    for line in text.splitlines():
        include = INCLUDE.match(line)
        if include and not Path(include.group(1)).is_absolute():
            beside = (deck.parent / include.group(1)).resolve()
            if beside.parent == blocks:
                if not beside.is_file():
                    raise RunError(f"{deck.name} includes {include.group(1)}, which is missing")
                code = block_code(deck, text, params, beside)
                line = f".include {merged_block(beside, directory, code)}"
            elif not (directory / include.group(1)).exists() and beside.is_file():
                line = f".include {beside}"
        lines.append(line)

    added = []
    if params:
        added.append(".param " + " ".join(f"{name}={value:g}" for name, value in params.items()))
    if options:
        added.append(".options " + " ".join(f"{name}={value:g}" for name, value in options.items()))
    ends = [index for index, line in enumerate(lines) if END.match(line)]
    at = ends[-1] if ends else len(lines)
    lines[at:at] = added

    copy = directory / f"{label}.sp"
    if copy.resolve() == deck.resolve():
        raise RunError(f"{deck.name}: the run folder is the deck's own folder")
    copy.write_text("\n".join(lines) + "\n")
    return copy


def run_deck(deck, directory, params=None, label=None, options=None):
    """Runs a copy of deck (deck_with_params) with directory as the working folder and returns
    its result lines and CPU seconds.

    params sets the deck's own .param values for this run, options adds ngspice options, and
    label names the copy and its log."""
    label = label or deck.stem
    log_path = directory / f"{label}.log"
    netlist = deck_with_params(deck, directory, params or {}, label, options)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-b", str(netlist)], cwd=directory,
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


def assignment(text):
    name, sep, value = text.partition("=")
    try:
        if not sep or not name:
            raise ValueError
        return name.strip(), float(value)
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME=NUMBER") from error


def parse(argv):
    parser = argparse.ArgumentParser(prog=Path(argv[0]).name)
    parser.add_argument("corner")
    parser.add_argument("decks", nargs="*", metavar="DECK")
    parser.add_argument("--at", type=assignment, action="append", default=[],
                        help="override vdd, temp, rscale, cscale or wscale of the corner")
    parser.add_argument("--param", type=assignment, action="append", default=[],
                        help="set a .param of every deck run")
    parser.add_argument("--out", type=Path, help="run folder (build/blocks/CORNER by default)")
    return parser.parse_intermixed_args(argv[1:])


def main(argv):
    args = parse(argv)
    corner = args.corner
    overrides = dict(args.at)
    params = dict(args.param)
    name = describe(corner, overrides)
    directory = args.out or ROOT / "build" / "blocks" / (
        corner + "".join(f".{key}={value:g}" for key, value in overrides.items()))
    directory = directory.resolve()

    # ngspice looks for a relative .include in the working folder first and then in the deck's
    # own folder, so corner.sp comes from the run folder. The deck's copy there includes the
    # merged blocks from its subfolder. Nothing may be written to build/blocks itself, because a
    # deck run by hand from a run folder would find a block's name there before the drawn block.
    try:
        decks = [find_deck(deck) for deck in args.decks] or sorted(DECKS.glob("*.sp"))
        write_header(corner, directory, overrides=overrides)
        for deck in decks:
            lines, cpu = run_deck(deck, directory, params)
            print(f"== {deck.name} at {name}: {cpu:.1f} s CPU")
            print("\n".join(lines))
    except (HeaderError, RunError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
