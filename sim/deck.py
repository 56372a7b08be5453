"""Decks around the whole vioclk netlist, and the ngspice runs behind every command bench."""

import os
import re
import subprocess
import sys
import threading
import time
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
F_REF = 250e6
T_REF = 1 / F_REF
UNARY_UNITS = 31
BINARY_BITS = 5
TRIM_BITS = 4
DUTY_BITS = 5
DUTY_LIMIT = 2 ** DUTY_BITS - 1
NOMINAL_TRIM = 5
KIT_INVERTER = "INVx1_ASAP7_75t_L"


# BSIM-CMG's gate tunnelling current (igcmod = 1 in the kit's cards) makes ngspice's Newton
# iteration fail at random points of the whole deck, at any time step, so every deck turns it off.
GATE_TUNNELLING_OFF = ("altermod nmos_lvt igcmod=0", "altermod pmos_lvt igcmod=0")


class BenchError(RuntimeError):
    """A simulation that failed, aborted or left no usable output."""


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    directory: Path
    header: Path
    netlist: Path
    params: dict = field(default_factory=dict)

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                   "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not os.environ.get(key)]
        if missing:
            raise BenchError("not started by signoff: missing " + ", ".join(missing))
        params = {}
        for key in ("RSCALE", "CSCALE", "WSCALE", "VTSIGMA", "MCSEEDS"):
            value = os.environ.get("SIGNOFF_" + key)
            if value:
                params[key.lower()] = float(value)
        return cls(name=os.environ["SIGNOFF_CORNER"],
                   vdd=float(os.environ["SIGNOFF_VDD"]),
                   temp=float(os.environ["SIGNOFF_TEMP"]),
                   directory=Path(os.environ["SIGNOFF_DIR"]),
                   header=Path(os.environ["SIGNOFF_HEADER"]),
                   netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                   params=params)


def dac_instance(output):
    """The DAC's instance line, its output on the named node."""
    return ("Xdac VDD 0 EN FAST " + " ".join(f"T{i}" for i in range(UNARY_UNITS)) + " "
            + " ".join(f"B{k}" for k in range(BINARY_BITS)) + f" IB_DAC {output} dac")


def code_lines(code):
    """Thermometer and binary line levels (0 or 1) for a 10-bit DAC code."""
    if not 0 <= code <= 1023:
        raise BenchError(f"DAC code {code} is outside 0..1023")
    unary = code >> BINARY_BITS
    levels = {f"T{i}": int(i < unary) for i in range(UNARY_UNITS)}
    levels.update({f"B{k}": (code >> k) & 1 for k in range(BINARY_BITS)})
    return levels


def trim_lines(trim):
    if not 0 <= trim <= 15:
        raise BenchError(f"pump trim {trim} is outside 0..15")
    return {f"TRIM{k}": (trim >> k) & 1 for k in range(TRIM_BITS)}


def duty_lines(duty):
    """Levels of the buffer's trim lines for a signed trim duty = DTP - DTN; the PMOS switches
    take the complements DTPB and DTNB."""
    if not -DUTY_LIMIT <= duty <= DUTY_LIMIT:
        raise BenchError(f"duty trim {duty} is outside -{DUTY_LIMIT}..{DUTY_LIMIT}")
    levels = {}
    for side, value in (("DTP", max(duty, 0)), ("DTN", max(-duty, 0))):
        bits = [(value >> k) & 1 for k in range(DUTY_BITS)]
        levels.update({f"{side}{k}": bit for k, bit in enumerate(bits)})
        levels.update({f"{side}B{k}": 1 - bit for k, bit in enumerate(bits)})
    return levels


# the detector idle: comparator clock low, inputs not swapped
DETECTOR_IDLE = {"DCLK": 0, "SWAP": 0, "SWAPB": 1}


def duty_ports():
    return ([f"DTP{k}" for k in range(DUTY_BITS)] + [f"DTPB{k}" for k in range(DUTY_BITS)]
            + [f"DTN{k}" for k in range(DUTY_BITS)] + [f"DTNB{k}" for k in range(DUTY_BITS)])


