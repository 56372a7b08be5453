#!/usr/bin/env python3
"""Block characterisation at one corner, written as the parameter file of the real-number models."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deck  # noqa: E402
from model import measure  # noqa: E402
from model.measure import MeasureError  # noqa: E402

F_TOP = 25 * deck.F_REF
# the band codes reach a little past both ends of the channel range
BAND_LOW = 3.0e9
BAND_HIGH = 6.5e9
BAND_CODES = 6
ANCHOR_CODES = (0, 512, 1023)

DETECTOR_SKIPPED = 2
DETECTOR_FIRST_EDGE = 1.0e-9
# the slope grid reaches well past the linear branch on either side
DETECTOR_FROM = -0.8
DETECTOR_TO = 0.4
DETECTOR_STEP = 0.08
RING_POINTS = 64
RING_HARMONICS = 11
LINEAR_FRACTION = 0.3

# cp and cp_scale are taken against the weakest setting, which has no output units switched in
PUMP_REFERENCE_TRIM = 0
# BOOST must hold its ratio with the TRIM3 output units switched in as well
PUMP_BOOST_TRIMS = (PUMP_REFERENCE_TRIM, 8)
PUMP_TRIM_STEP = 0.02
PUMP_POINTS = 31
PUMP_REACH = 1.2
PUMP_RANGE_INPUT = 0.6
# The pump's output conductance moves its current by a few uA/V over the whole range, so the
# range ends where either direction keeps less than half of its current at VMID.
PUMP_RANGE_FRACTION = 0.5

FILTER_START = 1e4
FILTER_STOP = 2e8
FILTER_FIT_ERROR = 0.05

DAC_SETTLE_CODE = 512
DAC_ENABLE = 20e-9
DAC_STOP = 2e-6
DAC_TOLERANCE = 1e-3

RESTART_STBY_FALL = 0.3e-9
RESTART_STOP = 1.4e-9
RESTART_FRACTION = 0.9

# The ring is settled to 0.1 % within 0.6 ns of the start, and code 0 runs longer to give three
# whole periods after that.
SETTLE = 0.6e-9
SETTLED_SPREAD = 0.005
DCO_STOP = 2.0e-9
DCO_STOP_LOWEST = 2.6e-9
# a run that gives only a frequency stops this many periods after SETTLE
COUNTED_PERIODS = 4
# The DCO's VMID and CAL decks, 18 in a whole fit and over half of its time, run up to three at
# a time, the others beside the first only while a core is idle (deck.CoreGate): the sign-off
# run's faults phase runs its benches two at a time on an otherwise idle machine
DCO_WORKERS = 3

# second temperature of the DCO, this far from the corner toward the middle of the range
TEMPERATURE_STEP = 20.0
TEMPERATURE_LOW = -40.0
TEMPERATURE_HIGH = 125.0

DCO_SAVES = ["v(xpll.p0)", "v(xpll.n0)", "v(xpll.p2)", "v(xpll.vmid)", "v(xpll.vcal)",
             "v(xpll.vctrl)", "v(xpll.vring)", "v(DIV16)", "v(xpll.xdiv.ck1)", "v(xpll.xdiv.q1)",
             "v(xpll.xdiv.q2)", "v(xpll.xdiv.q3)", "v(xpll.xdiv.q4)"]


@dataclass
class Fit:
    corner: str
    vdd: float
    vmid: float = 0.0
    vcal: float = 0.0
    dco: list = field(default_factory=list)
    kpd: float = 0.0
    kpd_table: list = field(default_factory=list)
    ring_slopes: dict = field(default_factory=dict)
    ring_slope: float = 0.0
    pd_swing: float = 0.0
    pd_common: float = 0.0
    pd_offset: float = 0.0
    sample_delay: float = 0.0
    cp_window: float = 0.0
    cp_delay: float = 0.0
    cp: list = field(default_factory=list)
    cp_scale: list = field(default_factory=list)
    cp_boost: float = 0.0
    cp_boost_trim3: float = 0.0
    vctrl_min: float = 0.0
    vctrl_max: float = 0.0
    lpf_r: float = 0.0
    lpf_c1: float = 0.0
    lpf_c2: float = 0.0
    div_delay: float = 0.0
    ring_restart: float = 0.0
    dac_settle: float = 0.0
    fine_local_ratio: float = 0.0
    dco_tc: float = 0.0
    dco_tc_code: int = 0
    dco_tc_temps: tuple = (0.0, 0.0)


# fitting functions

def band_codes(anchors, low=BAND_LOW, high=BAND_HIGH, count=BAND_CODES):
    """Codes spread evenly over the estimated codes of low and high, from a quadratic through
    three (code, frequency) anchors; the anchors themselves are not repeated."""
    codes = np.array([code for code, _ in anchors], dtype=float)
    freqs = np.array([f for _, f in anchors], dtype=float)
    if codes.size != 3 or np.any(np.diff(freqs) <= 0):
        raise MeasureError(f"the DCO anchors do not rise with the code: {list(anchors)}")
    curve = np.polyfit(codes, freqs, 2)
    grid = np.arange(1024)
    tuning = np.polyval(curve, grid)
    if np.any(np.diff(tuning) <= 0):
        tuning = np.interp(grid, codes, freqs)
    first = int(np.clip(np.searchsorted(tuning, low), 1, 1022))
    last = int(np.clip(np.searchsorted(tuning, high), first, 1022))
    spread = np.unique(np.round(np.linspace(first, last, count)).astype(int))
    taken = set(int(code) for code in codes)
    chosen = [int(code) for code in spread if int(code) not in taken]
    return sorted(chosen)


def code_at(table, f_target):
    """The (fractional) code whose frequency at VMID is f_target, and the fine gain there."""
    codes = np.array([row[0] for row in table], dtype=float)
    freqs = np.array([row[1] for row in table], dtype=float)
    gains = np.array([row[2] for row in table], dtype=float)
    if np.any(np.diff(codes) <= 0) or np.any(np.diff(freqs) <= 0):
        raise MeasureError("the DCO table must rise in code and frequency")
    if not freqs[0] <= f_target <= freqs[-1]:
        raise MeasureError(f"{f_target / 1e9:.3f} GHz is outside the DCO range "
                           f"{freqs[0] / 1e9:.3f} to {freqs[-1] / 1e9:.3f} GHz")
    code = float(np.interp(f_target, freqs, codes))
    return code, float(np.interp(code, codes, gains))


def detector_fit(phase, held, linear_fraction=LINEAR_FRACTION):
    """Slope and phase of the held output's rising zero crossing, and its mean saturated level.

    phase is the DCO's falling zero crossing minus the sampling instant, in radians, and held
    is VSP - VSN. The slope is a straight line through the samples within linear_fraction of
    the swing on either side of the crossing nearest phase 0.
    """
    phase = np.asarray(phase, dtype=float)
    held = np.asarray(held, dtype=float)
    if phase.shape != held.shape or phase.size < 8:
        raise MeasureError(f"{phase.size} detector samples, at least 8 are needed")
    if np.any(np.abs(phase) > np.pi + 1e-9) or not np.all(np.isfinite(held)):
        raise MeasureError("detector phases must be wrapped to +-pi and the levels finite")
    high, low = float(np.max(held)), float(np.min(held))
    if not high > 0 > low:
        raise MeasureError(f"the detector output does not change sign ({low:g} to {high:g} V)")
    swing = (high - low) / 2

    # rising crossing nearest phase 0
    order = np.argsort(phase)
    phase, held = phase[order], held[order]
    rising = np.flatnonzero((held[:-1] <= 0) & (held[1:] > 0))
    if rising.size == 0:
        raise MeasureError("the detector output never rises through zero with the phase")
    below = int(rising[np.argmin(np.abs(phase[rising]))])

    # linear branch around it
    inside = np.abs(held) <= linear_fraction * swing
    first, last = below, below + 1
    while first > 0 and inside[first - 1]:
        first -= 1
    while last < phase.size - 1 and inside[last + 1]:
        last += 1
    if last - first < 2:
        raise MeasureError("fewer than 3 detector samples on the slope through zero")
    slope, intercept = np.polyfit(phase[first:last + 1], held[first:last + 1], 1)
    if slope <= 0:
        raise MeasureError(f"the detector slope at its zero crossing is not positive ({slope:g} V/rad)")
    return float(slope), swing, float(-intercept / slope)


def wrap_phase(lead, period):
    """lead (s) as a phase in radians, wrapped to +-pi."""
    turns = np.asarray(lead, dtype=float) / period
    return 2 * np.pi * (turns - np.round(turns))


def filter_fit(frequency, impedance, max_error=FILTER_FIT_ERROR):
    """R, C1 and C2 of C2 in parallel with R and C1 in series, from complex Z(f).

    With p = 1 + C2/C1 the network gives Z + jw Z (R C2/p) - R/p - 1/(jw p C1) = 0, which is
    linear in R C2/p, R/p and 1/(p C1). C2 follows from the first two, then p from C2.
    """
    f = np.asarray(frequency, dtype=float)
    z = np.asarray(impedance, dtype=complex)
    if f.shape != z.shape or f.size < 4:
        raise MeasureError(f"{f.size} impedance points, at least 4 are needed")
    if np.any(~np.isfinite(z)) or np.any(z == 0) or np.any(f <= 0):
        raise MeasureError("impedance or frequency is zero or not finite")
    omega = 2 * np.pi * f

    # rows weighted by 1/|Z| so every frequency counts alike
    weight = 1 / np.abs(z)
    columns = np.stack([1j * omega * z, -np.ones_like(z), -1 / (1j * omega)], axis=1) * weight[:, None]
    target = -z * weight
    matrix = np.concatenate([columns.real, columns.imag])
    norms = np.linalg.norm(matrix, axis=0)
    solution = np.linalg.lstsq(matrix / norms, np.concatenate([target.real, target.imag]),
                               rcond=None)[0] / norms
    scaled_rc2, scaled_r, scaled_b = solution
    if scaled_rc2 <= 0 or scaled_r <= 0 or scaled_b <= 0:
        raise MeasureError(f"the filter fit gives a non-physical network ({solution})")
    c2 = scaled_rc2 / scaled_r
    if c2 * scaled_b >= 1:
        raise MeasureError("the filter fit gives C2 larger than C1")
    ratio = 1 / (1 - c2 * scaled_b)
    resistance, c1 = ratio * scaled_r, 1 / (ratio * scaled_b)
    model = 1 / (1j * omega * c2 + 1 / (resistance + 1 / (1j * omega * c1)))
    error = float(np.max(np.abs(model - z) / np.abs(z)))
    if error > max_error:
        raise MeasureError(f"the R, C1, C2 network misses the filter's impedance by {error:.1%}")
    return float(resistance), float(c1), float(c2)


def small_signal_slope(vin, current):
    vin = np.asarray(vin, dtype=float)
    current = np.asarray(current, dtype=float)
    if vin.size < 3 or vin.shape != current.shape:
        raise MeasureError("a slope needs 3 points or more")
    return float(np.polyfit(vin, current, 1)[0])


def output_range(vout, current, centre, fraction=PUMP_RANGE_FRACTION):
    """Span of vout around centre over which |current| stays above fraction of its value there."""
    vout = np.asarray(vout, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if vout.size < 3 or vout.shape != current.shape or np.any(np.diff(vout) <= 0):
        raise MeasureError("the output sweep must rise and have 3 points or more")
    reference = np.interp(centre, vout, current)
    if reference <= 0:
        raise MeasureError(f"no pump current at {centre:g} V")
    good = current >= fraction * reference
    index = int(np.argmin(np.abs(vout - centre)))
    if not good[index]:
        raise MeasureError(f"the pump current at {centre:g} V is not within its own range")
    first = last = index
    while first > 0 and good[first - 1]:
        first -= 1
    while last < vout.size - 1 and good[last + 1]:
        last += 1
    return float(vout[first]), float(vout[last])


def trigger_delay(end, stages):
    """Delay from the edge that started a ripple to end.

    stages lists edge-time arrays from the last stage back to the source; from each edge we step
    back to the latest edge of the next array before it.
    """
    moment = float(end)
    for edges in stages:
        edges = np.asarray(edges, dtype=float)
        earlier = edges[edges < moment]
        if earlier.size == 0:
            raise MeasureError(f"no triggering edge before {moment:g} s")
        moment = float(earlier[-1])
    return float(end) - moment


def restart_time(t, v, start, fraction=RESTART_FRACTION, final_cycles=3):
    """Time from start to the first cycle of v (zero-centred) after which every cycle's peak to
    peak stays within fraction of the final one."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    rising = measure.crossings(t, v, 0.0, 1)
    rising = rising[rising > start]
    if rising.size < final_cycles + 2:
        raise MeasureError(f"{rising.size} cycles after the restart, {final_cycles + 2} are needed")
    swings = []
    for begin, end in zip(rising[:-1], rising[1:]):
        inside = (t >= begin) & (t <= end)
        swings.append(np.ptp(v[inside]) if np.count_nonzero(inside) > 1 else 0.0)
    swings = np.array(swings)
    final = float(np.median(swings[-final_cycles:]))
    if final <= 0:
        raise MeasureError("the oscillator has no swing at the end of the run")
    short = np.flatnonzero(swings < fraction * final)
    first = 0 if short.size == 0 else int(short[-1]) + 1
    if first >= swings.size - final_cycles + 1:
        raise MeasureError("the oscillator is still growing at the end of the run")
    return float(rising[first] - start)


