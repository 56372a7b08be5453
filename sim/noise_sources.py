"""ngspice runs behind the noise estimate: charge kicks into the running ring, and .noise at bias points."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sim import characterise, deck
from model import fit, measure
from model.measure import MeasureError

# kicks into the running ring, in cycles of the expected period
KICKS = 24
KICK_START = 6
# The fraction walks the kicks over the period whatever the ring's exact frequency. The tail
# after the last kick is 4 cycles, not 3: with 3 the third crossing could fall just past the
# run's end, which left one clean crossing after the kick that it disturbs (model bench at ss).
KICK_SPACING = 3.381966
KICK_TAIL = 4
KICK_CHARGE = 2e-15
KICK_WIDTH = 4e-12
KICK_NODE = "P0"

BIAS_POINTS = 32
RING_SWEEP = "dec 4 1e3 1e10"
SUPPLY_SWEEP = "dec 5 1e3 1e9"
SAMPLER_SWEEP = "dec 10 1e3 1e13"
PUMP_SWEEP = "dec 5 1e3 1e10"
BUFFER_SWEEP = "dec 4 1e3 1e10"

# Output buffer stages from INP to OUTN, the last node of each. The INN side is its mirror image.
BUFFER_CHAIN = ("P1", "P2", "P3", "P4", "OUTN")
BUFFER_INPUT = "INP"

VIOCLK = deck.ROOT / "blocks" / "vioclk.sp"
RAILS = {"VDD": "VDD", "VSS": "0"}


def is_rail(net):
    return net in RAILS or net in RAILS.values()


# netlists

@dataclass
class Subckt:
    name: str
    ports: list
    lines: list

    def devices(self):
        """MOS devices as (name, drain, gate, source)."""
        return [(words[0], words[1], words[2], words[3])
                for words in (line.split() for line in self.lines) if words[0][0] in "Nn"]

    def nets(self):
        found = []
        for words in (line.split() for line in self.lines):
            count = {"N": 4, "R": 2, "C": 2, "X": len(words) - 2}.get(words[0][0].upper(), 0)
            for net in words[1:1 + count]:
                if net not in found:
                    found.append(net)
        return found

    def internal_nets(self):
        return [net for net in self.nets() if net not in self.ports]


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subckt(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read netlist ({error})") from error
    inside, ports, body = False, None, []
    for line in joined_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside, ports = True, words[2:]
        elif inside and words[0].lower() == ".ends":
            return Subckt(name, ports, body)
        elif inside:
            body.append(line)
    raise MeasureError(f"{path}: no complete subcircuit {name}")


def instance(parent, cell):
    """The instance line of cell in parent (usually vioclk), with VSS as node 0."""
    for line in parent.lines:
        words = line.split()
        if words[0][0].upper() == "X" and words[-1].lower() == cell.lower():
            return " ".join(RAILS.get(word, word) for word in words)
    raise MeasureError(f"{parent.name} has no instance of {cell}")


def instance_nets(parent, cell):
    """The instance's name, and the nets of parent on cell's ports in port order."""
    words = instance(parent, cell).split()
    return words[0], words[1:-1]


def wire_loads(parent, nets):
    """The wire capacitors that parent puts on nets, as lines of a flat deck."""
    loads = []
    for line in parent.lines:
        words = line.split()
        if words[0].upper().startswith("CW_") and words[1] in nets:
            loads.append(" ".join(RAILS.get(word, word) for word in words))
    return loads


def vioclk():
    return read_subckt(VIOCLK, "vioclk")


def trim_nets(buffer):
    """The buffer's trim lines and the switch nodes of its trim banks. The top deck drives the
    lines from shared inverters and merges the nodes of one level, so neither is a vector of
    its transient; the noise decks hold the lines at the trim of 0."""
    lines = set(deck.duty_ports())
    nodes = {net for _, drain, gate, source in buffer.devices() if gate in lines
             for net in (drain, source) if net not in buffer.ports}
    return lines, nodes


def top_net(parent, net):
    """Name of a vioclk net in the deck of deck.top_deck, in ngspice's lower case."""
    if net in parent.ports:
        return deck.top_ports()[parent.ports.index(net)].lower()
    return "xpll." + net.lower()