def top_ports():
    ports = ["VDD", "0", "EN", "FAST", "STBY", "REF", "HOLD", "PRESET", "CAL", "BOOST"]
    ports += [f"TRIM{k}" for k in range(TRIM_BITS)]
    ports += [f"T{i}" for i in range(UNARY_UNITS)]
    ports += [f"B{k}" for k in range(BINARY_BITS)]
    ports += duty_ports() + list(DETECTOR_IDLE)
    ports += ["DIV16", "OUTP", "OUTN", "DEC"]
    return ports


@dataclass
class Controls:
    code: int
    trim: int = NOMINAL_TRIM
    enable: int = 1
    # FAST low is the locked state, with the DAC's gate line filtered
    fast: int = 0
    standby: int = 0
    hold: int = 0
    preset: int = 0
    cal: int = 0
    boost: int = 0
    # signed trim of the buffer's duty, DTP - DTN
    duty: int = 0

    def levels(self):
        levels = {"EN": self.enable, "FAST": self.fast, "STBY": self.standby, "HOLD": self.hold,
                  "PRESET": self.preset, "CAL": self.cal, "BOOST": self.boost}
        levels.update(trim_lines(self.trim))
        levels.update(code_lines(self.code))
        levels.update(duty_lines(self.duty))
        levels.update(DETECTOR_IDLE)
        return levels


_DEVICE_NAME = re.compile(r"@n\.(?:x[^.\[]+\.)*(n[^.\[]+)\[", re.I)
_OFFSET = re.compile(r"\s+delvtrand=(\S+)", re.I)