def settle_time(t, y, start, tolerance=DAC_TOLERANCE, tail=0.05):
    """Time from start until y stays within tolerance (relative) of its final value.

    The final value is the mean over the last tail of the run, and the last two tails must agree
    within a quarter of the tolerance, or the run is too short to tell.
    """
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    if t.size < 10 or t.shape != y.shape:
        raise MeasureError("a settling time needs 10 samples or more")
    span = t[-1] - start
    if span <= 0:
        raise MeasureError("the run ends before the start")
    last = t >= t[-1] - tail * span
    before = (t >= t[-1] - 2 * tail * span) & ~last
    final = float(np.mean(y[last]))
    if final == 0:
        raise MeasureError("the final value is zero")
    if not np.any(before) or abs(np.mean(y[before]) - final) > tolerance / 4 * abs(final):
        raise MeasureError("the signal is still moving at the end of the run")
    outside = np.flatnonzero((np.abs(y - final) > tolerance * abs(final)) & (t >= start))
    if outside.size == 0:
        return 0.0
    index = int(outside[-1])
    if index + 1 >= t.size:
        raise MeasureError("the signal never settles within tolerance")
    return float(t[index + 1] - start)


# parameter file

def write_params(path, fit, run):
    lines = ["# vioclk block parameters, generated by model/fit.py; do not edit.",
             f"# Run: {run}",
             "# dco: code, f at VMID (Hz), fine gain from VMID to VCAL at that code (Hz/V).",
             "# kpd: VSP - VSN = kpd * 2 pi f * (DCO falling zero crossing - sampling instant),",
             "# measured at the top code; the kpd table scales it by the ring's slope at each code.",
             f"# cp: VSP - VSN (V) against the current into VCTRL (A) with the window open, at TRIM "
             f"{PUMP_REFERENCE_TRIM}.",
             f"# The held VSP - VSN is zero with the DCO's falling crossing {fit.pd_offset * 1e12:+.1f} ps "
             "from SMP falling.",
             f"# dco_tc_per_k: fractional change of f at VMID per kelvin at code {fit.dco_tc_code}, "
             f"from {fit.dco_tc_temps[0]:g} C to {fit.dco_tc_temps[1]:g} C.",
             f"corner {fit.corner}",
             f"vdd_v {fit.vdd:.6g}",
             f"vmid_v {fit.vmid:.6g}",
             f"vcal_v {fit.vcal:.6g}"]
    lines += [f"dco {code} {f:.6e} {gain:.6e}" for code, f, gain in fit.dco]
    lines += [f"kpd {code} {value:.6g}" for code, value in fit.kpd_table]
    lines += [f"kpd_v_per_rad {fit.kpd:.6g}",
              f"pd_swing_v {fit.pd_swing:.6g}",
              f"sample_delay_s {fit.sample_delay:.6e}",
              f"cp_window_s {fit.cp_window:.6e}",
              f"cp_delay_s {fit.cp_delay:.6e}"]
    lines += [f"cp {vin:+.4f} {current:+.6e}" for vin, current in fit.cp]
    lines += [f"cp_scale {trim} {scale:.5f}" for trim, scale in fit.cp_scale]
    lines += [f"cp_boost {fit.cp_boost:.5f}",
              f"vctrl_min_v {fit.vctrl_min:.6g}",
              f"vctrl_max_v {fit.vctrl_max:.6g}",
              f"lpf_r_ohm {fit.lpf_r:.6g}",
              f"lpf_c1_f {fit.lpf_c1:.6e}",
              f"lpf_c2_f {fit.lpf_c2:.6e}",
              f"div_delay_s {fit.div_delay:.6e}",
              f"ring_restart_s {fit.ring_restart:.6e}",
              f"dac_settle_s {fit.dac_settle:.6e}",
              f"fine_local_ratio {fit.fine_local_ratio:.5f}",
              f"dco_tc_per_k {fit.dco_tc:.6e}"]
    Path(path).write_text("\n".join(lines) + "\n")


