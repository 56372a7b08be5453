"""Block figures from measured data: fits, waveform measurements and the parameter file of the
real-number models."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import measure
from model.measure import MeasureError

# the top channel, 25 times the 250 MHz reference
F_TOP = 25 * 250e6

# the band codes reach a little past both ends of the channel range
BAND_LOW = 3.0e9
BAND_HIGH = 6.5e9
BAND_CODES = 6

LINEAR_FRACTION = 0.3

# cp and cp_scale are taken against the weakest setting, which has no output units switched in
PUMP_REFERENCE_TRIM = 0
# The pump's output conductance moves its current by a few uA/V over the whole range, so the
# range ends where either direction keeps less than half of its current at VMID.
PUMP_RANGE_FRACTION = 0.5

FILTER_FIT_ERROR = 0.05

DAC_TOLERANCE = 1e-3

RESTART_FRACTION = 0.9

# the ring is settled to 0.1 % within 0.6 ns of the start
SETTLE = 0.6e-9
SETTLED_SPREAD = 0.005
# The ring starts on its own from the operating point, and with the buffer's trim and the duty
# detector in the deck it took up to two more periods to settle: at ss the periods after 0.6 ns
# spread by 10.2 % at code 139 and 10.7 % at code 0 (model bench, whole run of 519c793 and a
# rerun). The fit's periods therefore count from later, and code 0's from later still.
RING_SETTLE = 1.0e-9
RING_SETTLE_LOWEST = 1.4e-9

RING_POINTS = 64
RING_HARMONICS = 11

# second temperature of the DCO, this far from the corner toward the middle of the range
TEMPERATURE_STEP = 20.0
TEMPERATURE_LOW = -40.0
TEMPERATURE_HIGH = 125.0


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
    dac_drift: list = field(default_factory=list)
    dac_drift_tau: float = 0.0
    dac_drift_tau_code: int = 0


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


def reference_gain(table, points=5):
    """Small-signal gain of the pump transfer (V, A rows) from the points nearest zero input."""
    table = np.asarray(table, dtype=float)
    nearest = np.argsort(np.abs(table[:, 0]))[:points]
    return small_signal_slope(table[nearest, 0], table[nearest, 1])


# measurements on the DCO's and the pulser's waveforms

def ring_settle(code):
    """Start of the periods that judge a free-running ring at code."""
    return RING_SETTLE_LOWEST if code == 0 else RING_SETTLE


def dco_point(wave, settle=SETTLE):
    late = wave["time"] >= settle
    differential = wave["v(xpll.p0)"] - wave["v(xpll.n0)"]
    spread = measure.period_spread(wave["time"], differential, 0.0, settle)
    if spread > SETTLED_SPREAD:
        raise MeasureError(f"the ring's periods still spread by {spread:.2%} after {settle * 1e9:g} ns")
    return {"f": measure.frequency(wave["time"], differential, 0.0, start=settle),
            "vctrl": float(np.mean(wave["v(xpll.vctrl)"][late])),
            "vmid": float(np.mean(wave["v(xpll.vmid)"][late])),
            "vcal": float(np.mean(wave["v(xpll.vcal)"][late])),
            "vring": float(np.mean(wave["v(xpll.vring)"][late]))}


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


# temperature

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


# tables of the runs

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
             "# dac_drift: code, the DAC current that the gate line loses once it settles after FAST",
             "# falls, as the VCTRL step (V) that takes as much out of the mirror.",
             f"# dac_drift_tau_s: the gate line's time constant at code {fit.dac_drift_tau_code}.",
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
    lines += [f"dac_drift {code} {volts:.6e}" for code, volts in fit.dac_drift]
    lines += [f"dac_drift_tau_s {fit.dac_drift_tau:.6e}"]
    Path(path).write_text("\n".join(lines) + "\n")


SCALARS = ("vdd_v", "vmid_v", "vcal_v", "kpd_v_per_rad", "pd_swing_v", "sample_delay_s",
           "cp_window_s", "cp_delay_s", "cp_boost", "vctrl_min_v", "vctrl_max_v", "lpf_r_ohm", "lpf_c1_f",
           "lpf_c2_f", "div_delay_s", "ring_restart_s", "dac_settle_s", "fine_local_ratio",
           "dco_tc_per_k", "dac_drift_tau_s")
TABLES = {"dco": 3, "kpd": 2, "cp": 2, "cp_scale": 2, "dac_drift": 2}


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
    if [row[0] for row in params["dac_drift"]] != codes:
        raise MeasureError(f"{path}: dac_drift needs one row for each dco code")
    if not params["dac_drift_tau_s"] > 0:
        raise MeasureError(f"{path}: dac_drift_tau_s must be positive")
    if len(params["cp"]) < 21:
        raise MeasureError(f"{path}: cp needs 21 points or more")
    if sorted(int(row[0]) for row in params["cp_scale"]) != list(range(16)):
        raise MeasureError(f"{path}: cp_scale needs one line for each trim 0 to 15")
    return params


# figures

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
            "fit_dco_tc_mhz_per_k": fit.dco_tc * tc_frequency(fit) / 1e6,
            "fit_dac_drift_mv_6g25": drift_at(fit, code) * 1e3,
            "fit_gate_line_tau_us": gate_line_tau(fit) * 1e6}


def drift_at(fit, code):
    """The gate line's drift (V of VCTRL) at a fractional code, linear between the DCO codes."""
    codes = [row[0] for row in fit.dco]
    if [row[0] for row in fit.dac_drift] != codes:
        raise MeasureError("the gate line's drift needs one value for each DCO code")
    return float(np.interp(code, codes, [volts for _, volts in fit.dac_drift]))


def gate_line_tau(fit):
    if not fit.dac_drift_tau > 0:
        raise MeasureError("the gate line has no time constant")
    return fit.dac_drift_tau


def tc_frequency(fit):
    """The frequency at VMID of the code the temperature coefficient was taken at."""
    for code, frequency, _ in fit.dco:
        if code == fit.dco_tc_code:
            return frequency
    raise MeasureError(f"code {fit.dco_tc_code} of the temperature run is not in the DCO table")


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