def joined_lines(text):
    """The netlist's lines with every continuation line (+) joined to the line before it."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def is_device(line, keep=()):
    words = line.split()
    return (len(words) > 5 and words[0].lower().startswith("n") and words[0].lower() not in keep
            and " m=" not in line.lower())


def merge_parallel(text, keep=()):
    """The netlist with every group of equal devices of one subcircuit as one device with m=.

    Devices whose lines differ only in their names and threshold offsets sit in parallel with
    equal terminals, sizes and parameters, so one device with m = the group's size stands for
    them, in the place of the group's first line. With the DAC's units merged a transient of
    the whole deck at tt ended with VCTRL 2e-8 V apart, 1.75 times faster. With every group
    merged the DC levels of IIN and VRING lay within 0.005 mV of the drawn deck's at ff (hand
    run), and within 0.17 mV at every corner with the current path drawn as instances (the dco
    bench's check in the whole run of 1ae41c4).

    A seeded group carries the mean of its members' offsets (delvtrand, 0 for a member without
    one). To first order N equal devices in parallel carry N times the current of one device
    at their mean offset, so the merged deck is the same die as the drawn one, and the group's
    offset spreads as sigma / sqrt(N), the area scaling of the group's total fins. The second
    order is the spread of the members about their mean: the drawn group carries more current,
    by (sigma_w / n Ut)^2 / 2 in weak inversion (about 5 % for sigma_w = 10 mV, n = 1.2 and
    25 C) and by about (sigma_w / Vov)^2 in strong inversion. Devices named in keep (lower
    case) are left alone, so a bench can still read them.
    """
    out, body = [], None
    for line in joined_lines(text):
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword == ".subckt":
            out.append(line)
            body = []
        elif keyword == ".ends" and body is not None:
            out += _merged_body(body, keep)
            out.append(line)
            body = None
        else:
            (out if body is None else body).append(line)
    if body is not None:
        out += _merged_body(body, keep)
    return "\n".join(out) + "\n"


def _merged_body(lines, keep):
    out, groups = [], {}
    for line in lines:
        if not is_device(line, keep):
            out.append(line)
            continue
        offset = _OFFSET.search(line)
        bare = _OFFSET.sub("", line)
        key = tuple(bare.split()[1:])
        if key not in groups:
            groups[key] = (len(out), [])
            out.append(line)
        groups[key][1].append(float(offset.group(1)) if offset else None)
    for index, offsets in groups.values():
        if len(offsets) == 1:
            continue
        line = _OFFSET.sub("", out[index])
        if any(value is not None for value in offsets):
            mean = float(np.mean([value or 0.0 for value in offsets]))
            line += f" delvtrand={mean:.6e}"
        out[index] = f"{line} m={len(offsets)}"
    return out


def dac_for_code(text, code):
    """The netlist with the DAC's subcircuit written for one static code.

    The unary units whose switches are on become equal parallel branches, and so do those that
    are off: each group's switch gates go on the group's first control line and its unit nodes
    (with their wire loads) on the group's first unit node, so that merge_parallel makes each
    group two devices. Outside, every line of a group must carry the same level, as the code
    gives it. The binary units differ in size and stay as drawn.
    """
    levels = code_lines(code)
    lines = joined_lines(text)
    body, switches = _switch_lines(lines, "dac", r"T\d+", 3)
    if sorted(switches) != sorted(f"T{i}" for i in range(UNARY_UNITS)):
        raise BenchError(f"the netlist's DAC has switches on {len(switches)} unary lines, "
                         f"not {UNARY_UNITS}")
    rename = {}
    for level in (1, 0):
        group = [f"T{i}" for i in range(UNARY_UNITS) if levels[f"T{i}"] == level]
        for line in group:
            rename[line] = group[0]
            rename[switches[line]] = switches[group[0]]
    return _renamed(lines, body, rename)


def _switch_lines(lines, cell, control, node):
    """Line numbers of the body of the cell's subcircuit, and {control line: the node in word
    node} of its devices whose gate (word 2) matches the pattern control."""
    inside, switches, body = False, {}, []
    for number, line in enumerate(lines):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword and not keyword.startswith("*"):
            body.append(number)
            if is_device(line) and re.fullmatch(control, words[2]):
                switches[words[2]] = words[node]
    return body, switches


def _renamed(lines, body, rename):
    """The lines joined again, with every net of the body lines renamed as rename gives."""
    for number in body:
        words = lines[number].split()
        moved = [words[0]] + [rename.get(word, word) for word in words[1:]]
        if moved != words:
            lines[number] = " ".join(moved)
    return "\n".join(lines) + "\n"


def outbuf_for_duty(text, duty):
    """The netlist with the buffer's trim banks written for one static trim.

    Within each bank the bits at one level become equal parallel branches: their switch gates
    go on the first such bit's control line and their switch nodes (with their strap loads) on
    its node, so that merge_parallel makes each bank at most two legs and two switches. Every
    unit of a bank is the same 1-fin leg and switch, so the merge is exact. Outside, the lines
    of a group must carry one level, as duty_lines gives it.
    """
    levels = duty_lines(duty)
    lines = joined_lines(text)
    body, switches = _switch_lines(lines, "outbuf", r"DT[PN]B?\d", 1)
    # a netlist without the banks (the behavioural stand-ins, a bench's partial netlist) is
    # left as it is
    if not switches:
        return text
    if sorted(switches) != sorted(duty_ports()):
        raise BenchError(f"the netlist's buffer has switches on {len(switches)} trim lines, "
                         f"not {len(duty_ports())}")
    rename = {}
    for side in ("DTP", "DTPB", "DTN", "DTNB"):
        for level in (1, 0):
            group = [f"{side}{k}" for k in range(DUTY_BITS) if levels[f"{side}{k}"] == level]
            for line in group:
                rename[line] = group[0]
                rename[switches[line]] = switches[group[0]]
    return _renamed(lines, body, rename)


def device_count(path):
    """Device lines (BSIM-CMG instances) inside the subcircuits of a netlist file."""
    count, inside = 0, False
    for line in joined_lines(Path(path).read_text()):
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("n") and len(line.split()) > 5:
            count += 1
    return count


def merged_netlist(corner, saves=(), code=None, duty=0):
    """Writes the merged copy of corner.netlist beside the runs and returns its path. The
    buffer's trim banks are written for duty (outbuf_for_duty), and with a code the DAC is
    written for it first (dac_for_code)."""
    keep = {match.group(1).lower() for name in saves for match in [_DEVICE_NAME.search(name)]
            if match}
    text = corner.netlist.read_text()
    if code is not None:
        text = dac_for_code(text, code)
    text = outbuf_for_duty(text, duty)
    text = merge_parallel(text, keep)
    # one file for each code and keep set, so that benches keeping different devices never
    # share one
    suffix = ("" if code is None else f"_code{code}") + (f"_duty{duty}" if duty else "")
    suffix += "".join(f"_{name}" for name in sorted(keep))
    path = corner.directory / f"{corner.netlist.stem}_merged{suffix}.spice"
    corner.directory.mkdir(parents=True, exist_ok=True)
    if not path.exists() or path.read_text() != text:
        partial = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
        partial.write_text(text)
        os.replace(partial, path)
    return path


def static_drivers(controls):
    """Nets of the code lines for a DAC written for the code, the buffer's trim lines and the
    idle detector's lines: the lines of one level share one kit inverter, so the deck carries
    two drivers for them, not one a line."""
    levels = code_lines(controls.code)
    levels.update(duty_lines(controls.duty))
    levels.update(DETECTOR_IDLE)
    nets, lines = {}, []
    for name, level in levels.items():
        net = "CODE_HIGH" if level else "CODE_LOW"
        if net not in nets.values():
            lines.append(f"Vd_{net} {net}_B 0 {'0' if level else '{vdd}'}")
            lines.append(f"Xd_{net} 0 VDDB {net}_B {net} {KIT_INVERTER}")
        nets[name] = net
    return nets, lines


def top_deck(corner, title, controls, ref_first_edge, stop, saves, initial=None,
             step="3p", wave_file="wave.txt", rshunt="1e9", vdd_offset=0.0, temp=None,
             control=(), nodeset=None, after=(), gate_tunnelling=False):
    """The whole IP with its bench around it.

    REF is a 250 MHz square wave with 20 ps edges through 100 ohm; its first rising edge comes at
    ref_first_edge (seconds), and it stays low before that. Every digital input comes from its own
    kit inverter on a separate bench supply, so the IP's supply current is its own. The code is
    static, so the netlist is included with the DAC written for it (dac_for_code), the buffer's
    trim banks written for the duty trim (outbuf_for_duty) and its parallel devices merged
    (merge_parallel). The code lines, trim lines and idle detector lines of one level share
    one inverter (static_drivers). vdd_offset (volts) moves
    the IP's supply alone, and temp (C) replaces the corner's temperature. The lines of control
    go into the control section before the transient and those of after behind it; nodeset is
    a file of .nodeset lines (nodeset_from_raw) that the operating point starts from. With
    gate_tunnelling the kit's gate tunnelling current stays on (GATE_TUNNELLING_OFF is left out).
    """
    lines = [f"vioclk {title}",
             f".include {corner.header}",
             f".include {merged_netlist(corner, saves, code=controls.code, duty=controls.duty)}",
             f".include {ROOT / 'blocks' / 'vioclk.sp'}",
             f".options method=trap rshunt={rshunt}",
             *([f".temp {temp:g}"] if temp is not None else []),
             "",
             "* supplies",
             f"Vdd VDD 0 {{vdd{vdd_offset:+.6g}}}" if vdd_offset else "Vdd VDD 0 {vdd}",
             "Vbench VDDB 0 {vdd}",
             "",
             "* reference through 100 ohm",
             f"Vref REFSRC 0 PULSE(0 {{vdd}} {ref_first_edge:.6e} 20p 20p 1.98n 4n)",
             "Rref REFSRC REF 100",
             "",
             "* digital inputs, each through its own kit inverter"]
    nets, drivers = static_drivers(controls)
    for name, level in controls.levels().items():
        if name in nets:
            continue
        drive = "0" if level else "{vdd}"
        lines.append(f"Vd_{name} {name}_B 0 {drive}")
        lines.append(f"Xd_{name} 0 VDDB {name}_B {name} {KIT_INVERTER}")
    lines += ["", "* code, trim and detector lines, one inverter a level", *drivers]
    lines += ["",
              "* the IP and its loads",
              "Xpll " + " ".join(nets.get(port, port) for port in top_ports()) + " vioclk",
              "Cload_p OUTP 0 100f",
              "Cload_n OUTN 0 100f",
              "Cload_dec DEC 0 1f",
              f"Xdiv_load 0 VDDB DIV16 DIV16_Y {KIT_INVERTER}",
              ""]
    if initial:
        lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in initial.items()))
    if nodeset:
        lines.append(f".include {nodeset}")
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              *([] if gate_tunnelling else GATE_TUNNELLING_OFF),
              *device_saves(saves),
              *control,
              f"tran {step} {stop:.6e} 0 {step}",
              f"wrdata {wave_file} " + " ".join(saves),
              *after,
              "echo VIOCLK_RUN_COMPLETE",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def write_operating_point(raw_name):
    """Control lines that write every node voltage of the run, in binary, for nodeset_from_raw."""
    return ["set filetype=binary", f"write {raw_name} allv"]


def nodeset_from_raw(raw_path, nodeset_path):
    """A .nodeset file from the first point (the operating point) of a binary rawfile written by
    write_operating_point; the rawfile is removed. The devices' own internal nodes (names with
    '#') are left out, because a netlist with other merged or seeded devices lacks them."""
    with open(raw_path, "rb") as handle:
        header, names, listing = {}, [], False
        while True:
            line = handle.readline()
            if not line:
                raise BenchError(f"{raw_path.name}: no binary data")
            text = line.decode("ascii", "replace").rstrip("\n")
            if text.startswith("Binary:"):
                break
            if text == "Variables:":
                listing = True
            elif listing:
                names.append(text.split("\t")[2])
            else:
                key, _, value = text.partition(":")
                header[key.strip()] = value.strip()
        count = int(header["No. Variables"])
        if header.get("Flags") != "real" or len(names) != count:
            raise BenchError(f"{raw_path.name}: {len(names)} names for {count} real variables "
                             f"(flags {header.get('Flags')})")
        data = handle.read(8 * count)
    first = np.frombuffer(data, dtype="<f8") if len(data) == 8 * count else np.zeros(0)
    if first.size != count or not np.all(np.isfinite(first)):
        raise BenchError(f"{raw_path.name}: no whole first point")
    lines = [".nodeset"] + [f"+ {name}={value:.9g}" for name, value in zip(names, first)
                            if name.startswith("v(") and "#" not in name]
    nodeset_path.write_text("\n".join(lines) + "\n")
    raw_path.unlink()
    return nodeset_path


def device_saves(saves):
    """A save line for device quantities (@device[name]), which ngspice keeps only when asked."""
    devices = [name for name in saves if name.startswith("@")]
    return ["save all " + " ".join(devices)] if devices else []


def spiceinit(directory):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set, so the kit's OSDI model can't be found")
    osdi = Path(pdk) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.exists():
        raise BenchError(f"the kit's OSDI model is missing: {osdi}")
    # written whole under a name of its own and then renamed, so that a run starting beside it in
    # the same folder never reads a half-written file
    text = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n" f"osdi {osdi}\n"
    partial = directory / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    partial.write_text(text)
    os.replace(partial, directory / ".spiceinit")


_FATAL = re.compile(r"(timestep too small|simulation\(s\) aborted|operating point could not|"
                    r"error on line|unknown subckt|could not find|no such vector|fatal)", re.I)


def run_ngspice(directory, name, deck):
    """Runs one deck in directory and returns its log; raises BenchError on any failure.

    ASAP7 runs can abort with exit code 0, so the log must end with our completion marker. A run
    has no time-out of its own: the bench's time-out in the sign-off configuration bounds it.
    """
    directory.mkdir(parents=True, exist_ok=True)
    spiceinit(directory)
    deck_path = directory / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = directory / f"{name}.log"
    wall = time.time()
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=directory,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode}, see {log_path}")
    if "VIOCLK_RUN_COMPLETE" not in result.stdout:
        raise BenchError(f"{name}: the run did not reach its end, see {log_path}")
    fatal = _FATAL.search(log)
    if fatal:
        raise BenchError(f"{name}: ngspice reported '{fatal.group(0)}', see {log_path}")
    return log, time.time() - wall


STEPS = ("3p", "2.8p", "2.5p")

# runs of this bench process, and how many of them needed a smaller step
RUN_COUNT = {"runs": 0, "reruns": 0}
# the block fit runs some decks side by side on threads
RUN_COUNT_LOCK = threading.Lock()


def simulate(directory, name, make_deck):
    """Runs make_deck(step) at the first maximum step that completes.

    About one run in five of the whole deck stops with 'timestep too small' at a point that moves
    with the step sequence, so a failed run is repeated at a slightly smaller step before it counts
    as a failure.
    """
    failures = []
    with RUN_COUNT_LOCK:
        RUN_COUNT["runs"] += 1
    for step in STEPS:
        try:
            log, wall = run_ngspice(directory, name, make_deck(step))
            if failures:
                with RUN_COUNT_LOCK:
                    RUN_COUNT["reruns"] += 1
                print(f"{name}: ran at {step} after: " + "; ".join(failures), file=sys.stderr)
            return log, wall
        except BenchError as error:
            failures.append(f"{step}: {error}")
    raise BenchError(f"{name}: failed at every step: " + "; ".join(failures))


# Runs side by side. A bench's independent runs may overlap only while the machine has a core
# that nothing else is using. In the sign-off run's first phase every core already runs a bench,
# and there two runs of one bench at a time only take cores from the others: in the whole run of
# commit 94b5796, stopped after 42 minutes, the model benches with their decks two at a time took
# 11.8 to 13.7 wall minutes, no less than one at a time. In the faults phase most cores are idle.
LOADAVG = Path("/proc/loadavg")
GATE_POLL_S = 2.0


def idle_cores(loadavg=LOADAVG, samples=3, interval=0.05):
    """Cores this process may use that no runnable task holds, from the kernel's count of
    runnable tasks (the fourth field of /proc/loadavg), the worst of a few samples. The task
    that reads the file counts itself, so it is taken off. 0 when the count can't be read."""
    try:
        cores = len(os.sched_getaffinity(0))
    except (AttributeError, OSError):
        return 0
    worst = None
    for sample in range(samples):
        if sample:
            time.sleep(interval)
        try:
            running = int(Path(loadavg).read_text().split()[3].split("/")[0])
        except (OSError, IndexError, ValueError):
            return 0
        worst = running if worst is None else max(worst, running)
    return max(0, cores - (worst - 1))