SCALARS = ("vdd_v", "vmid_v", "vcal_v", "kpd_v_per_rad", "pd_swing_v", "sample_delay_s",
           "cp_window_s", "cp_delay_s", "cp_boost", "vctrl_min_v", "vctrl_max_v", "lpf_r_ohm", "lpf_c1_f",
           "lpf_c2_f", "div_delay_s", "ring_restart_s", "dac_settle_s", "fine_local_ratio",
           "dco_tc_per_k")
TABLES = {"dco": 3, "kpd": 2, "cp": 2, "cp_scale": 2}


def read_params(path):
    """The parameter file as a dict: scalars as floats, tables as lists of float rows."""
    try:
        text = Path(path).read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read parameter file ({error})") from error
    items = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not items or items[0][1][0] != "corner" or len(items[0][1]) != 2:
        raise MeasureError(f"{path}: the first item must be 'corner NAME'")
    params = {"corner": items[0][1][1], **{name: [] for name in TABLES}}
    for number, words in items[1:]:
        name = words[0]
        width = TABLES.get(name, 1 if name in SCALARS else None)
        if width is None:
            raise MeasureError(f"{path}:{number}: unknown item {name!r}")
        if len(words) != width + 1:
            raise MeasureError(f"{path}:{number}: {name} takes {width} values")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(words)!r}") from None
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}:{number}: value is not finite")
        if name in TABLES:
            params[name].append(values)
        elif name in params:
            raise MeasureError(f"{path}:{number}: {name} given twice")
        else:
            params[name] = values[0]
    missing = [name for name in SCALARS if name not in params]
    if missing:
        raise MeasureError(f"{path}: missing " + ", ".join(missing))
    codes = [row[0] for row in params["dco"]]
    if len(codes) < 9 or codes[0] != 0 or codes[-1] != 1023 or np.any(np.diff(codes) <= 0):
        raise MeasureError(f"{path}: dco needs 9 ascending codes or more, from 0 to 1023")
    if [row[0] for row in params["kpd"]] != codes:
        raise MeasureError(f"{path}: kpd needs one row for each dco code")
    if len(params["cp"]) < 21:
        raise MeasureError(f"{path}: cp needs 21 points or more")
    if sorted(int(row[0]) for row in params["cp_scale"]) != list(range(16)):
        raise MeasureError(f"{path}: cp_scale needs one line for each trim 0 to 15")
    return params


# decks

def block_header(corner, title, options="", code=None):
    """The deck's first lines: the corner and the netlist merged, with the DAC written for its
    code where the deck holds one."""
    return [title,
            f".include {corner.header}",
            f".include {deck.merged_netlist(corner, code=code)}",
            ".options method=trap rshunt=1e9" + (" " + options if options else ""),
            "",
            "Vdd VDD 0 {vdd}"]


def control(analysis, writes):
    return [".control",
            "set wr_singlescale",
            "set wr_vecnames",
            *deck.GATE_TUNNELLING_OFF,
            *analysis,
            *writes,
            "echo VIOCLK_RUN_COMPLETE",
            ".endc",
            ".end"]


def level(bit):
    return "{vdd}" if bit else "0"


def run_fixed(corner, name, text):
    """A DC or AC deck: no time step to shrink, so it runs once."""
    deck.RUN_COUNT["runs"] += 1
    deck.run_ngspice(corner.directory, name, text)


def read_table(path, columns):
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: cannot read table ({error})") from error
    if data.shape[1] != columns or data.shape[0] < 2:
        raise MeasureError(f"{path}: expected {columns} columns and 2 rows or more, "
                           f"found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value is not finite")
    return data


