"""The DAC's filtered gate line with the kit's gate tunnelling: the drop that the unit gates'
leakage leaves across the filter once FAST falls, and the line's time constant."""

import math
import re
import sys
from dataclasses import dataclass

import numpy as np

from sim import deck
from model.fit import read_ac_table
from model.measure import MeasureError

# A 1 GOhm shunt on the gate line draws 0.5 nA, as much as the unit gates leak at ff, so these
# operating points use far weaker ones. With gate tunnelling on, an operating point that finds no
# solution at one shunt often finds it at another, so a deck that fails runs again at the next;
# the weakest draws 5 % of the leakage at ff.
RSHUNTS = ("1e11", "1e12", "1e10")
# The drop is tens of microvolts on a 0.5 V line, far below ngspice's default tolerances, so
# the operating points are solved to a part in a million.
TOLERANCES = "reltol=1e-6 vntol=1e-9 abstol=1e-15"
# the line's pole lies near 30 kHz; the fit uses the points where it is well resolved
AC_START = 1e2
AC_STOP = 1e8
AC_POINTS_A_DECADE = 20
FIT_LOW = 0.2
FIT_HIGH = 5.0

POINT = re.compile(r"^point (\w+) (\S+) (\S+) (\S+) (\S+)$", re.M)
POINT_NAMES = ("fast_vmid", "settled_vmid", "settled_vcal")
SWEPT = re.compile(r"^swept_to (\S+)$", re.M)
# From scratch the operating point at VCAL found no solution at ff (code 217), so VCTRL is
# swept up to it from VMID in these steps, each point starting from the one before.
VCAL_STEPS = 10
SWEPT_TOLERANCE = 2e-6


@dataclass(frozen=True)
class GateLine:
    code: int
    ib_dac_v: float
    gate_fast_v: float
    gate_settled_v: float
    dac_fast_a: float
    dac_settled_a: float
    fine_gain_a_per_v: float
    tau_s: float

    @property
    def drop_v(self):
        """How far the gate line settles below its level with FAST high."""
        return self.gate_fast_v - self.gate_settled_v

    @property
    def lost_a(self):
        """DAC current lost once the line has settled with FAST low."""
        return self.dac_fast_a - self.dac_settled_a

    @property
    def drift_v(self):
        """The loss as the VCTRL step that would take the same current out of the mirror."""
        return self.lost_a / self.fine_gain_a_per_v

    def gate_after(self, seconds):
        """The line's level this long after FAST falls."""
        return self.gate_settled_v + self.drop_v * math.exp(-seconds / self.tau_s)