# runs

def run_noise(folder, name, text):
    """One .noise deck. KLU gives wrong noise, so the deck selects Sparse and the log must show it."""
    deck.RUN_COUNT["runs"] += 1
    log, _ = deck.run_ngspice(folder, name, text)
    if "Using SPARSE" not in log or re.search(r"Using KLU", log):
        raise deck.BenchError(f"{name}: the noise analysis did not run on the Sparse solver")
    return log


def noise_deck(corner, title, body, analyses, code=None):
    lines = characterise.block_header(corner, f"noise, {title}", options="sparse", code=code)
    lines += body + [""]
    lines += characterise.control(analyses, [])
    return "\n".join(lines) + "\n"


def noise_analysis(output, source, sweep, table, vectors, current=None):
    """Control lines for one .noise, with the named contributions written to table."""
    lines = []
    if current:
        lines += ["op", f"print {current}"]
    # the trailing 1 asks for every device's contribution at every frequency
    lines += [f"noise v({output}) {source} {sweep} 1",
              "setplot previous",
              f"wrdata {table} onoise_spectrum inoise_spectrum " + " ".join(vectors)]
    return lines


def read_spectra(path):
    """A wrdata table of noise densities: frequency first, then named columns (V or A per rtHz)."""
    try:
        lines = [(number, line) for number, line in
                 enumerate(Path(path).read_text(encoding="ascii").splitlines(), start=1) if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read noise table ({error})") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: {max(len(lines) - 1, 0)} frequencies, at least 2 are needed")
    names = [name.lower() for name in lines[0][1].split()]
    if names[0] != "frequency":
        raise MeasureError(f"{path}: first column is {names[0]!r}, not frequency")
    # parse_row already rejects a value that is not finite
    table = np.array([measure.parse_row(path, number, line, len(names)) for number, line in lines[1:]])
    if np.any(table < 0) or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: densities must not be negative, and frequencies must rise")
    spectra = {}
    for column, name in enumerate(names):
        spectra.setdefault(name, table[:, column])
    return spectra


def printed(log, vector):
    """A value that the deck printed with 'print vector'."""
    found = re.findall(rf"^{re.escape(vector.lower())} = (\S+)", log.lower(), re.M)
    if len(found) != 1:
        raise MeasureError(f"the log gives {vector} {len(found)} times, not once")
    return float(found[0])


def noise_vector(path, device):
    """ngspice's name of a device's contribution, for a device at path (e.g. xring)."""
    return f"onoise_{device[0].lower()}.{path}.{device.lower()}"


# ring: kicks in one transient

def kick_times(period):
    return (KICK_START + KICK_SPACING * np.arange(KICKS)) * period


def ring_transient(corner, folder, code, period):
    """The DCO at code with VCTRL preset to VMID and REF held low, kicked KICKS times at P0."""
    parent = vioclk()
    _, ring_nets = instance_nets(parent, "ring")
    buffer_label, buffer_nets = instance_nets(parent, "outbuf")
    buffer = read_subckt(corner.netlist, "outbuf")
    ring = read_subckt(corner.netlist, "ring")

    # vectors: the ring's nets and every net of the buffer
    names = {port: top_net(parent, net) for port, net in zip(ring.ports, ring_nets) if not is_rail(net)}
    saves = {f"ring.{port}": f"v({net})" for port, net in names.items()}
    trim_lines, trim_nodes = trim_nets(buffer)
    for port, net in zip(buffer.ports, buffer_nets):
        if not is_rail(net) and port != "EN" and port not in trim_lines:
            saves[f"buffer.{port}"] = f"v({top_net(parent, net)})"
    for net in buffer.internal_nets():
        if net in trim_nodes:
            continue
        saves[f"buffer.{net}"] = f"v(xpll.{buffer_label.lower()}.{net.lower()})"

    times = kick_times(period)
    stop = times[-1] + KICK_TAIL * period
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + KICK_WIDTH / 2:.6e} {peak:.6e}",
                   f"{start + KICK_WIDTH:.6e} 0"]
    kick = f"Ikick 0 {names[KICK_NODE]} PWL({' '.join(points)})"
    marker = "* the IP and its loads"

    def make(step):
        text = deck.top_deck(corner, "noise, charge kicks into the ring",
                             deck.Controls(code=code, preset=1), ref_first_edge=1e-6, stop=stop,
                             saves=list(dict.fromkeys(saves.values())), step=step,
                             wave_file="ring_kicks.txt")
        if marker not in text:
            raise deck.BenchError("the top deck has no place for the kick source")
        return text.replace(marker, "* charge kicks\n" + kick + "\n\n" + marker)

    deck.simulate(folder, "ring_kicks", make)
    wave = measure.read_wrdata(folder / "ring_kicks.txt")
    signals = {key: wave[vector.lower()] for key, vector in saves.items()}
    signals["time"] = wave["time"]
    return signals, times + KICK_WIDTH / 2