# DCO on the whole deck

def dco_run(corner, name, controls, stop=DCO_STOP, standby_fall=None, vctrl=None, temp=None):
    """REF held low, the ring starting on its own from the operating point. With standby_fall,
    STBY is high until then; with temp, the run is at that temperature (C) instead of the
    corner's."""
    # A set ring state makes the operating point take twice as long as the rest of the run.
    initial = {} if vctrl is None else {"xpll.vctrl": vctrl}

    def make(step):
        text = deck.top_deck(corner, f"fit, {name}", controls, ref_first_edge=1e-6, stop=stop,
                             saves=DCO_SAVES + ["v(STBY)"], initial=initial, step=step,
                             wave_file=f"{name}.txt")
        header = f".include {corner.header}"
        if header not in text:
            raise deck.BenchError("the deck does not include the corner's header")
        # The direct Newton solve of the whole deck never converges before gmin stepping, so it
        # is skipped. Source stepping alone would take a third of the iterations, but the ring
        # then starts too late for code 0 at ss, and it fails on the restart run at ff.
        added = [".options noopiter"]
        # a .temp after the header's own overrides it, and the log's analysis line confirms it
        if temp is not None:
            added.append(f".temp {temp:g}")
        text = text.replace(header, "\n".join([header, *added]), 1)
        if standby_fall is not None:
            held = "Vd_STBY STBY_B 0 0"
            if held not in text:
                raise deck.BenchError("the deck has no STBY source to release")
            text = text.replace(held, f"Vd_STBY STBY_B 0 PWL(0 0 {standby_fall:.6e} 0 "
                                      f"{standby_fall + 20e-12:.6e} {{vdd}})")
        return text

    log, _ = deck.simulate(corner.directory, name, make)
    if temp is not None and abs(analysis_temperature(log) - temp) > 1e-3:
        raise deck.BenchError(f"{name}: ngspice ran at {analysis_temperature(log):g} C, "
                              f"not at {temp:g} C")
    return measure.read_wrdata(corner.directory / f"{name}.txt")


def full_stop(code):
    return DCO_STOP_LOWEST if code == 0 else DCO_STOP


def counted_stop(frequency, longest):
    """End of a run that only gives the frequency of a ring running near frequency."""
    return min(longest, SETTLE + COUNTED_PERIODS / frequency)


def dco_point(wave):
    late = wave["time"] >= SETTLE
    differential = wave["v(xpll.p0)"] - wave["v(xpll.n0)"]
    spread = measure.period_spread(wave["time"], differential, 0.0, SETTLE)
    if spread > SETTLED_SPREAD:
        raise MeasureError(f"the ring's periods still spread by {spread:.2%} after {SETTLE * 1e9:g} ns")
    return {"f": measure.frequency(wave["time"], differential, 0.0, start=SETTLE),
            "vctrl": float(np.mean(wave["v(xpll.vctrl)"][late])),
            "vmid": float(np.mean(wave["v(xpll.vmid)"][late])),
            "vcal": float(np.mean(wave["v(xpll.vcal)"][late])),
            "vring": float(np.mean(wave["v(xpll.vring)"][late]))}


def mid_run(corner, code):
    wave = dco_run(corner, f"dco_mid_{code}", deck.Controls(code=code, preset=1),
                   stop=full_stop(code))
    return dco_point(wave), wave


def cal_run(corner, code, frequency):
    # a CAL run only gives its frequency, so it stops early
    stop = counted_stop(frequency, full_stop(code))
    return dco_point(dco_run(corner, f"dco_cal_{code}", deck.Controls(code=code, cal=1), stop=stop))


def measure_dco(corner, fit, codes=None):
    """The DCO at VMID and VCAL at the anchor and band codes, or at the given codes alone.

    The decks are independent single-threaded ngspice runs, so up to DCO_WORKERS of them run at
    a time, the others beside the first only while a core is idle; each result is kept under
    its code, so the order in which they end changes nothing."""
    points, waves, calibrated = {}, {}, {}
    gate = deck.CoreGate()

    def gated(run, *args):
        with gate.slot():
            return run(*args)

    def mids(pool, chosen):
        return {code: pool.submit(gated, mid_run, corner, code)
                for code in chosen if code not in points}

    def cals(pool, chosen):
        return {code: pool.submit(gated, cal_run, corner, code, points[code]["f"])
                for code in chosen}

    def collect(futures, into):
        for code, future in futures.items():
            into[code] = future.result()

    def settled(futures):
        results = {}
        collect(futures, results)
        for code, (point, wave) in results.items():
            points[code], waves[code] = point, wave

    pool = ThreadPoolExecutor(max_workers=DCO_WORKERS)
    try:
        pending_cals = {}
        if codes is None:
            settled(mids(pool, ANCHOR_CODES))
            codes = band_codes([(code, points[code]["f"]) for code in ANCHOR_CODES])
            # the anchors' CAL runs go with the band's VMID runs
            pending_cals = cals(pool, ANCHOR_CODES)
        settled(mids(pool, codes))
        pending_cals.update(cals(pool, [code for code in points if code not in pending_cals]))
        collect(pending_cals, calibrated)
    finally:
        # a failed run cancels the decks not started yet
        pool.shutdown(cancel_futures=True)

    table = []
    for code in sorted(points):
        step = calibrated[code]["vctrl"] - points[code]["vctrl"]
        if step <= 0.02:
            raise deck.BenchError(f"CAL moves VCTRL by only {step * 1e3:.1f} mV at code {code}")
        gain = (calibrated[code]["f"] - points[code]["f"]) / step
        if gain <= 0:
            raise deck.BenchError(f"the fine path has no positive gain at code {code}")
        table.append((code, points[code]["f"], gain))
    fit.dco = table
    fit.vmid = float(np.mean([point["vmid"] for point in points.values()]))
    fit.ring_slopes = {code: ring_slope(waves[code], points[code]["f"]) for code in points}
    fit.vcal = float(np.mean([point["vcal"] for point in points.values()]))
    top = min(points, key=lambda code: abs(points[code]["f"] - F_TOP))
    return top, points, waves


def ring_harmonics(wave, count=RING_HARMONICS):
    """Fourier coefficients of P0 and N0 over the last settled period, with phase 0 at a falling
    zero crossing of P0 - N0, and that period."""
    t = wave["time"]
    differential = wave["v(xpll.p0)"] - wave["v(xpll.n0)"]
    falling = measure.crossings(t, differential, 0.0, -1)
    falling = falling[falling > SETTLE]
    if falling.size < 2:
        raise MeasureError("fewer than two settled falling crossings of the ring")
    start, end = falling[-2], falling[-1]
    grid = start + (end - start) * np.arange(RING_POINTS) / RING_POINTS
    series = {}
    for name in ("v(xpll.p0)", "v(xpll.n0)"):
        spectrum = np.fft.rfft(np.interp(grid, t, wave[name])) / RING_POINTS
        series[name] = spectrum[:count + 1]
    return end - start, series["v(xpll.p0)"], series["v(xpll.n0)"]


