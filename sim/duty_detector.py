"""Flip points of the duty detector, from transistor runs of the detector alone."""

import dataclasses
import re
from pathlib import Path

from sim import deck

SWAPS = (0, 1)
# the bracket is about 7 sigma of the comparator's offset either way
REACH = 0.025
STEPS = 13
RESOLUTION = 0.05e-3
CLOCK_EDGE = 50e-12
# a decision resolves within 0.2 ns at every corner, so 1 ns after the edge it is settled
DECIDE = 1.0e-9
# DEC must sit this close to a rail (as a fraction of VDD) to count as a decision
RAIL = 0.1

_POINT = re.compile(r"^flip (\d) (\S+) (\S+)\s*$", re.M)


def flip_deck(header, netlist, reach=REACH, steps=STEPS):
    """The detector alone with its outputs held at VDD/2 +- x/2, bisected on x at each SWAP.

    The operating point puts the filter capacitors at the held levels, with the clock low, so
    each run is one reset and one decision of a settled detector. Every run echoes a line
    'flip SWAP X LEVEL', LEVEL being DEC over VDD at DECIDE after the edge.
    """
    lines = ["dutydet flip points",
             f".include {header}",
             f".include {netlist}",
             ".options method=trap rshunt=1e9",
             ".csparam vsup={vdd}",
             "",
             "Vdd VDD 0 {vdd}",
             "Vd VD 0 0",
             "Vcm CM 0 {vdd/2}",
             "Ep OUTP CM VD 0 0.5",
             "En OUTN CM VD 0 -0.5",
             "Vsw SWAP 0 0",
             "Vswb SWAPB 0 {vdd}",
             f"Vclk CLK 0 PULSE(0 {{vdd}} {CLOCK_EDGE:.6g} 20p 20p 10n 20n)",
             "Xdet VDD 0 CLK SWAP SWAPB OUTP OUTN DEC dutydet",
             "",
             ".control",
             *deck.GATE_TUNNELLING_OFF]
    for swap in SWAPS:
        # high is an input that decides DEC = 1, low one that decides DEC = 0
        high, low = (reach, -reach) if swap == 0 else (-reach, reach)
        lines += [f"alter Vsw dc={'$&vsup' if swap else 0}",
                  f"alter Vswb dc={0 if swap else '$&vsup'}",
                  f"set high = {high:.6g}",
                  f"set low = {low:.6g}"]
        run = [f"tran 2p {DECIDE + CLOCK_EDGE:.6g} 0 2p",
               "let level = v(DEC)[length(v(DEC)) - 1]/vsup"]
        for value in ("$high", "$low"):
            lines += [f"alter Vd dc={value}", *run, f"echo flip {swap} {value} $&level",
                      "destroy all"]
        lines += [f"repeat {steps}",
                  "let middle = ($high + $low)/2",
                  "alter Vd dc=$&middle",
                  *run,
                  f"echo flip {swap} $&middle $&level",
                  "if level > 0.5",
                  "set high = \"$&middle\"",
                  "else",
                  "set low = \"$&middle\"",
                  "end",
                  "destroy all",
                  "end"]
    lines += ["echo VIOCLK_RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_points(log):
    """The runs of a flip deck's log as {swap: [(x, DEC level), ...]} in run order."""
    points = {swap: [] for swap in SWAPS}
    for match in _POINT.finditer(log):
        swap = int(match.group(1))
        if swap not in points:
            raise deck.BenchError(f"a run at SWAP = {swap}, which the deck does not set")
        try:
            points[swap].append((float(match.group(2)), float(match.group(3))))
        except ValueError as error:
            raise deck.BenchError(f"unreadable run line '{match.group(0).strip()}'") from error
    return points


def flip_point(points, swap, resolution=RESOLUTION):
    """The input x (V) at which DEC changes, from one SWAP level's runs.

    With SWAP low DEC is 1 above the flip point, with SWAP high below it. Every run must
    have decided, the two ends of the bracket must disagree, and every decision must agree
    with one flip point, found to within resolution.
    """
    if len(points) < 3:
        raise deck.BenchError(f"SWAP = {swap}: {len(points)} runs, 3 or more needed")
    for x, level in points:
        if RAIL < level < 1 - RAIL:
            raise deck.BenchError(f"SWAP = {swap}: DEC at {level:.3f} of VDD for "
                                  f"{x * 1e3:+.4f} mV, so the comparator did not decide")
    ones = [x for x, level in points if level >= 1 - RAIL]
    zeros = [x for x, level in points if level <= RAIL]
    (first, first_level), (second, second_level) = points[:2]
    if (first_level > 0.5) == (second_level > 0.5):
        state = "1" if first_level > 0.5 else "0"
        raise deck.BenchError(f"SWAP = {swap}: DEC is {state} at {first * 1e3:+.2f} and "
                              f"{second * 1e3:+.2f} mV, so it never flips in the bracket")
    if not ones or not zeros:
        raise deck.BenchError(f"SWAP = {swap}: DEC never flips")
    if swap == 0:
        below, above = max(zeros), min(ones)
    else:
        below, above = max(ones), min(zeros)
    if below >= above:
        raise deck.BenchError(f"SWAP = {swap}: the decisions cross over between "
                              f"{above * 1e3:+.4f} and {below * 1e3:+.4f} mV, so DEC is not "
                              "monotonic in the input")
    if above - below > resolution:
        raise deck.BenchError(f"SWAP = {swap}: the flip point is only known to "
                              f"{(above - below) * 1e3:.4f} mV, not {resolution * 1e3:.4f} mV")
    return (below + above) / 2


def flip_points(corner, netlist_path, name=None, merged=True, reach=REACH, steps=STEPS):
    """(f0, f1): mean(OUTP) - mean(OUTN) in volts at which DEC changes with SWAP low and high.

    The dutydet subcircuit comes from netlist_path (a seeded netlist carries the seed's
    offsets) and runs in corner.directory with the corner's header, merged as in the
    whole-deck runs unless merged is False. DEC = 1 with SWAP low above f0 and with SWAP high
    below f1, so an ideal detector has f0 = f1 = 0 and (f0 + f1)/2 is what the swap leaves.
    One ngspice run covers both levels.

    The merged comparator is a first-order copy of the drawn one. On seeds 2 and 7 at tt the
    drawn detector flipped up to 0.65 mV away from the merged one, with (f0 + f1)/2 within
    4 uV of it, and took five times as long (hand runs).
    """
    netlist = Path(netlist_path)
    if merged:
        netlist = deck.merged_netlist(dataclasses.replace(corner, netlist=netlist))
    name = name or f"dutydet_{Path(netlist_path).stem}{'' if merged else '_drawn'}"
    with deck.RUN_COUNT_LOCK:
        deck.RUN_COUNT["runs"] += 1
    log, _ = deck.run_ngspice(corner.directory, name,
                              flip_deck(corner.header, netlist.resolve(), reach, steps))
    points = read_points(log)
    return tuple(flip_point(points[swap], swap) for swap in SWAPS)
