#!/usr/bin/env python3
"""Random jitter estimate at 6.25 GHz from simulated sensitivities and device noise, shaped by the loop."""

import argparse
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deck  # noqa: E402
from benches import noise_sources as sources  # noqa: E402
from benches.preset import free_run  # noqa: E402
from model import fit, measure, steps  # noqa: E402
from model import loop as lp  # noqa: E402
from model.measure import MeasureError  # noqa: E402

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


# the sources, each as L(f) in 1/Hz at the output

def ring_cycle(signals, kicks):
    """The last whole cycle before the first kick: start, period, and the ring's nets over it."""
    t = signals["time"]
    differential = signals["ring.P0"] - signals["ring.N0"]
    rising = measure.crossings(t, differential, 0.0, 1)
    clean = rising[rising < kicks[0] - sources.KICK_WIDTH]
    if clean.size < 3:
        raise MeasureError("fewer than three ring cycles before the first kick")
    start, period = float(clean[-2]), float(clean[-1] - clean[-2])
    falling = measure.crossings(t, differential, 0.0, -1)
    falling = falling[(falling > start) & (falling < start + period)]
    if falling.size != 1:
        raise MeasureError(f"{falling.size} falling crossings of P0 - N0 in the bias cycle, not one")
    cycle = (t >= start) & (t <= start + period)
    return {"rising": rising, "start": start, "period": period,
            "supply": float(np.mean(signals["ring.VRING"][cycle])),
            # the detector samples P0 and N0 where they cross
            "common": float(np.interp(falling[0], t, signals["ring.P0"]))}


def ring_source(corner, runs, signals, kicks, cycle, supply_sensitivity, frequency, notes):
    """Free-running L(f) of the ring: ISF of P0 from the kicks, device noise at the bias points."""
    phases, steps = phase_steps(cycle["rising"], kicks, sources.KICK_WIDTH)
    coefficients = isf_fit(phases, steps / sources.KICK_CHARGE)
    notes += [f"kick_charge_c {sources.KICK_CHARGE:.3e}"]
    notes += [f"kick {x:.4f} {step:.6e}" for x, step in zip(phases, steps)]
    notes += [f"isf_coefficient_rad_per_c {value:.6e}" for value in coefficients]

    bias_phase = 2 * np.pi * np.arange(sources.BIAS_POINTS) / sources.BIAS_POINTS
    bias_time = cycle["start"] + bias_phase / (2 * np.pi) * cycle["period"]
    ports = [key.split(".", 1)[1] for key in signals if key.startswith("ring.")]
    bias = {port: np.interp(bias_time, signals["time"], signals[f"ring.{port}"]) for port in ports}
    devices, spectra = sources.ring_noise(corner, runs, bias)

    white = np.empty((len(devices), len(spectra)))
    flicker = np.empty((len(devices), len(spectra), frequency.size))
    for d, (name, _) in enumerate(devices):
        vector = sources.noise_vector("xring", name)
        for x, table in enumerate(spectra):
            total, slow = table[vector] ** 2, table[vector + "_1overf"] ** 2
            white[d, x] = float(np.median(total - slow))
            flicker[d, x] = loglog(frequency, table["frequency"], slow)
    legs = [supply_sensitivity if other == "VRING" else 0.0 for _, other in devices]
    free = ring_phase_noise(frequency, isf_value(coefficients, bias_phase), white, flicker, legs)
    notes += [f"ring_free_dbc {f:.0e} {level:.2f}" for f, level in zip(frequency[::GRID_PER_DECADE],
                                                                         dbc(free[::GRID_PER_DECADE]))]
    return free


def supply_source(corner, runs, code, cycle, params, loop, notes):
    """VCTRL-referred noise (V^2/Hz) of DAC, mirror, bias and gm, and the supply's sensitivity.

    The current into VRING is referred to VCTRL through the gain from VCTRL, so the measured fine
    gain turns it into frequency without a hand value for the ring's gain.
    """
    spectra, gain, contributions = sources.supply_noise(corner, runs, code, cycle["supply"],
                                                        params["vmid_v"])
    if gain.real <= 0:
        raise MeasureError(f"VCTRL does not raise the current into the ring's supply ({gain:.4g} A/V)")
    sensitivity = 2 * np.pi * loop.kfine / gain.real
    notes += [f"supply_gain_a_per_v {gain.real:.6e}",
              f"supply_sensitivity_rad_per_c {sensitivity:.6e}"]
    notes += [f"supply_share {block} {share:.4f}"
              for block, share in sources.block_shares(contributions).items()]
    return spectra, sensitivity