def harmonic_expression(spectrum, angle):
    terms = [f"{spectrum[0].real:.6f}"]
    for k in range(1, spectrum.size):
        terms.append(f"{2 * spectrum[k].real:+.6f}*cos({k}*({angle}))")
        terms.append(f"{-2 * spectrum[k].imag:+.6f}*sin({k}*({angle}))")
    return " ".join(terms)


def detector_phases():
    """Target phases of the samples: warm-up, low plateau, the slope through zero, high plateau.

    The track-and-hold lags its input, so the held output crosses zero before phase 0.
    """
    slope = np.round(np.arange(DETECTOR_FROM, DETECTOR_TO + 1e-9, DETECTOR_STEP), 6)
    return np.concatenate([[-2.4] * DETECTOR_SKIPPED, [-2.4], slope, [0.8, 1.2]])


def ring_slope(wave, frequency):
    """Slope of P0 - N0 through its settled falling zero crossings, in V per rad of the ring.

    Each slope is a straight line through the samples within 2 ps of the crossing.
    """
    t = wave["time"]
    differential = wave["v(xpll.p0)"] - wave["v(xpll.n0)"]
    falling = measure.crossings(t, differential, 0.0, -1)
    falling = falling[falling > SETTLE]
    slopes = []
    for moment in falling:
        near = np.abs(t - moment) <= 2e-12
        if np.count_nonzero(near) < 2:
            near = np.argsort(np.abs(t - moment))[:3]
        slopes.append(np.polyfit(t[near], differential[near], 1)[0])
    if not slopes:
        raise MeasureError("no settled falling crossing of the ring")
    return -float(np.mean(slopes)) / (2 * np.pi * frequency)


def divider_delay(wave):
    """Ring phase 2 rising (the divider's clock) to the last DIV16 edge, through the ripple."""
    t = wave["time"]
    vdd_half = np.max(wave["v(div16)"]) / 2
    p2 = wave["v(xpll.p2)"]
    late = t >= SETTLE
    p2_level = (np.max(p2[late]) + np.min(p2[late])) / 2
    div16 = measure.crossings(t, wave["v(div16)"], vdd_half, 0)
    div16 = div16[div16 > SETTLE]
    if div16.size == 0:
        raise MeasureError("no settled DIV16 edge in the DCO run")

    def rising(name, threshold=vdd_half):
        return measure.crossings(t, wave[name], threshold, 1)

    stages = [measure.crossings(t, wave["v(xpll.xdiv.q4)"], vdd_half, 0),
              rising("v(xpll.xdiv.q3)"), rising("v(xpll.xdiv.q2)"), rising("v(xpll.xdiv.q1)"),
              rising("v(xpll.xdiv.ck1)"), rising("v(xpll.p2)", p2_level)]
    return trigger_delay(div16[-1], stages)


def measure_restart(corner, code, fit):
    wave = dco_run(corner, "ring_restart", deck.Controls(code=code, standby=1, hold=1),
                   stop=RESTART_STOP, standby_fall=RESTART_STBY_FALL, vctrl=fit.vmid)
    released = measure.crossings(wave["time"], wave["v(stby)"], corner.vdd / 2, -1)
    if released.size != 1:
        raise MeasureError(f"STBY falls {released.size} times in the restart run, not once")
    differential = wave["v(xpll.p0)"] - wave["v(xpll.n0)"]
    fit.ring_restart = restart_time(wave["time"], differential, float(released[0]))


# DCO against temperature

def second_temperature(temp, step=TEMPERATURE_STEP, low=TEMPERATURE_LOW, high=TEMPERATURE_HIGH):
    """temp moved by step toward the middle of low to high, and kept inside that range."""
    toward = step if temp <= (low + high) / 2 else -step
    return float(np.clip(temp + toward, low, high))


def temperature_coefficient(f1, temp1, f2, temp2):
    """Fractional change of frequency per kelvin, from f1 at temp1 to f2 at temp2."""
    if not (np.isfinite(f1) and np.isfinite(f2) and f1 > 0 and f2 > 0):
        raise MeasureError(f"frequencies {f1:g} and {f2:g} Hz must be positive")
    if not np.isfinite(temp2 - temp1) or temp2 == temp1:
        raise MeasureError(f"temperatures {temp1:g} and {temp2:g} C must differ")
    return float((f2 - f1) / (f1 * (temp2 - temp1)))


def analysis_temperature(log):
    """The temperature (C) that ngspice reports its analysis at; every report must agree."""
    found = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if len(found) != 1:
        raise MeasureError(f"the log reports {len(found)} analysis temperatures, not one")
    return found.pop()


def measure_temperature(corner, code, frequency, fit):
    """The DCO at code with VCTRL at VMID at a second temperature, against frequency at the
    corner's own."""
    temp = second_temperature(corner.temp)
    wave = dco_run(corner, "dco_temperature", deck.Controls(code=code, preset=1),
                   stop=counted_stop(frequency, full_stop(code)), temp=temp)
    fit.dco_tc = temperature_coefficient(frequency, corner.temp, dco_point(wave)["f"], temp)
    fit.dco_tc_code, fit.dco_tc_temps = code, (corner.temp, temp)


# detector and pulser: a block deck driven by the ring's measured waveform

def detector_deck(corner, fit, ring, delay, phases, step, wave_file="detector.txt"):
    """The ring phase is programmed, so each sample lands at a chosen phase of the falling zero
    crossing; the phase only moves between 1 and 2.5 ns after each REF edge, in the hold."""
    period, positive, negative = ring
    omega = 2 * np.pi / period
    edges = DETECTOR_FIRST_EDGE + 10e-12 + deck.T_REF * np.arange(phases.size)
    offsets = np.unwrap(-phases - omega * (edges + delay))
    points = [(0.0, offsets[0])]
    for index in range(1, phases.size):
        points += [(edges[index - 1] + 1.0e-9, offsets[index - 1]),
                   (edges[index - 1] + 2.5e-9, offsets[index])]
    program = " ".join(f"{time:.6e} {value:.6f}" for time, value in points)
    angle = f"{omega:.9e}*time+v(PHI)"
    stop = edges[-1] + 1.0e-9

    lines = block_header(corner, "fit, detector, pulser and pump window on the ring's waveform")
    lines += ["",
              "* controls",
              "Ven EN 0 {vdd}",
              "Vstby STBY 0 0",
              "Vboost BOOST 0 0"]
    lines += [f"Vtrim{k} TRIM{k} 0 {level((PUMP_REFERENCE_TRIM >> k) & 1)}" for k in range(4)]
    lines += ["",
              "* reference through 100 ohm",
              f"Vref REFSRC 0 PULSE(0 {{vdd}} {DETECTOR_FIRST_EDGE:.6e} 20p 20p 1.98n 4n)",
              "Rref REFSRC REF 100",
              "",
              "* ring phase 0 from its harmonics, at a programmed phase",
              f"Vphi PHI 0 PWL({program})",
              f"Binp INP 0 V = {harmonic_expression(positive, angle)}",
              f"Binn INN 0 V = {harmonic_expression(negative, angle)}",
              "",
              "Xbias VDD 0 EN IB_DAC IB_GM IB_CP VMID VCAL bias",
              "Xpulser VDD 0 EN STBY REF SMP CPEN pulser",
              "Xsspd VDD 0 INP INN SMP VSP VSN sspd",
              "Xsscp VDD 0 EN VSP VSN CPEN TRIM0 TRIM1 TRIM2 TRIM3 BOOST IB_CP PUMP sscp",
              f"Vpump PUMP 0 {fit.vmid:.6f}",
              "Cw_REF REF 0 {wscale*0.15f}",
              "Cw_SMP SMP 0 {wscale*0.15f}",
              "Cw_CPEN CPEN 0 {wscale*0.15f}",
              "Cw_VSP VSP 0 {wscale*0.15f}",
              "Cw_VSN VSN 0 {wscale*0.15f}",
              ""]
    lines += control([f"tran {step} {stop:.6e} 0 {step}"],
                     [f"wrdata {wave_file} v(REF) v(SMP) v(CPEN) v(VSP) v(VSN) v(INP) v(INN)"])
    return "\n".join(lines) + "\n"


