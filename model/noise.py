"""Random jitter at 6.25 GHz from the sensitivities and device noise of the blocks, shaped by the loop."""

from pathlib import Path

import numpy as np

from model import fit, measure
from model import loop as lp
from model.measure import MeasureError

BOLTZMANN = 1.380649e-23
N_TOP = 25
F_OUT = N_TOP * lp.F_REF
BAND = (1e4, 1e8)
GRID_PER_DECADE = 40

# reference at 250 MHz: -150 dBc/Hz at 10 kHz, falling 20 dB a decade to a -160 dBc/Hz floor
REFERENCE_CLOSE_DBC = -150.0
REFERENCE_CLOSE_HZ = 1e4
REFERENCE_FLOOR_DBC = -160.0

# Flicker has faded there in every block, and nothing has rolled off yet.
FLOOR_BAND = (1e8, 1e9)

ISF_HARMONICS = 5
RING_NODES = 6
SOURCES = ("ring", "dac", "resistor", "detector", "buffer", "reference")
# A white noise on VDD is the user's, not the IP's own, so it stays out of the total; its level
# is the one the datasheet quotes, and the jitter scales with it.
SUPPLY_NOISE_V = 30e-9
SUPPLY_STEP_V = 0.010
# the jitter row's limit, for the supply noise that it leaves room for
JITTER_ROW_PS = 4.0
COLUMNS = SOURCES + ("supply", "total")
NOTE = ("estimate from simulated sensitivities and device noise: ngspice has no periodic noise "
        "analysis and its devices are silent in transient")


# phase noise and jitter

def power_law_integral(frequency, density):
    """Integral of density over frequency, exact where density is a power of f between points."""
    f = np.asarray(frequency, dtype=float)
    s = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2:
        raise MeasureError("an integral needs two points or more of equal-length f and density")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(s)) or np.any(f <= 0) or np.any(s < 0):
        raise MeasureError("frequencies must be positive and densities finite and not negative")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies must rise")
    f1, f2, s1, s2 = f[:-1], f[1:], s[:-1], s[1:]
    ratio = f2 / f1
    total = 0.0
    for a, b, r, p, q in zip(f1, f2, ratio, s1, s2):
        if p == 0 or q == 0:
            total += (p + q) / 2 * (b - a)
            continue
        slope = np.log(q / p) / np.log(r)
        if abs(slope + 1) < 1e-9:
            total += p * a * np.log(r)
        else:
            total += p * a / (slope + 1) * (r ** (slope + 1) - 1)
    return float(total)


def loglog(frequency, table_frequency, table_density):
    """Density at frequency by straight lines in log-log between table points, held at the ends."""
    x = np.log(np.asarray(table_frequency, dtype=float))
    y = np.log(np.maximum(np.asarray(table_density, dtype=float), 1e-300))
    return np.exp(np.interp(np.log(np.asarray(frequency, dtype=float)), x, y))


def dbc(linear):
    return 10 * np.log10(np.maximum(linear, 1e-300))