def deck_text(corner, code, vring, vmid, vcal, rshunt=RSHUNTS[0]):
    """Bias, DAC at the code, gm and mirror with VRING held, in three operating points (FAST high
    at VMID, FAST low at VMID and, at the end of a sweep, at VCAL) and an ac run of the line with
    FAST low."""
    lines = [f"DAC gate line at code {code} with the kit's gate tunnelling",
             f".include {corner.header}",
             f".include {deck.merged_netlist(corner, code=code)}",
             f".options method=trap rshunt={rshunt} {TOLERANCES}",
             "",
             "Vdd VDD 0 {vdd}",
             # Direct sources: with gate tunnelling on, the operating point failed in the
             # internal nodes of the kit inverters that the transient benches drive EN and
             # FAST through, and a DC run needs no edges.
             "Ven EN 0 {vdd}",
             "Vfast FAST 0 {vdd}",
             "Vstby STBY 0 0",
             "Vcodehigh CODE_HIGH 0 {vdd}",
             "Vcodelow CODE_LOW 0 0",
             f"Vctrl VCTRL 0 {vmid:.6f}",
             "Iac 0 IB_DAC dc 0 ac 1",
             "",
             "Xbias VDD 0 EN IB_DAC IB_GM IB_CP VMID VCAL bias",
             deck.dac_instance("IDAC").replace(
                 " ".join(f"T{i}" for i in range(deck.UNARY_UNITS)) + " "
                 + " ".join(f"B{k}" for k in range(deck.BINARY_BITS)),
                 " ".join("CODE_HIGH" if level else "CODE_LOW"
                          for level in deck.code_lines(code).values())),
             "Vdac IIN IDAC 0",
             "Vfine IIN IFINE 0",
             "Xgm VDD 0 EN VCTRL VMID IB_GM IFINE gm",
             "Xmirror VDD 0 STBY IIN VRING mirror",
             f"Vring VRING 0 {vring:.6f}",
             "Ncp IB_CP IB_CP 0 0 nmos_lvt l=200n nfin=2",
             "",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames"]

    def point(name, index=""):
        return [f"let dac = i(Vdac){index}",
                f"let fine = i(Vfine){index}",
                f"let ib = v(ib_dac){index}",
                f"let gate = v(xdac.gate){index}",
                f'echo "point {name} $&dac $&fine $&ib $&gate"']

    lines += ["op"] + point("fast_vmid")
    lines += ["alter vfast dc=0"]
    lines += ["op"] + point("settled_vmid")
    # the sweep stops half a step past VCAL, so rounding can neither drop nor add a point
    step = (vcal - vmid) / VCAL_STEPS
    lines += [f"dc Vctrl {vmid:.9f} {vcal + step / 2:.9f} {step:.9g}",
              "let last = length(i(Vdac)) - 1"]
    lines += point("settled_vcal", "[last]")
    lines += ["let swept = v(vctrl)[last]",
              'echo "swept_to $&swept"']
    lines += [f"alter vctrl dc={vmid:.6f}",
              f"ac dec {AC_POINTS_A_DECADE} {AC_START:g} {AC_STOP:g}",
              "let line = v(xdac.gate) / v(ib_dac)",
              "let linere = real(line)",
              "let lineim = imag(line)",
              "wrdata gate_line_ac.txt linere lineim",
              "echo VIOCLK_RUN_COMPLETE",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read_points(log):
    """{name: (dac A, fine A, IB_DAC V, gate V)} of the three operating points in a run's log."""
    found = {}
    for match in POINT.finditer(log):
        name = match.group(1)
        if name in found:
            raise MeasureError(f"operating point {name} printed twice")
        try:
            values = tuple(float(match.group(k)) for k in range(2, 6))
        except ValueError:
            raise MeasureError(f"garbled operating point line: {match.group(0)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"operating point {name} is not finite")
        found[name] = values
    missing = [name for name in POINT_NAMES if name not in found]
    if missing:
        raise MeasureError("the run printed no operating point " + ", ".join(missing))
    return found


def time_constant(frequency, real, imaginary, low=FIT_LOW, high=FIT_HIGH):
    """The time constant of a first-order low pass from its response: tan of the phase lag is
    omega tau, fitted through the origin over the points where omega tau lies from low to high."""
    frequency, real, imaginary = (np.asarray(values, dtype=float)
                                  for values in (frequency, real, imaginary))
    if frequency.ndim != 1 or frequency.size < 3 or not (frequency.shape == real.shape == imaginary.shape):
        raise MeasureError("the ac response needs three points or more, with equal columns")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(real))
            and np.all(np.isfinite(imaginary))):
        raise MeasureError("the ac response holds a value that is not finite")
    omega = 2 * np.pi * frequency
    with np.errstate(divide="ignore", invalid="ignore"):
        lag = -imaginary / real
    usable = (real > 0) & np.isfinite(lag)
    if np.count_nonzero(usable) < 3:
        raise MeasureError("the ac response has no low-pass part")
    rough = float(np.median(lag[usable] / omega[usable]))
    chosen = usable & (lag >= low) & (lag <= high)
    if rough <= 0 or np.count_nonzero(chosen) < 3:
        raise MeasureError(f"the ac response resolves no pole between omega tau {low:g} and {high:g}")
    tau = float(np.sum(lag[chosen] * omega[chosen]) / np.sum(omega[chosen] ** 2))
    spread = np.max(np.abs(lag[chosen] / omega[chosen] / tau - 1))
    if spread > 0.05:
        raise MeasureError(f"the gate line is not first order: omega tau strays {spread:.1%} "
                           "from one time constant")
    return tau


def read_swept(log):
    """Where the sweep toward VCAL ended, as the run printed it."""
    found = SWEPT.findall(log)
    if len(found) != 1:
        raise MeasureError(f"the run printed {len(found)} ends of the sweep to VCAL, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"garbled end of the sweep to VCAL: {found[0]!r}") from None
    if not math.isfinite(value):
        raise MeasureError("the sweep to VCAL ends at a value that is not finite")
    return value


def from_run(code, log, ac_table, vmid, vcal):
    """A GateLine from the run's log and its ac table (frequency, real, imaginary)."""
    points = read_points(log)
    fast, settled, cal = (points[name] for name in POINT_NAMES)
    if not vcal > vmid:
        raise MeasureError(f"VCAL {vcal:g} V must lie above VMID {vmid:g} V")
    swept = read_swept(log)
    if abs(swept - vcal) > SWEPT_TOLERANCE:
        raise MeasureError(f"the sweep to VCAL {vcal:.6f} V ended at {swept:.6f} V")
    fine_gain = (cal[1] - settled[1]) / (vcal - vmid)
    if not fine_gain > 0:
        raise MeasureError(f"the fine transconductor's current does not rise from VMID to VCAL "
                           f"({settled[1]:.6g} to {cal[1]:.6g} A)")
    tau = time_constant(ac_table[:, 0], ac_table[:, 1], ac_table[:, 2])
    return GateLine(code=code, ib_dac_v=settled[2], gate_fast_v=fast[3], gate_settled_v=settled[3],
                    dac_fast_a=fast[0], dac_settled_a=settled[0], fine_gain_a_per_v=fine_gain,
                    tau_s=tau)


def measure_line(corner, code, vring, vmid, vcal, name=None):
    """Runs the gate line's deck at the code, at the first shunt that completes, and returns its
    GateLine."""
    name = name or f"gate_line_{code}"
    deck.RUN_COUNT["runs"] += 1
    failures = []
    for rshunt in RSHUNTS:
        text = deck_text(corner, code, vring, vmid, vcal, rshunt).replace(
            "gate_line_ac.txt", f"{name}_ac.txt")
        try:
            log, _ = deck.run_ngspice(corner.directory, name, text)
            line = from_run(code, log, read_ac_table(corner.directory / f"{name}_ac.txt"),
                            vmid, vcal)
        except (deck.BenchError, MeasureError) as error:
            failures.append(f"rshunt {rshunt}: {error}")
            continue
        if failures:
            with deck.RUN_COUNT_LOCK:
                deck.RUN_COUNT["reruns"] += 1
            print(f"{name}: ran at rshunt {rshunt} after: " + "; ".join(failures), file=sys.stderr)
        return line
    raise deck.BenchError(f"{name}: failed at every shunt: " + "; ".join(failures))