def pulser_timing(wave, count, vdd):
    """Mean REF-to-sample delay, pump window width and sample-to-window gap over the edges after
    the first count, with the edge times of the samples and windows.

    The window runs from just after each hold to the next REF edge, so it is open before the
    first edge and the last window of a run may still be open at its end. A close before the
    first opening and an opening left open at the end are dropped, so window_shut can be one
    shorter than window_open. Any other mismatch fails.
    """
    t = wave["time"]
    half = vdd / 2
    ref_rise = measure.crossings(t, wave["v(ref)"], half, 1)
    sample = measure.crossings(t, wave["v(smp)"], half, -1)
    window_open = measure.crossings(t, wave["v(cpen)"], half, 1)
    window_shut = measure.crossings(t, wave["v(cpen)"], half, -1)
    if window_open.size and np.count_nonzero(window_shut <= window_open[0]) == 1:
        window_shut = window_shut[1:]
    edges = ref_rise.size
    if (edges <= count or not sample.size == window_open.size == edges
            or window_shut.size not in (edges - 1, edges)):
        raise MeasureError(f"{edges} REF edges, {sample.size} samples and {window_open.size}, "
                           f"{window_shut.size} window edges: they must agree and exceed {count}")
    closed = window_shut.size
    # every closing window lies before the next sample
    before_next = min(closed, edges - 1)
    following = np.append(ref_rise[1:], np.inf)
    if (np.any(sample <= ref_rise) or np.any(window_open <= sample)
            or np.any(window_open >= following) or np.any(window_shut <= window_open[:closed])
            or np.any(window_shut[:before_next] >= sample[1:before_next + 1])):
        raise MeasureError("the samples and pump windows do not follow the REF edges in order")
    if closed <= count:
        raise MeasureError(f"no closed pump window after the first {count}")
    delay = float(np.mean((sample - ref_rise)[count:]))
    width = float(np.mean((window_shut - window_open[:closed])[count:]))
    opening = float(np.mean((window_open - sample)[count:]))
    return delay, width, opening, sample, window_open, window_shut


def measure_detector(corner, top_wave, fit):
    ring = ring_harmonics(top_wave)
    phases = detector_phases()

    # a short first run with the ring's phase held places the samples of the second
    still = (ring[0], ring[1][:1], ring[2][:1])
    deck.simulate(corner.directory, "pulser", lambda step: detector_deck(
        corner, fit, still, 0.0, np.zeros(3), step, "pulser.txt"))
    estimate = pulser_timing(measure.read_wrdata(corner.directory / "pulser.txt"), 1, corner.vdd)[0]

    deck.simulate(corner.directory, "detector",
                  lambda step: detector_deck(corner, fit, ring, estimate, phases, step))
    wave = measure.read_wrdata(corner.directory / "detector.txt")
    fit.sample_delay, fit.cp_window, fit.cp_delay, sample, window_open, window_shut = pulser_timing(
        wave, DETECTOR_SKIPPED, corner.vdd)
    if sample.size != phases.size:
        raise MeasureError(f"{sample.size} samples in the detector run, {phases.size} programmed")

    t = wave["time"]
    differential = wave["v(inp)"] - wave["v(inn)"]
    falling = measure.crossings(t, differential, 0.0, -1)
    held, leads = [], []
    for index in range(DETECTOR_SKIPPED, phases.size):
        shut = window_shut[index] if index < window_shut.size else t[-1]
        inside = (t >= window_open[index]) & (t <= shut)
        if np.count_nonzero(inside) < 2:
            raise MeasureError("too few points inside a pump window")
        held.append(float(np.mean(wave["v(vsp)"][inside] - wave["v(vsn)"][inside])))
        leads.append(falling[np.argmin(np.abs(falling - sample[index]))] - sample[index])
    phase = wrap_phase(leads, ring[0])
    fit.kpd, fit.pd_swing, zero = detector_fit(phase, held)
    fit.pd_offset = zero / (2 * np.pi) * ring[0]
    late = t >= window_open[DETECTOR_SKIPPED]
    fit.pd_common = float(np.mean(wave["v(vsp)"][late] + wave["v(vsn)"][late]) / 2)
    np.savetxt(corner.directory / "detector_samples.txt", np.column_stack([phase, held]),
               header="phase_rad held_v")


# pump

def pump_deck(corner, fit, reach):
    lines = block_header(corner, "fit, pump transfer, trim, boost and output range")
    lines += ["Ven EN 0 {vdd}",
              "Vcpen CPEN 0 {vdd}",
              "Vboost BOOST 0 0"]
    lines += [f"Vtrim{k} TRIM{k} 0 {level((PUMP_REFERENCE_TRIM >> k) & 1)}" for k in range(4)]
    lines += ["",
              "* differential input around the detector's common mode",
              "Vd VD 0 0",
              f"Vcm CM 0 {fit.pd_common:.6f}",
              "Ep VSP CM VD 0 0.5",
              "En VSN CM VD 0 -0.5",
              f"Vout OUT 0 {fit.vmid:.6f}",
              "Xbias VDD 0 EN IB_DAC IB_GM IB_CP VMID VCAL bias",
              "Xsscp VDD 0 EN VSP VSN CPEN TRIM0 TRIM1 TRIM2 TRIM3 BOOST IB_CP OUT sscp",
              ""]
    step = 2 * reach / (PUMP_POINTS - 1)
    analysis = [f"dc Vd {-reach:.6f} {reach + step / 2:.6f} {step:.6f}",
                "wrdata pump_transfer.txt i(Vout)"]

    def set_trim(trim):
        return [f"alter Vtrim{k} dc={corner.vdd if (trim >> k) & 1 else 0}" for k in range(4)]

    small = f"dc Vd {-PUMP_TRIM_STEP:.4f} {PUMP_TRIM_STEP * 1.5:.4f} {PUMP_TRIM_STEP:.4f}"
    for trim in range(16):
        analysis += set_trim(trim) + [small, f"wrdata pump_trim_{trim}.txt i(Vout)"]
    analysis += [f"alter Vboost dc={corner.vdd}"]
    for trim in PUMP_BOOST_TRIMS:
        analysis += set_trim(trim) + [small, f"wrdata pump_boost_{trim}.txt i(Vout)"]
    analysis += [f"alter Vboost dc=0"]

    # output range at the nominal setting and at the strongest one
    sweep = f"dc Vout 0 {corner.vdd + 0.005:.4f} 0.01"
    for label, trim, boost in (("weakest", PUMP_REFERENCE_TRIM, 0), ("strongest", 15, 1)):
        analysis += set_trim(trim) + [f"alter Vboost dc={corner.vdd if boost else 0}"]
        for sign, tag in ((1, "up"), (-1, "down")):
            analysis += [f"alter Vd dc={sign * PUMP_RANGE_INPUT * fit.pd_swing:.6f}", sweep,
                         f"wrdata pump_range_{label}_{tag}.txt i(Vout)"]
    lines += control(analysis, [])
    return "\n".join(lines) + "\n"


