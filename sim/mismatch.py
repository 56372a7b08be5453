"""Threshold mismatch seeds and the DC sweep of every DAC code on the whole transistor deck."""

import re
from pathlib import Path

import numpy as np

from sim import deck
from sim.noise_sources import read_subckt
from model.steps import read_sweep

MISMATCH_CELLS = ("bias", "dac", "mirror", "gm")
# the other cells, for the runs that judge the ring and the buffer
OUTPUT_CELLS = ("ring", "outbuf", "div16", "sspd", "pulser", "sscp", "lpf", "dutydet")
CODES = 1024


def seed_netlist(text, seed, sigma, cells=MISMATCH_CELLS):
    """Returns the netlist with delvtrand on every device of the given cells, and the offsets.

    The offsets are drawn in file order from numpy's default_rng(seed), so a seed gives the
    same die at every corner. In this kit's BSIM-CMG a positive delvtrand lowers |Vth|.

    Every drawn device carries the specification's 10 mV (sigma) whatever its size. The decks
    that run take this netlist with its equal parallel devices merged (deck.merge_parallel),
    each group at the mean of its members' offsets, so a group of N devices spreads as
    sigma / sqrt(N) and a seed stays the same die in every deck, the DAC written for its code
    included. That is first order in the offsets: the drawn group carries more current by the
    spread of its members about their mean, about 5 % in weak inversion for 10 mV (n = 1.2,
    25 C), and the merged DC sweep of every code of seed 1 at tt carried 0.67 % less ring
    current than its drawn deck on average (0.81 % at most, hand run of both decks).
    """
    lines = text.splitlines()
    devices = []
    found = set()
    inside = None
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] if len(words) > 1 and words[1] in cells else None
            if inside:
                found.add(inside)
        elif keyword == ".ends":
            inside = None
        elif inside and keyword.startswith("n"):
            if "delvtrand" in line.lower():
                raise deck.BenchError(f"{inside}: device {words[0]} already carries delvtrand")
            devices.append(number)
        elif inside and keyword.startswith("+") and devices and devices[-1] == number - 1:
            # continuation of a device line: the parameter goes on its last line
            devices[-1] = number

    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise deck.BenchError("no subcircuit for " + ", ".join(missing) + " in the netlist")
    if not devices:
        raise deck.BenchError("no devices in " + ", ".join(cells))
    if not sigma > 0:
        raise deck.BenchError(f"mismatch sigma must be positive, not {sigma!r}")

    offsets = np.random.default_rng(seed).normal(0.0, sigma, len(devices))
    for number, offset in zip(devices, offsets):
        lines[number] += f" delvtrand={offset:.6e}"
    return "\n".join(lines) + "\n", offsets


def write_seed_netlists(corner, seeds, sigma):
    source = corner.netlist.read_text()
    paths = {}
    for seed in seeds:
        text, _ = seed_netlist(source, seed, sigma)
        path = corner.directory / f"cells_seed{seed}.spice"
        path.write_text(text)
        paths[seed] = path
    return paths


def write_output_netlists(corner, netlists, sigma):
    """Adds delvtrand to every device of OUTPUT_CELLS in each seed's netlist from
    write_seed_netlists, so the DAC's own offsets, and so its codes, stay as they were.

    These offsets are drawn from default_rng([seed, 1]), a stream apart from the first.
    The dummy loads placed in the vioclk subcircuit itself carry none.
    """
    paths = {}
    for seed, netlist in netlists.items():
        text, _ = seed_netlist(netlist.read_text(), [seed, 1], sigma, cells=OUTPUT_CELLS)
        path = corner.directory / f"cells_output_seed{seed}.spice"
        path.write_text(text)
        paths[seed] = path
    return paths


def code_level(name):
    """B-source expression for one code line, 0 or VDD from the bench voltage CODE.

    CODE only takes whole values, and the half-LSB offsets keep every comparison clear of them.
    """
    if name.startswith("T"):
        return f"{{vdd}} * u(v(CODE) - {32 * (int(name[1:]) + 1) - 0.5})"
    weight = 2 ** int(name[1:])
    return (f"{{vdd}} * (floor((v(CODE) + 0.5) / {weight})"
            f" - 2 * floor((v(CODE) + 0.5) / {2 * weight}))")


MIRROR_DIODE = re.compile(r"npd_\d+$", re.I)
MIRROR_OUTPUTS = re.compile(r"npo\d+$", re.I)
_MULTIPLIER = re.compile(r"\sm=(\d+)\b", re.I)


def mirror_devices(netlist, pattern):
    """The mirror's devices of one side in the netlist file, as (saved vector, multiplier).

    A merged device stands for m drawn ones, and ngspice's ids is that of one of them."""
    devices = []
    for line in read_subckt(netlist, "mirror").lines:
        name = line.split()[0]
        if pattern.match(name):
            multiplier = _MULTIPLIER.search(line)
            devices.append((f"@n.xpll.xmirror.{name.lower()}[ids]",
                            int(multiplier.group(1)) if multiplier else 1))
    if not devices:
        raise deck.BenchError(f"{Path(netlist).name}: no mirror device named like {pattern.pattern}")
    return devices