class CoreGate:
    """Lets one run go at once, and more beside it only while a core is idle; a run that finds
    none waits until the others end or a core frees."""

    def __init__(self, idle=None, poll_s=GATE_POLL_S):
        # looked up at each call, so that a test can stand in for the machine
        self._idle = idle or (lambda: idle_cores())
        self._poll_s = poll_s
        self._busy = 0
        self._changed = threading.Condition()

    @contextmanager
    def slot(self):
        with self._changed:
            while self._busy and self._idle() < 1:
                self._changed.wait(timeout=self._poll_s)
            self._busy += 1
        try:
            yield
        finally:
            with self._changed:
                self._busy -= 1
                self._changed.notify_all()


def child_cpu_minutes():
    usage = os.times()
    return (usage.children_user + usage.children_system) / 60


def print_minutes(started):
    """Prints the CPU minutes of every child process so far and the wall minutes since started."""
    print(f"cpu_minutes = {child_cpu_minutes():.2f}")
    print(f"wall_minutes = {(time.time() - started) / 60:.2f}")


def run_command_bench(name, body):
    """Runs a command bench's body, prints its CPU and wall minutes, and exits non-zero on failure."""
    started = time.time()
    try:
        body()
    except (BenchError, MeasureError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"runs = {RUN_COUNT['runs']}")
    print(f"reruns = {RUN_COUNT['reruns']}")
    print_minutes(started)
    sys.exit(0)