def measure_pump(corner, fit):
    reach = PUMP_REACH * fit.pd_swing
    run_fixed(corner, "pump", pump_deck(corner, fit, reach))
    folder = corner.directory
    transfer = read_table(folder / "pump_transfer.txt", 2)
    if transfer.shape[0] != PUMP_POINTS:
        raise MeasureError(f"the pump transfer has {transfer.shape[0]} points, not {PUMP_POINTS}")
    fit.cp = [(float(vin), float(current)) for vin, current in transfer]

    slopes = []
    for trim in range(16):
        table = read_table(folder / f"pump_trim_{trim}.txt", 2)
        slopes.append(small_signal_slope(table[:, 0], table[:, 1]))
    reference = slopes[PUMP_REFERENCE_TRIM]
    if reference <= 0:
        raise MeasureError(f"the pump's gain at TRIM {PUMP_REFERENCE_TRIM} is not positive "
                           f"({reference:g} A/V)")
    fit.cp_scale = [(trim, slope / reference) for trim, slope in enumerate(slopes)]
    boosts = []
    for trim in PUMP_BOOST_TRIMS:
        boost = read_table(folder / f"pump_boost_{trim}.txt", 2)
        boosts.append(small_signal_slope(boost[:, 0], boost[:, 1]) / slopes[trim])
    fit.cp_boost, fit.cp_boost_trim3 = boosts

    lows, highs = [], []
    for label in ("weakest", "strongest"):
        for tag in ("up", "down"):
            table = read_table(folder / f"pump_range_{label}_{tag}.txt", 2)
            low, high = output_range(table[:, 0], table[:, 1], fit.vmid)
            lows.append(low)
            highs.append(high)
    fit.vctrl_min, fit.vctrl_max = max(lows), min(highs)


# loop filter

def filter_deck(corner, fit):
    lines = block_header(corner, "fit, loop filter impedance")
    lines += ["Vhold HOLD 0 0",
              "Vpreset PRESET 0 0",
              "Vcal CAL 0 0",
              f"Vmid VMID 0 {fit.vmid:.6f}",
              f"Vvcal VCAL 0 {fit.vcal:.6f}",
              f"Vin IN 0 dc {fit.vmid:.6f} ac 1",
              "Xlpf VDD 0 IN HOLD PRESET CAL VMID VCAL VCTRL lpf",
              ""]
    # VCTRL over the current through the series wire is the impedance the pump sees
    lines += control([f"ac dec 10 {FILTER_START:g} {FILTER_STOP:g}",
                      "let zf = v(VCTRL) / (-i(Vin))",
                      "let zre = real(zf)",
                      "let zim = imag(zf)"],
                     ["wrdata filter.txt zre zim"])
    return "\n".join(lines) + "\n"


def measure_filter(corner, fit):
    run_fixed(corner, "filter", filter_deck(corner, fit))
    table = read_ac_table(corner.directory / "filter.txt")
    fit.lpf_r, fit.lpf_c1, fit.lpf_c2 = filter_fit(table[:, 0], table[:, 1] + 1j * table[:, 2])