def current_sum(devices):
    return "-(" + " + ".join(f"{count} * {name}" if count > 1 else name
                             for name, count in devices) + ")"


def sweep_deck(corner, netlist, title, wave_file):
    """The whole IP at DC with REF low and PRESET high, swept over every code in one .dc run.

    The currents are read from the mirror's devices, so nothing is added to the IP. The sum of
    the output instances is what the ring gets, and it carries the mirror ratio's own mismatch,
    which is several percent at the low codes. The diode's current (DAC sink plus fine
    current) is written beside it.
    """
    controls = deck.Controls(code=0, preset=1).levels()
    diode = mirror_devices(netlist, MIRROR_DIODE)
    outputs = mirror_devices(netlist, MIRROR_OUTPUTS)
    lines = [f"vioclk {title}",
             f".include {corner.header}",
             f".include {netlist}",
             f".include {deck.ROOT / 'blocks' / 'vioclk.sp'}",
             ".options rshunt=1e9",
             "",
             "* supplies",
             "Vdd VDD 0 {vdd}",
             "Vbench VDDB 0 {vdd}",
             "",
             "* reference held low through 100 ohm",
             "Vref REFSRC 0 0",
             "Rref REFSRC REF 100",
             "",
             "* code under sweep",
             "Vcode CODE 0 0",
             "",
             "* static inputs, each through its own kit inverter"]
    code_lines = [name for name in controls if name[0] in "TB" and name[1:].isdigit()]
    for name, level in controls.items():
        if name not in code_lines:
            lines.append(f"Vd_{name} {name}_B 0 {'0' if level else '{vdd}'}")
            lines.append(f"Xd_{name} 0 VDDB {name}_B {name} {deck.KIT_INVERTER}")
    lines += ["",
              "* code lines at the rails",
              "* A kit inverter that flips between two points of the sweep sends ngspice's Newton",
              "* iteration back to gmin stepping (about 1.5 s a code). At DC its output sits at its",
              "* rail, so these lines come straight from the bench.",
              *[f"Bd_{name} {name} 0 V = {code_level(name)}" for name in code_lines]]
    lines += ["",
              "* the IP and its loads",
              "Xpll " + " ".join(deck.top_ports()) + " vioclk",
              "Cload_p OUTP 0 100f",
              "Cload_n OUTN 0 100f",
              f"Xdiv_load 0 VDDB DIV16 DIV16_Y {deck.KIT_INVERTER}",
              "",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              *deck.GATE_TUNNELLING_OFF,
              "save v(CODE) v(xpll.vctrl) v(xpll.vmid) v(xpll.iin) v(xpll.vring) "
              + " ".join(name for name, _ in diode + outputs),
              f"dc Vcode 0 {CODES - 1} 1",
              "let mirror_in = " + current_sum(diode),
              "let mirror_out = " + current_sum(outputs),
              f"wrdata {wave_file} v(CODE) mirror_out mirror_in v(xpll.vctrl) v(xpll.vmid)"
              " v(xpll.iin) v(xpll.vring)",
              "echo VIOCLK_RUN_COMPLETE",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def sweep(corner, netlist, name):
    """Runs the DC sweep and returns the mirror's output current at codes 0 to 1023."""
    deck.RUN_COUNT["runs"] += 1
    wave_file = f"{name}.txt"
    deck.run_ngspice(corner.directory, name,
                     sweep_deck(corner, netlist, f"DAC codes at DC, {name}", wave_file))
    return read_sweep(corner.directory / wave_file)


LEVELS = ("v(xpll.iin)", "v(xpll.vring)", "v(xpll.vmid)")


def sweep_levels(corner, netlist, name, codes=(0, CODES - 1)):
    """The DC levels of IIN, VRING and VMID at the given codes, evenly spaced, read by node and
    not by device, so that a netlist whose parallel devices are merged reads the same."""
    first, last = codes[0], codes[-1]
    step = (last - first) // (len(codes) - 1) if len(codes) > 1 else 1
    if list(codes) != [first + k * step for k in range(len(codes))]:
        raise deck.BenchError(f"codes {list(codes)} are not evenly spaced")
    text = sweep_deck(corner, netlist, f"DAC codes at DC, {name}", f"{name}.txt")
    lines = []
    for line in text.splitlines():
        if line.startswith(("save ", "let ")):
            continue
        if line.startswith("dc Vcode"):
            line = f"dc Vcode {first} {last} {step}"
        elif line.startswith("wrdata"):
            line = f"wrdata {name}.txt v(CODE) " + " ".join(LEVELS)
        lines.append(line)
    deck.run_ngspice(corner.directory, name, "\n".join(lines) + "\n")
    try:
        rows = np.loadtxt(corner.directory / f"{name}.txt", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise deck.BenchError(f"{name}: cannot read the DC levels ({error})") from error
    if rows.shape != (len(codes), 2 + len(LEVELS)) or list(rows[:, 1]) != list(codes):
        raise deck.BenchError(f"{name}: expected codes {list(codes)}, found {rows.shape[0]} rows")
    return {node: rows[:, 2 + index] for index, node in enumerate(LEVELS)}
