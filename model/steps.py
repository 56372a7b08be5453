"""DAC steps in frequency: the DC sweep of every code, the ring's f(I) and the largest step."""

import numpy as np
from scipy.interpolate import PchipInterpolator

from model.measure import MeasureError

CODES = 1024
CODE_COLUMN = "v(code)"
CURRENT_COLUMN = "mirror_out"


def read_sweep(path, codes=CODES):
    """Mirror output current (A) at codes 0 to codes - 1 from an ngspice wrdata file of the DC sweep."""
    try:
        with open(path, encoding="ascii") as handle:
            rows = [line.split() for line in handle.read().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read sweep file ({error})") from error
    if not rows:
        raise MeasureError(f"{path}: empty sweep file")

    names = [name.lower() for name in rows[0]]
    for name in (CODE_COLUMN, CURRENT_COLUMN):
        if name not in names:
            raise MeasureError(f"{path}: no column {name!r} in the header")
    try:
        table = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: not a number ({error})") from None
    if table.ndim != 2 or table.shape[0] != codes or table.shape[1] != len(names):
        raise MeasureError(f"{path}: expected {codes} rows of {len(names)} fields")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: value is not finite")

    code = table[:, names.index(CODE_COLUMN)]
    if np.max(np.abs(code - np.arange(codes))) > 1e-6:
        raise MeasureError(f"{path}: the rows are not the codes 0 to {codes - 1} in order")
    current = table[:, names.index(CURRENT_COLUMN)]
    if np.any(current <= 0):
        raise MeasureError(f"{path}: mirror output current is not positive at every code")
    return current


def frequency_of_current(current, frequency):
    """f(I) through the measured points, monotone cubic inside and straight beyond the ends."""
    current = np.asarray(current, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if current.ndim != 1 or current.shape != frequency.shape or current.size < 3:
        raise MeasureError("f(I) needs at least 3 points of current and frequency of one shape")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(frequency))):
        raise MeasureError("f(I) point is not finite")
    if np.any(np.diff(current) <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("f(I) points do not rise together, so no map can be drawn through them")

    inner = PchipInterpolator(current, frequency, extrapolate=False)
    slope_low = inner.derivative()(current[0])
    slope_high = inner.derivative()(current[-1])

    def mapped(values):
        values = np.asarray(values, dtype=float)
        flat = np.atleast_1d(values)
        result = inner(np.clip(flat, current[0], current[-1]))
        below = flat < current[0]
        above = flat > current[-1]
        result[below] = frequency[0] + slope_low * (flat[below] - current[0])
        result[above] = frequency[-1] + slope_high * (flat[above] - current[-1])
        return result.reshape(values.shape)

    return mapped


def largest_step(frequency):
    """Largest |f(c+1) - f(c)| over consecutive codes, as (signed step, code c)."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2:
        raise MeasureError("steps need the frequency at 2 codes or more")
    if not np.all(np.isfinite(frequency)):
        raise MeasureError("frequency is not finite at every code")
    steps = np.diff(frequency)
    code = int(np.argmax(np.abs(steps)))
    return float(steps[code]), code


def worst_seed(frequencies):
    """The largest step over every seed, as (seed, code, signed step), from {seed: frequency}."""
    if not frequencies:
        raise MeasureError("no seeds to take the steps of")
    worst = None
    for seed, frequency in frequencies.items():
        step, code = largest_step(frequency)
        if worst is None or abs(step) > abs(worst[2]):
            worst = (seed, code, step)
    return worst


def band_steps(frequencies, low, high):
    """Largest forward and largest backward step over every seed among the steps that reach
    into the band [low, high], as ((seed, code, step), (seed, code, step)).

    A step reaches into the band when the span from f(c) to f(c+1) overlaps it, so a gap
    that a channel could fall into counts even where one end lies outside.
    """
    if not frequencies:
        raise MeasureError("no seeds to take the steps of")
    if not low < high:
        raise MeasureError(f"band from {low} to {high} is empty")
    forward = backward = None
    for seed, frequency in frequencies.items():
        frequency = np.asarray(frequency, dtype=float)
        largest_step(frequency)  # the same checks of the input
        steps = np.diff(frequency)
        reach = ((np.minimum(frequency[:-1], frequency[1:]) <= high)
                 & (np.maximum(frequency[:-1], frequency[1:]) >= low))
        for code in np.flatnonzero(reach):
            step = float(steps[code])
            if step > 0 and (forward is None or step > forward[2]):
                forward = (seed, int(code), step)
            if step < 0 and (backward is None or step < backward[2]):
                backward = (seed, int(code), step)
    if forward is None:
        raise MeasureError("no rising step reaches into the band")
    return forward, backward


def three_sigma_ends(nominal_low, nominal_high, seeds_low, seeds_high):
    """f(0) three standard deviations of the seeds above its nominal, and f(1023) three below."""
    seeds_low, seeds_high = np.asarray(seeds_low, float), np.asarray(seeds_high, float)
    if seeds_low.size < 2 or seeds_low.size != seeds_high.size:
        raise MeasureError(f"three sigma needs two seeds or more at both ends, not "
                           f"{seeds_low.size} and {seeds_high.size}")
    values = np.concatenate([seeds_low, seeds_high, [nominal_low, nominal_high]])
    if not np.all(np.isfinite(values)):
        raise MeasureError("a frequency at the range's ends is not finite")
    low, high = np.std(seeds_low, ddof=1), np.std(seeds_high, ddof=1)
    return nominal_low + 3 * low, nominal_high - 3 * high, low, high


def pushing(f_above, f_below, step_v):
    """Supply pushing in Hz/V from runs step_v above and below the supply, with its sign."""
    if not step_v > 0:
        raise MeasureError(f"the supply step must be positive, not {step_v!r}")
    if not (np.isfinite(f_above) and np.isfinite(f_below)):
        raise MeasureError("a frequency of the supply runs is not finite")
    return (f_above - f_below) / (2 * step_v)