def phase_variance(frequency, l_dbc, start=BAND[0], stop=BAND[1]):
    """Phase variance in rad^2 between start and stop from L(f) in dBc/Hz: 2 times the integral of L."""
    f = np.asarray(frequency, dtype=float)
    level = np.asarray(l_dbc, dtype=float)
    if f.shape != level.shape or f.size < 2 or not np.all(np.isfinite(level)):
        raise MeasureError("phase noise needs finite L(f) on two frequencies or more")
    if not 0 < start < stop or f[0] > start * (1 + 1e-9) or f[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the spectrum ({f[0]:g} to {f[-1]:g} Hz) does not cover {start:g} to {stop:g} Hz")
    inside = (f > start) & (f < stop)
    grid = np.concatenate([[start], f[inside], [stop]])
    linear = loglog(grid, f, 10 ** (level / 10))
    return 2 * power_law_integral(grid, linear)


def jitter_rms(frequency, l_dbc, carrier=F_OUT, start=BAND[0], stop=BAND[1]):
    """rms jitter in seconds of a carrier with single-sided phase noise L(f) in dBc/Hz."""
    if not carrier > 0:
        raise MeasureError(f"the carrier frequency must be positive, not {carrier!r}")
    return float(np.sqrt(phase_variance(frequency, l_dbc, start, stop)) / (2 * np.pi * carrier))


def band_grid(per_decade=GRID_PER_DECADE, start=BAND[0], stop=BAND[1]):
    decades = np.log10(stop / start)
    return np.logspace(np.log10(start), np.log10(stop), int(round(decades * per_decade)) + 1)


# impulse sensitivity of the ring

def phase_steps(rising, kicks, width, skip=1, window=3):
    """Phase of each kick in the ring's cycle and the phase step that it left, both in radians.

    rising lists the ring's rising crossings and kicks the centres of kicks of the given width.
    Around each kick a line with one common period is fitted through up to window crossings on
    either side, leaving out the first skip crossings after a kick, which the kick still moves.
    A step is positive when the crossings come earlier after the kick.
    """
    rising = np.asarray(rising, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if rising.ndim != 1 or rising.size < 4 or np.any(np.diff(rising) <= 0):
        raise MeasureError("the ring's crossings must rise and number 4 or more")
    if kicks.ndim != 1 or kicks.size == 0 or np.any(np.diff(kicks) <= 0) or not width > 0:
        raise MeasureError("kicks must rise and have a positive width")
    phases, steps = [], []
    for index, centre in enumerate(kicks):
        begin, end = centre - width / 2, centre + width / 2
        previous = kicks[index - 1] + width / 2 if index else -np.inf
        following = kicks[index + 1] - width / 2 if index + 1 < kicks.size else np.inf
        before = np.flatnonzero((rising > previous) & (rising < begin))
        if index:
            before = before[skip:]
        after = np.flatnonzero((rising > end) & (rising < following))[skip:]
        before, after = before[-window:], after[:window]
        if before.size < 2 or after.size < 2:
            raise MeasureError(f"kick {index} at {centre:.4g} s has {before.size} clean crossings "
                               f"before it and {after.size} after it, 2 are needed on each side")
        cycles = np.concatenate([before, after]).astype(float)
        moved = np.concatenate([np.zeros(before.size), np.ones(after.size)])
        design = np.column_stack([np.ones_like(cycles), cycles, moved])
        offset, period, shift = np.linalg.lstsq(design, rising[np.concatenate([before, after])],
                                                rcond=None)[0]
        last = rising[before[-1]]
        phases.append(float((2 * np.pi * (centre - last) / period) % (2 * np.pi)))
        steps.append(float(-2 * np.pi * shift / period))
    return np.array(phases), np.array(steps)


def isf_fit(phases, values, harmonics=ISF_HARMONICS):
    """Fourier coefficients [a0, a1, b1, a2, b2, ...] of a periodic function through the points."""
    x = np.asarray(phases, dtype=float)
    y = np.asarray(values, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MeasureError("ISF points must be finite and of equal length")
    if x.size < 2 * harmonics + 3:
        raise MeasureError(f"{x.size} ISF points for {harmonics} harmonics, {2 * harmonics + 3} are needed")
    wrapped = np.sort(x % (2 * np.pi))
    gaps = np.diff(np.concatenate([wrapped, [wrapped[0] + 2 * np.pi]]))
    if np.max(gaps) > np.pi / harmonics:
        raise MeasureError(f"the kicks leave a gap of {np.max(gaps):.2f} rad in the cycle")
    return np.linalg.lstsq(fourier_matrix(x, harmonics), y, rcond=None)[0]


def fourier_matrix(phases, harmonics):
    x = np.asarray(phases, dtype=float)
    columns = [np.ones_like(x)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * x), np.sin(k * x)]
    return np.column_stack(columns)


def isf_value(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return fourier_matrix(phases, harmonics) @ np.asarray(coefficients)


def ring_phase_noise(frequency, sensitivity, white, flicker, supply, nodes=RING_NODES):
    """L(f) of the free-running ring, linear (per Hz), by the impulse sensitivity of its nodes.

    sensitivity is dphi/dq (rad/C) of one node at the bias phases of the cycle, white[d, x] and
    flicker[d, x, f] are the single-sided channel noise (A^2/Hz) of each device d on that node,
    and supply[d] is the sensitivity of the ring's supply where the device's channel ends there
    (0 for a rail). With g = sensitivity - supply of a device,

        L(f) = nodes * sum_d ( <g^2 W_d> + <g sqrt(F_d(f))>^2 ) / (2 (2 pi f)^2)

    where < > averages over the cycle: white noise at every harmonic folds down through g^2, and
    slow (flicker) noise only through the mean of g weighted by how the noise follows the cycle.
    """
    f = np.asarray(frequency, dtype=float)
    g = np.asarray(sensitivity, dtype=float)[None, :] - np.asarray(supply, dtype=float)[:, None]
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if white.shape != g.shape or flicker.shape != g.shape + f.shape:
        raise MeasureError(f"noise tables of shape {white.shape} and {flicker.shape} do not fit "
                           f"{g.shape[0]} devices at {g.shape[1]} phases and {f.size} frequencies")
    if np.any(white < 0) or np.any(flicker < 0):
        raise MeasureError("noise densities must not be negative")
    folded = np.sum(np.mean(g ** 2 * white, axis=1))
    slow = np.sum(np.mean(g[:, :, None] * np.sqrt(flicker), axis=1) ** 2, axis=0)
    return nodes * (folded + slow) / (2 * (2 * np.pi * f) ** 2)


# sources outside the ring

def reference_dbc(frequency):
    close = 10 ** (REFERENCE_CLOSE_DBC / 10) - 10 ** (REFERENCE_FLOOR_DBC / 10)
    f = np.asarray(frequency, dtype=float)
    return dbc(close * (REFERENCE_CLOSE_HZ / f) ** 2 + 10 ** (REFERENCE_FLOOR_DBC / 10))


def filter_to_vctrl(frequency, r, c1, c2):
    """VCTRL per volt of noise in series with R, with the pump's output open."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return c1 / (c1 + c2 + s * r * c1 * c2)


def split_floor(frequency, density, band=FLOOR_BAND):
    """White floor (the median within band) and what lies over it (flicker), A^2/Hz."""
    f = np.asarray(frequency, dtype=float)
    s = np.asarray(density, dtype=float)
    inside = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"the spectrum needs two points or more from {band[0]:g} to {band[1]:g} Hz")
    floor = float(np.median(s[inside]))
    return floor, np.maximum(s - floor, 0.0)


def pump_setting(params, loop):
    """The trim and boost whose fitted gain is the loop's pump gain."""
    slope = lp.pump_slope(params["cp"])
    for boost in (False, True):
        for trim, scale in params["cp_scale"]:
            gain = slope * scale * (params["cp_boost"] if boost else 1.0)
            if abs(gain / loop.gcp - 1) < 1e-6:
                return int(trim), boost
    raise MeasureError(f"no trim of the fitted pump gives the loop's gain {loop.gcp:.4g} A/V")


def channel_code(params, f_target=F_OUT):
    code, _ = fit.code_at(params["dco"], f_target)
    code = int(round(code))
    table = np.asarray(params["dco"], dtype=float)
    return code, float(np.interp(code, table[:, 0], table[:, 1]))


# each source as L(f) in 1/Hz at the output

def detector_level(variance, slow, floor, loop):
    """Input-referred L(f) of track-and-hold and pump, in the DCO's phase.

    Each sample holds kT/C of variance var, white from one reference cycle to the next, so
    L = var / Kpd^2 T. The pump's white floor W only flows for the window, and its slow noise
    F(f) all the time: L = (F(f) + W T/T_cp) / (2 (Kpd g_cp)^2).
    """
    return (variance / loop.kpd ** 2 * loop.t_ref
            + (slow + floor * loop.t_ref / loop.window) / (2 * (loop.kpd * loop.gcp) ** 2))


def buffer_level(frequency, stages):
    """L(f) that the output buffer adds, and the edge jitter (s) of its white noise.

    stages lists (t, I, W, F(f)) of each stage: the node is charged by I at its crossing over the
    half swing in time t, with a channel noise of white floor W and slow part F(f). Its white noise
    moves the edge by var = (W/2) t / I^2, white from edge to edge, and its slow noise moves the
    delay by t i / I. So L = w^2 (sum var / f + sum t^2 F(f) / I^2 / 2).
    """
    edge = 0.0
    drift = np.zeros_like(frequency)
    for rise, current, floor, slow in stages:
        edge += floor / 2 * rise / current ** 2
        drift += rise ** 2 * slow / current ** 2
    return (2 * np.pi * F_OUT) ** 2 * (edge / F_OUT + drift / 2), np.sqrt(edge)


def supply_level(pushing, frequency):
    """Free-running L(f) that a white SUPPLY_NOISE_V on VDD gives through a pushing k taken as
    flat with frequency: L = k^2 S_v / (2 f^2)."""
    return pushing ** 2 * SUPPLY_NOISE_V ** 2 / (2 * frequency ** 2)


# the loop's shaping

def shaped_levels(loop, frequency, temperature, free):
    """L(f) of every source at the output, linear (per Hz), with the total of the IP's own.

    free holds each source before the loop: the ring, the buffer and the supply as free-running
    L(f), the detector's input-referred L(f), and the DAC's noise on VCTRL (V^2/Hz) as "vctrl".
    """
    # the DCO's own noise by E = 1/(1+G), the reference side by H = G/(1+G)
    error = np.abs(lp.error_transfer(loop, frequency)) ** 2
    tracking = np.abs(lp.jitter_transfer(loop, frequency)) ** 2
    # a VCTRL disturbance v gives the DCO the phase 2 pi K_fine v / (2 pi j f)
    vctrl_to_phase = (loop.kfine / frequency) ** 2
    resistor = (4 * BOLTZMANN * (temperature + 273.15) * loop.r
                * np.abs(filter_to_vctrl(frequency, loop.r, loop.c1, loop.c2)) ** 2)
    levels = {"ring": free["ring"] * error,
              "dac": free["vctrl"] * vctrl_to_phase / 2 * error,
              "resistor": resistor * vctrl_to_phase / 2 * error,
              "detector": free["detector"] * tracking,
              "buffer": free["buffer"],
              "reference": 10 ** (reference_dbc(frequency) / 10) * N_TOP ** 2 * tracking}
    levels["total"] = sum(levels[name] for name in SOURCES)
    levels["supply"] = free["supply"] * error
    return levels


def jitter_figures(frequency, table, ring, pushing):
    """Jitter from 10 kHz to 100 MHz by source (table in dBc/Hz), the ring's free-running phase
    noise at 1 MHz, and the supply's share beside the IP's own total."""
    figures = {"jitter_rms_ps": jitter_rms(frequency, table["total"]) * 1e12}
    for name in SOURCES:
        figures[f"jitter_{name}_ps"] = jitter_rms(frequency, table[name]) * 1e12
    figures["ring_pn_1mhz_dbc"] = float(dbc(loglog(1e6, frequency, ring)))

    supply = jitter_rms(frequency, table["supply"]) * 1e12
    figures["supply_pushing_at_channel_mhz_per_mv"] = pushing / 1e9
    figures[f"jitter_supply_{SUPPLY_NOISE_V * 1e9:g}nv_ps"] = supply
    room = JITTER_ROW_PS ** 2 - figures["jitter_rms_ps"] ** 2
    figures["supply_noise_allowed_nv_per_rthz"] = (
        SUPPLY_NOISE_V * 1e9 * np.sqrt(max(room, 0.0)) / supply if supply > 0 else float("inf"))
    return figures


# phase noise table

def write_table(path, frequency, table, corner):
    columns = list(COLUMNS)
    lines = [f"# L(f) in dBc/Hz by source at 6.25 GHz, corner {corner.name}; supply is "
             f"{SUPPLY_NOISE_V * 1e9:g} nV/rtHz white on VDD and not in the total; {NOTE}",
             "frequency_hz," + ",".join(f"{name}_dbc" for name in columns)]
    for index, f in enumerate(frequency):
        lines.append(f"{f:.6e}," + ",".join(f"{table[name][index]:.3f}" for name in columns))
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    try:
        lines = [(number, line) for number, line in
                 enumerate(Path(path).read_text(encoding="ascii").splitlines(), start=1)
                 if line.strip() and not line.startswith("#")]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read phase noise table ({error})") from error
    expected = ["frequency_hz"] + [f"{name}_dbc" for name in COLUMNS]
    if not lines or lines[0][1].split(",") != expected:
        raise MeasureError(f"{path}: the header must be {','.join(expected)}")
    # parse_row already rejects a value that is not finite
    data = np.array([measure.parse_row(path, number, line, len(expected), ",") for number, line in lines[1:]])
    if data.shape[0] < 2 or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: two rows or more at rising frequencies are needed")
    return {name.removesuffix("_dbc").removesuffix("_hz"): data[:, index]
            for index, name in enumerate(expected)}