# ring: .noise at the bias points of the cycle

def ring_noise(corner, folder, bias):
    """Channel noise of every device on P0, with all ring nodes held at each bias point.

    bias maps each ring port (VRING, P0 ... N2) to its voltages over the cycle. Returns the
    devices as (name, other channel net) and a list of spectra tables, one a point.
    """
    ring = read_subckt(corner.netlist, "ring")
    held = [port for port in ring.ports if port not in RAILS]
    if sorted(held) != sorted(bias):
        raise MeasureError(f"bias points are given for {sorted(bias)}, the ring has {held}")
    count = len(bias[KICK_NODE])
    devices = [(name, source if drain == KICK_NODE else drain)
               for name, drain, _, source in ring.devices() if KICK_NODE in (drain, source)]
    if not devices:
        raise MeasureError(f"no ring device has a channel at {KICK_NODE}")

    body = [f"Vh_{port} {port} 0 dc {bias[port][0]:.6f}" + (" ac 1" if port == KICK_NODE else "")
            for port in held]
    body += ["Xring " + " ".join(RAILS.get(port, port) for port in ring.ports) + " ring",
             f"Hsense SENSE 0 Vh_{KICK_NODE} 1"]
    vectors = [noise_vector("xring", name) for name, _ in devices]
    vectors += [vector + "_1overf" for vector in vectors]
    analyses = []
    for index in range(count):
        analyses += [f"alter Vh_{port} dc={bias[port][index]:.6f}" for port in held]
        analyses += noise_analysis("SENSE", f"Vh_{KICK_NODE}", RING_SWEEP, f"ring_noise_{index}.txt",
                                   vectors)
    run_noise(folder, "ring_noise", noise_deck(corner, "ring at the bias points of its cycle", body,
                                               analyses))
    return devices, [read_spectra(folder / f"ring_noise_{index}.txt") for index in range(count)]


# DAC, mirror, bias and gm: current into the ring's supply

def supply_noise(corner, folder, code, vring, vctrl):
    """Noise of the current that the mirror drives into VRING, held at vring, with VCTRL held.

    Returns the spectra (inoise is referred to VCTRL) and the complex gain from VCTRL to that
    current at low frequency (A/V).
    """
    parent = vioclk()
    body = ["* controls, with the DAC's gate line filtered as in lock",
            "Ven EN 0 {vdd}",
            "Vfast FAST 0 0",
            "Vstby STBY 0 0"]
    body += [f"V{name} {name} 0 {characterise.level(bit)}" for name, bit in deck.code_lines(code).items()]
    body += ["", "* loop held open at VCTRL, ring replaced by its supply voltage",
             f"Vh_VCTRL VCTRL 0 dc {vctrl:.6f} ac 1",
             f"Vh_VRING VRING 0 dc {vring:.6f}",
             "Hsense SENSE 0 Vh_VRING 1",
             ""]
    body += [instance(parent, cell) for cell in ("bias", "dac", "gm", "mirror")]
    analyses = noise_analysis("SENSE", "Vh_VCTRL", SUPPLY_SWEEP, "supply_noise.txt", [])
    analyses += ["wrdata supply_contributions.txt all",
                 "ac dec 2 1e3 1e5",
                 "let gain_re = real(v(SENSE))",
                 "let gain_im = imag(v(SENSE))",
                 "wrdata supply_gain.txt gain_re gain_im"]
    run_noise(folder, "supply_noise", noise_deck(corner, "DAC, mirror, bias and gm into the ring's supply",
                                                 body, analyses, code=code))
    gain = fit.read_ac_table(folder / "supply_gain.txt")
    spectra = read_spectra(folder / "supply_noise.txt")
    return spectra, complex(gain[0, 1], gain[0, 2]), read_spectra(folder / "supply_contributions.txt")