def vdd_source(corner, runs, code, params, frequency, notes):
    """Free-running L(f) that a white SUPPLY_NOISE_V on VDD gives through the DCO's pushing.

    The pushing is measured at the channel's code with VCTRL held at VMID, 10 mV either side of
    the corner's supply, and taken as flat with frequency: L = k^2 S_v / (2 f^2).
    """
    moved = {}
    for sign in (+1, -1):
        run = free_run(replace(corner, directory=runs), f"vdd_{'high' if sign > 0 else 'low'}",
                       deck.Controls(code=code), vctrl=params["vmid_v"],
                       vdd_offset=sign * SUPPLY_STEP_V, stop=2.0e-9, settle=0.6e-9)
        moved[sign] = run["f"]
    pushing = steps.pushing(moved[+1], moved[-1], SUPPLY_STEP_V)
    notes += [f"supply_pushing_hz_per_v {pushing:.6e}",
              f"supply_noise_v_per_rthz {SUPPLY_NOISE_V:.3e}"]
    return pushing, pushing ** 2 * SUPPLY_NOISE_V ** 2 / (2 * frequency ** 2)


def detector_source(corner, runs, params, loop, cycle, frequency, notes):
    """Input-referred L(f) of track-and-hold and pump, in the DCO's phase.

    Each sample holds kT/C, white from one reference cycle to the next, so L = var/Kpd^2 T.
    The pump's white floor W only flows for the window, and its slow noise F(f) all the time:
    L = (F(f) + W T/T_cp) / (2 (Kpd g_cp)^2).
    """
    trim, boost = pump_setting(params, loop)
    held = sources.sampler_noise(corner, runs, params, cycle["common"], trim, boost)
    variance = power_law_integral(held["frequency"], held["onoise_spectrum"] ** 2)
    pump = sources.pump_noise(corner, runs, params, cycle["common"], trim, boost)
    floor, slow = split_floor(pump["frequency"], pump["onoise_spectrum"] ** 2)
    slow = loglog(frequency, pump["frequency"], slow)
    notes += [f"pump_trim {trim} boost {int(boost)}",
              f"sampled_common_mode_v {cycle['common']:.6f}",
              f"held_noise_v_rms {np.sqrt(variance):.6e}",
              f"pump_floor_a2_per_hz {floor:.6e}"]
    return (variance / loop.kpd ** 2 * loop.t_ref
            + (slow + floor * loop.t_ref / loop.window) / (2 * (loop.kpd * loop.gcp) ** 2))


def buffer_source(corner, runs, signals, kicks, cycle, frequency, notes):
    """L(f) that the output buffer adds.

    A stage whose node is charged by I at its crossing, with channel noise S over the half swing
    (time t), moves its edge by var = (S_white/2) t / I^2, white from edge to edge, and its slow
    noise moves the delay by t i / I. So L = w^2 (sum var / f + sum t^2 F(f) / I^2 / 2).
    """
    stages = sources.buffer_points(signals, kicks[0] - sources.KICK_WIDTH, cycle["period"])
    currents, spectra = sources.buffer_noise(corner, runs, stages)
    edge = 0.0
    drift = np.zeros_like(frequency)
    for stage, current, table in zip(stages, currents, spectra):
        if not current > 0:
            raise MeasureError(f"no current charges buffer node {stage['node']} at its crossing")
        rise = stage["swing"] / (2 * stage["slew"])
        floor, slow = split_floor(table["frequency"], table["onoise_spectrum"] ** 2)
        edge += floor / 2 * rise / current ** 2
        drift += rise ** 2 * loglog(frequency, table["frequency"], slow) / current ** 2
        notes.append(f"buffer_stage {stage['node']} half_swing_s {rise:.4e} current_a {current:.4e} "
                     f"floor_a2_per_hz {floor:.4e}")
    notes.append(f"buffer_edge_jitter_s {np.sqrt(edge):.4e}")
    return (2 * np.pi * F_OUT) ** 2 * (edge / F_OUT + drift / 2)


# the estimate

