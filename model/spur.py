"""Reference sidebands from a ripple or a phase deviation over whole reference periods."""

import numpy as np

from model.measure import MeasureError, read_wrdata

# uniform grid for a ripple trace, far above the highest harmonic we fit
POINTS_PER_PERIOD = 2000
MIN_SAMPLES_PER_PERIOD = 20


def harmonic_fit(t, x, start, periods, f_ref, count, order=5):
    """Amplitudes of x at k * f_ref for k = 1..count over whole periods from start.

    The harmonics are fitted together with a polynomial of the given order in time, so that a
    slow settling trend is taken out without leaking into them. Samples may be spaced unevenly
    but must cover the window evenly (a waveform resampled on a grid, or crossing times).
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape:
        raise MeasureError(f"time and signal differ in shape ({t.shape} and {x.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise MeasureError("time or signal is not finite")
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"the window must be a whole number of periods, not {periods}")
    if count < 1 or order < 0:
        raise MeasureError(f"need at least one harmonic and a trend order of 0 or more")

    stop = start + periods / f_ref
    inside = (t >= start) & (t < stop)
    needed = max(MIN_SAMPLES_PER_PERIOD * periods, 2 * count + order + 1)
    if np.count_nonzero(inside) < needed:
        raise MeasureError(f"{np.count_nonzero(inside)} samples from {start:g} to {stop:g} s, "
                           f"at least {needed} are needed")
    t, x = t[inside], x[inside]
    if np.ptp(x) == 0:
        raise MeasureError("the signal is flat over the window, so no ripple was recorded")

    # trend columns on a scaled time axis, then a cosine and a sine for each harmonic
    scaled = 2 * (t - start) / (stop - start) - 1
    columns = [scaled ** power for power in range(order + 1)]
    for k in range(1, count + 1):
        angle = 2 * np.pi * k * f_ref * (t - start)
        columns += [np.cos(angle), np.sin(angle)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), x, rcond=None)
    return np.hypot(coefficients[order + 1::2], coefficients[order + 2::2])


def ripple_harmonics(t, x, start, periods, f_ref, count, order=5):
    """harmonic_fit of a simulator waveform, resampled on an even grid first."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    stop = start + periods / f_ref
    if t.size < 2 or t[0] > start or t[-1] < stop:
        raise MeasureError(f"the waveform does not cover {start:g} to {stop:g} s")
    inside = np.count_nonzero((t >= start) & (t <= stop))
    if inside < MIN_SAMPLES_PER_PERIOD * periods:
        raise MeasureError(f"{inside} simulator points in {periods} periods, too few to resample")
    points = int(POINTS_PER_PERIOD * periods)
    grid = start + (np.arange(points) + 0.5) * (stop - start) / points
    return harmonic_fit(grid, np.interp(grid, t, x), start, periods, f_ref, count, order)


def fm_sidebands(deviation_hz, f_ref):
    """Sidebands in dBc of a frequency deviation of these amplitudes at k * f_ref."""
    deviation = np.asarray(deviation_hz, dtype=float)
    k = np.arange(1, deviation.size + 1)
    return 20 * np.log10(np.abs(deviation) / (2 * k * f_ref))


def pm_sidebands(phase_rad):
    """Sidebands in dBc of a phase deviation of these amplitudes (radians) at k * f_ref."""
    return 20 * np.log10(np.abs(np.asarray(phase_rad, dtype=float)) / 2)


def worst(sidebands):
    """(harmonic number, dBc) of the largest sideband."""
    sidebands = np.asarray(sidebands, dtype=float)
    if sidebands.size == 0 or np.any(np.isnan(sidebands)):
        raise MeasureError("no sidebands to pick the worst of")
    index = int(np.argmax(sidebands))
    return index + 1, float(sidebands[index])


def crossing_phase(times, f_carrier):
    """Phase deviation (radians) at each of a run of consecutive crossings of a carrier.

    The crossings must be one a carrier cycle. The deviation is taken from an ideal carrier
    through the first crossing, so a frequency offset shows as a ramp for the trend to remove.
    """
    times = np.asarray(times, dtype=float)
    if times.size < 3:
        raise MeasureError(f"{times.size} crossings, at least 3 are needed")
    spacing = np.diff(times)
    if np.any(spacing <= 0):
        raise MeasureError("crossing times do not increase")
    period = 1 / f_carrier
    if np.any(np.abs(spacing - period) > 0.25 * period):
        raise MeasureError("a crossing is missing or doubled: a spacing differs from the carrier "
                           "period by more than a quarter")
    ideal = times[0] + period * np.arange(times.size)
    return -2 * np.pi * f_carrier * (times - ideal)


def read_trace(path, columns):
    """The named columns of a wrdata file, as a dict with time; fails on a missing column."""
    wave = read_wrdata(path)
    missing = [name for name in columns if name.lower() not in wave]
    if missing:
        raise MeasureError(f"{path}: no column " + ", ".join(missing))
    return {"time": wave["time"], **{name: wave[name.lower()] for name in columns}}