def block_shares(contributions, blocks=("bias", "dac", "gm", "mirror")):
    """Each block's share of the output noise power, summed over the frequencies of the table."""
    totals = device_totals(contributions)
    power = {block: 0.0 for block in blocks}
    for name, density in totals.items():
        path = name.split(".")
        if len(path) < 3:
            raise MeasureError(f"noise contribution {name} is not inside a block")
        block = path[1][1:]
        if block not in power:
            raise MeasureError(f"noise contribution {name} is from an unexpected block")
        power[block] += float(np.sum(density ** 2))
    total = float(np.sum(contributions["onoise_spectrum"] ** 2))
    if total <= 0 or abs(sum(power.values()) / total - 1) > 0.02:
        raise MeasureError("the devices' noise does not add up to the output noise")
    return {block: value / total for block, value in power.items()}


def device_totals(contributions):
    """Each device's whole contribution: a column whose name no other column extends with '_'."""
    names = [name for name in contributions if name.startswith("onoise_") and name != "onoise_spectrum"]
    return {name: contributions[name] for name in names
            if not any(other != name and name.startswith(other + "_") for other in names)}


# track-and-hold and pump

def detector_body(corner, params, common, sampling, trim, boost):
    """Bias, track-and-hold and pump with the inputs of the stage under test held at common."""
    parent = vioclk()
    sampler = read_subckt(corner.netlist, "sspd")
    pump = read_subckt(corner.netlist, "sscp")
    nets = dict(zip(sampler.ports, instance_nets(parent, "sspd")[1]))
    nets["OUT"] = dict(zip(pump.ports, instance_nets(parent, "sscp")[1]))["OUT"]
    inputs = [nets["INP"], nets["INN"]] if sampling else [nets["VSP"], nets["VSN"]]
    body = ["* controls",
            "Ven EN 0 {vdd}",
            f"Vsmp {nets['SMP']} 0 {characterise.level(sampling)}",
            f"Vcpen CPEN 0 {characterise.level(not sampling)}",
            f"Vboost BOOST 0 {characterise.level(boost)}"]
    body += [f"Vtrim{k} TRIM{k} 0 {characterise.level((trim >> k) & 1)}" for k in range(deck.TRIM_BITS)]
    body += ["",
             f"Vh_OUT {nets['OUT']} 0 dc {params['vmid_v']:.6f}",
             f"Vh_{inputs[0]} {inputs[0]} 0 dc {common:.6f} ac 1",
             f"Vh_{inputs[1]} {inputs[1]} 0 dc {common:.6f}"]
    if sampling:
        body.append(instance(parent, "sspd"))
        body += wire_loads(parent, [nets["SMP"], nets["VSP"], nets["VSN"]])
    body += [instance(parent, "bias"), instance(parent, "sscp")]
    return body, nets, inputs


def sampler_noise(corner, folder, params, common, trim, boost):
    """Held differential noise of the track-and-hold while it tracks, with the pump as its load."""
    body, nets, inputs = detector_body(corner, params, common, True, trim, boost)
    analyses = noise_analysis(f"{nets['VSP']},{nets['VSN']}", f"Vh_{inputs[0]}", SAMPLER_SWEEP,
                              "sampler_noise.txt", [])
    run_noise(folder, "sampler_noise", noise_deck(corner, "track-and-hold tracking", body, analyses))
    return read_spectra(folder / "sampler_noise.txt")