def estimate(corner, params, loop, folder):
    """Jitter from 10 kHz to 100 MHz at 6.25 GHz by source, and the ring's phase noise at 1 MHz.

    Writes phase_noise.csv (L by source against offset) and noise_sources.txt (the measured
    sensitivities and noise) into folder. Every figure is an estimate, never a simulated jitter.
    """
    folder = Path(folder)
    runs = folder / "noise"
    runs.mkdir(parents=True, exist_ok=True)
    print(f"noise: {NOTE}")
    frequency = band_grid()
    code, f_expected = channel_code(params)
    notes = [f"# vioclk noise sources, {NOTE}",
             f"# corner {corner.name}, {corner.vdd:g} V, {corner.temp:g} C",
             f"dac_code {code}"]

    signals, kicks = sources.ring_transient(corner, runs, code, 1 / f_expected)
    cycle = ring_cycle(signals, kicks)
    notes += [f"ring_frequency_hz {1 / cycle['period']:.6e}", f"ring_supply_v {cycle['supply']:.6f}"]
    supply, supply_sensitivity = supply_source(corner, runs, code, cycle, params, loop, notes)
    ring = ring_source(corner, runs, signals, kicks, cycle, supply_sensitivity, frequency, notes)
    detector = detector_source(corner, runs, params, loop, cycle, frequency, notes)
    buffer = buffer_source(corner, runs, signals, kicks, cycle, frequency, notes)
    pushing, vdd = vdd_source(corner, runs, code, params, frequency, notes)

    # shaping: the DCO's own noise by E = 1/(1+G), the reference side by H = G/(1+G)
    error = np.abs(lp.error_transfer(loop, frequency)) ** 2
    tracking = np.abs(lp.jitter_transfer(loop, frequency)) ** 2
    # a VCTRL disturbance v gives the DCO the phase 2 pi K_fine v / (2 pi j f)
    vctrl_to_phase = (loop.kfine / frequency) ** 2
    resistor = (4 * BOLTZMANN * (corner.temp + 273.15) * loop.r
                * np.abs(filter_to_vctrl(frequency, loop.r, loop.c1, loop.c2)) ** 2)
    vctrl = loglog(frequency, supply["frequency"], supply["inoise_spectrum"] ** 2)
    levels = {"ring": ring * error,
              "dac": vctrl * vctrl_to_phase / 2 * error,
              "resistor": resistor * vctrl_to_phase / 2 * error,
              "detector": detector * tracking,
              "buffer": buffer,
              "reference": 10 ** (reference_dbc(frequency) / 10) * N_TOP ** 2 * tracking}
    levels["total"] = sum(levels[name] for name in SOURCES)
    levels["supply"] = vdd * error
    table = {name: dbc(value) for name, value in levels.items()}

    write_table(folder / "phase_noise.csv", frequency, table, corner)
    (folder / "noise_sources.txt").write_text("\n".join(notes) + "\n")
    figures = {"jitter_rms_ps": jitter_rms(frequency, table["total"]) * 1e12}
    for name in SOURCES:
        figures[f"jitter_{name}_ps"] = jitter_rms(frequency, table[name]) * 1e12
    figures["ring_pn_1mhz_dbc"] = float(dbc(loglog(1e6, frequency, ring)))

    # the supply's share, beside the IP's own total
    supply = jitter_rms(frequency, table["supply"]) * 1e12
    figures["supply_pushing_at_channel_mhz_per_mv"] = pushing / 1e9
    figures[f"jitter_supply_{SUPPLY_NOISE_V * 1e9:g}nv_ps"] = supply
    room = JITTER_ROW_PS ** 2 - figures["jitter_rms_ps"] ** 2
    figures["supply_noise_allowed_nv_per_rthz"] = (
        SUPPLY_NOISE_V * 1e9 * np.sqrt(max(room, 0.0)) / supply if supply > 0 else float("inf"))
    return figures


# phase noise table and plot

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


def plot(table_path, png_path, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = read_table(table_path)
    f = table["frequency"]
    figure, axis = plt.subplots(figsize=(6, 3.8), dpi=100)
    for index, name in enumerate(SOURCES):
        label = f"{name}, {jitter_rms(f, table[name]) * 1e12:.2f} ps"
        axis.semilogx(f, table[name], lw=1.2, color=f"C{index}", label=label)
    axis.semilogx(f, table["total"], lw=2, color="k",
                  label=f"total, {jitter_rms(f, table['total']) * 1e12:.2f} ps rms")
    axis.semilogx(f, table["supply"], lw=1.2, ls="--", color="0.5",
                  label=f"VDD {SUPPLY_NOISE_V * 1e9:g} nV/rtHz (not in total), "
                        f"{jitter_rms(f, table['supply']) * 1e12:.2f} ps")
    axis.set_xlabel("offset from 6.25 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_ylim(max(np.min(table["total"]) - 40, -180), np.max(table["total"]) + 10)
    axis.set_title(f"Phase noise by source, estimate (model, {run})", fontsize=9)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=7, loc="lower left", ncol=2)
    figure.tight_layout()
    figure.savefig(png_path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws phase noise by source from a model bench table.")
    parser.add_argument("table", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--run", required=True, help="the run that made the table, for the title")
    args = parser.parse_args(argv)
    try:
        plot(args.table, args.png, args.run)
    except MeasureError as error:
        print(f"noise plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