def read_ac_table(path):
    """wrdata of real vectors after .ac: the complex frequency scale may take two columns."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: cannot read table ({error})") from error
    if data.shape[1] == 4:
        data = data[:, [0, 2, 3]]
    if data.shape[1] != 3 or data.shape[0] < 4 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: expected frequency, real and imaginary columns")
    return data


# DAC after enable

def dac_deck(corner, vring, step):
    # the current must settle to 0.1 %, below the solver's default relative tolerance
    lines = block_header(corner, "fit, DAC current after enable", options="reltol=1e-4",
                         code=DAC_SETTLE_CODE)
    # Trap integration rings on the current through Vsense after a fast step, so this run
    # uses Gear.
    lines = [line.replace("method=trap", "method=gear") for line in lines]
    lines += ["Vbench VDDB 0 {vdd}",
              "* EN through a kit inverter, FAST held high as in the BIAS state",
              f"Venb EN_B 0 PWL(0 {{vdd}} {DAC_ENABLE:.6e} {{vdd}} {DAC_ENABLE + 20e-12:.6e} 0)",
              f"Xen 0 VDDB EN_B EN {deck.KIT_INVERTER}",
              "Vfastb FAST_B 0 0",
              f"Xfast 0 VDDB FAST_B FAST {deck.KIT_INVERTER}",
              "Vstby STBY 0 0"]
    lines += [f"V{name} {name} 0 {level(bit)}"
              for name, bit in deck.code_lines(DAC_SETTLE_CODE).items()]
    lines += ["",
              "Xbias VDD 0 EN IB_DAC IB_GM IB_CP VMID VCAL bias",
              deck.dac_instance("IDAC"),
              "Vsense IIN IDAC 0",
              "Xgm VDD 0 EN VMID VMID IB_GM IIN gm",
              "Xmirror VDD 0 STBY IIN VRING mirror",
              f"Vring VRING 0 {vring:.6f}",
              "Ncp IB_CP IB_CP 0 0 nmos_lvt l=200n nfin=2",
              ""]
    lines += control([f"tran {step} {DAC_STOP:.6e} 0 {step}"], ["wrdata dac.txt i(Vsense)"])
    return "\n".join(lines) + "\n"


def measure_dac(corner, vring, fit):
    deck.simulate(corner.directory, "dac_settle",
                  lambda step: dac_deck(corner, vring, "2n" if step == deck.STEPS[0] else "1n"))
    wave = measure.read_wrdata(corner.directory / "dac.txt")
    fit.dac_settle = settle_time(wave["time"], wave["i(vsense)"], DAC_ENABLE)


# fine transconductor's local gain

FINE_SWEEP_STEP = 0.002


def fine_deck(corner, fit):
    # the mirror's input sits near the middle of the supply in lock
    lines = block_header(corner, "fit, fine transconductor's current against VCTRL")
    lines += ["Ven EN 0 {vdd}",
              "Xbias VDD 0 EN IB_DAC IB_GM IB_CP VMID VCAL bias",
              "Ndac IB_DAC IB_DAC 0 0 nmos_lvt l=600n nfin=32",
              "Ncp IB_CP IB_CP 0 0 nmos_lvt l=200n nfin=2",
              f"Vctrl VCTRL 0 {fit.vmid:.6f}",
              "Vout IFINE 0 {vdd/2}",
              "Xgm VDD 0 EN VCTRL VMID IB_GM IFINE gm",
              ""]
    low, high = fit.vmid - 0.1, fit.vcal + 0.05
    lines += control([f"dc Vctrl {low:.4f} {high:.4f} {FINE_SWEEP_STEP}"],
                     ["wrdata fine.txt i(Vout) v(VMID) v(VCAL)"])
    return "\n".join(lines) + "\n"


def local_ratio(vctrl, current, vmid, vcal):
    """Slope of the fine current at VMID over its secant from VMID to VCAL."""
    vctrl, current = np.asarray(vctrl, dtype=float), np.asarray(current, dtype=float)
    if vctrl.size < 5 or np.any(np.diff(vctrl) <= 0) or not vctrl[0] < vmid < vcal < vctrl[-1]:
        raise MeasureError("the fine sweep must rise and cover VMID to VCAL")
    secant = (np.interp(vcal, vctrl, current) - np.interp(vmid, vctrl, current)) / (vcal - vmid)
    near = np.argsort(np.abs(vctrl - vmid))[:5]
    local = np.polyfit(vctrl[near], current[near], 1)[0]
    if secant == 0 or not np.isfinite(local / secant) or local / secant <= 0:
        raise MeasureError("the fine transconductor has no gain between VMID and VCAL")
    return float(local / secant)


def measure_fine(corner, fit):
    run_fixed(corner, "fine", fine_deck(corner, fit))
    table = read_table(corner.directory / "fine.txt", 4)
    fit.fine_local_ratio = local_ratio(table[:, 0], table[:, 1], fit.vmid, fit.vcal)


# the whole fit

def characterise(corner, codes=None):
    """Every block at the corner. With codes, the DCO is measured at those codes alone and the
    DAC's settling, the ring's restart and the DCO's temperature coefficient are left out, as
    the loop bench needs none of them."""
    fit = Fit(corner=corner.name, vdd=corner.vdd)
    top, points, waves = measure_dco(corner, fit, codes)
    fit.div_delay = divider_delay(waves[top])
    measure_detector(corner, waves[top], fit)
    fit.ring_slope = fit.ring_slopes[top]
    # the detector follows the ring's slope, which falls with the code
    fit.kpd_table = [(code, fit.kpd * slope / fit.ring_slopes[top])
                     for code, slope in sorted(fit.ring_slopes.items())]
    measure_pump(corner, fit)
    measure_filter(corner, fit)
    measure_fine(corner, fit)
    if codes is None:
        measure_dac(corner, points[DAC_SETTLE_CODE]["vring"], fit)
        measure_restart(corner, top, fit)
        measure_temperature(corner, top, points[top]["f"], fit)
    return fit


def reference_gain(table, points=5):
    """Small-signal gain of the pump transfer (V, A rows) from the points nearest zero input."""
    table = np.asarray(table, dtype=float)
    nearest = np.argsort(np.abs(table[:, 0]))[:points]
    return small_signal_slope(table[nearest, 0], table[nearest, 1])


def figures(fit):
    code, kfine = code_at(fit.dco, F_TOP)
    return {"fit_code_6g25": code,
            "fit_kfine_ghz_per_v": kfine / 1e9,
            "fit_kpd_v_per_rad": fit.kpd,
            "fit_ring_slope_v_per_rad": fit.ring_slope,
            "fit_cp_window_ps": fit.cp_window * 1e12,
            "fit_cp_gain_ua_per_v": reference_gain(fit.cp) * 1e6,
            "fit_cp_boost": fit.cp_boost,
            "fit_cp_boost_trim3": fit.cp_boost_trim3,
            "fit_sample_delay_ps": fit.sample_delay * 1e12,
            "fit_dco_tc_ppm_per_k": fit.dco_tc * 1e6,
            "fit_dco_tc_mhz_per_k": fit.dco_tc * tc_frequency(fit) / 1e6}


def tc_frequency(fit):
    """The frequency at VMID of the code the temperature coefficient was taken at."""
    for code, frequency, _ in fit.dco:
        if code == fit.dco_tc_code:
            return frequency
    raise MeasureError(f"code {fit.dco_tc_code} of the temperature run is not in the DCO table")


def fit_at_corner(corner, bench):
    """Fits every block at the bench's corner, writes params.txt in its folder and prints the
    fit's figures; returns the file's path and the fit."""
    path = corner.directory / "params.txt"
    result = characterise(corner)
    write_params(path, result, f"bench {bench} through signoff, " + describe_run(corner))
    for name, value in figures(result).items():
        print(f"{name} = {value:.4g}")
    print(f"fit_cpu_minutes = {deck.child_cpu_minutes():.1f}")
    return path, result


def loop_params(fit):
    """The parameters of a fit as read_params gives them, for the loop model alone: it may hold
    fewer DCO codes than a parameter file, and no DAC settling or ring restart."""
    return {"corner": fit.corner, "vdd_v": fit.vdd, "vmid_v": fit.vmid, "vcal_v": fit.vcal,
            "dco": [list(row) for row in fit.dco], "kpd": [list(row) for row in fit.kpd_table],
            "kpd_v_per_rad": fit.kpd, "pd_swing_v": fit.pd_swing,
            "sample_delay_s": fit.sample_delay, "cp_window_s": fit.cp_window,
            "cp_delay_s": fit.cp_delay, "cp": [list(row) for row in fit.cp],
            "cp_scale": [list(row) for row in fit.cp_scale], "cp_boost": fit.cp_boost,
            "vctrl_min_v": fit.vctrl_min, "vctrl_max_v": fit.vctrl_max, "lpf_r_ohm": fit.lpf_r,
            "lpf_c1_f": fit.lpf_c1, "lpf_c2_f": fit.lpf_c2, "div_delay_s": fit.div_delay,
            "fine_local_ratio": fit.fine_local_ratio}


def describe_run(corner):
    scales = ", ".join(f"{key} {value:g}" for key, value in sorted(corner.params.items())
                       if key in ("rscale", "cscale", "wscale"))
    return (f"corner {corner.name} ({corner.vdd:g} V, {corner.temp:g} C, {scales}), "
            f"header {corner.header.name}, netlist {corner.netlist.name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", help="parameter file (default $SIGNOFF_DIR/params.txt)")
    args = parser.parse_args(argv)
    corner = deck.Corner.from_environment()
    output = Path(args.output) if args.output else corner.directory / "params.txt"
    fit = characterise(corner)
    write_params(output, fit, describe_run(corner))
    for name, value in figures(fit).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    deck.run_command_bench("fit", main)