def pump_noise(corner, folder, params, common, trim, boost):
    """Output current noise of the pump with its window open and both inputs at common."""
    body, _, inputs = detector_body(corner, params, common, False, trim, boost)
    body.append("Hsense SENSE 0 Vh_OUT 1")
    analyses = noise_analysis("SENSE", f"Vh_{inputs[0]}", PUMP_SWEEP, "pump_noise.txt", [])
    run_noise(folder, "pump_noise", noise_deck(corner, "pump with its window open", body, analyses))
    return read_spectra(folder / "pump_noise.txt")


# output buffer at the crossing of each stage

def buffer_points(signals, end, period):
    """The crossing of each stage that leads to the last rising OUTN edge before end.

    Returns, for each stage node, the crossing time, slew (V/s), swing (V) and every buffer net's
    voltage at that time.
    """
    t = signals["time"]
    window = (t > end - 2 * period) & (t <= end)
    stages = []
    moment = end
    for node in reversed(BUFFER_CHAIN):
        key = f"buffer.{node}"
        if key not in signals:
            raise MeasureError(f"the transient has no buffer node {node}")
        v = signals[key]
        level = (np.max(v[window]) + np.min(v[window])) / 2
        edges = measure.crossings(t, v, level, 1 if moment == end else 0)
        edges = edges[edges < moment]
        if edges.size == 0:
            raise MeasureError(f"no crossing of buffer node {node} before {moment:.4g} s")
        moment = float(edges[-1])
        slope = float(np.interp(moment, t[1:], np.diff(v) / np.diff(t)))
        voltages = {key.split(".", 1)[1]: float(np.interp(moment, t, value))
                    for key, value in signals.items() if key.startswith("buffer.")}
        stages.append({"node": node, "time": moment, "slew": abs(slope),
                       "swing": float(np.ptp(v[window])), "voltages": voltages})
    return list(reversed(stages))


def buffer_noise(corner, folder, points):
    """Channel noise into each stage's node and the current that charges it, at its crossing."""
    parent = vioclk()
    label, nets = instance_nets(parent, "outbuf")
    buffer = read_subckt(corner.netlist, "outbuf")
    ports = {port: net for port, net in zip(buffer.ports, nets)}
    trim_lines, trim_nodes = trim_nets(buffer)
    held = [port for port in buffer.ports if port not in RAILS and port != "EN" and port not in trim_lines]
    held += [net for net in buffer.internal_nets() if net not in trim_nodes]

    def node(name):
        return ports[name] if name in ports else f"{label.lower()}.{name.lower()}"

    first = points[0]["voltages"]
    body = ["Ven EN 0 {vdd}"]
    body += [f"Vt_{name} {ports[name]} 0 {characterise.level(level)}"
             for name, level in deck.duty_lines(0).items()]
    body += [f"Vh_{name} {node(name)} 0 dc {first[name]:.6f}" + (" ac 1" if name == BUFFER_INPUT else "")
             for name in held]
    body += [f"Hsense_{stage['node']} SENSE_{stage['node']} 0 Vh_{stage['node']} 1" for stage in points]
    body.append(instance(parent, "outbuf"))
    analyses = []
    for index, stage in enumerate(points):
        analyses += [f"alter Vh_{name} dc={stage['voltages'][name]:.6f}" for name in held]
        analyses += noise_analysis(f"SENSE_{stage['node']}", f"Vh_{BUFFER_INPUT}", BUFFER_SWEEP,
                                   f"buffer_noise_{index}.txt", [], current=f"i(vh_{stage['node']})")
    log = run_noise(folder, "buffer_noise", noise_deck(corner, "output buffer at its crossings", body,
                                                       analyses))
    currents = [abs(printed(log, f"i(vh_{stage['node']})")) for stage in points]
    spectra = [read_spectra(folder / f"buffer_noise_{index}.txt") for index in range(len(points))]
    return currents, spectra
