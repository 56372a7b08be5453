"""Settling of a phase-error history: its final phase from a fit of the tail, and the gap
between two histories of the same step."""

import numpy as np
from scipy.optimize import curve_fit

TAIL_FROM = 0.4


class CompareError(ValueError):
    """Histories that give no figure."""


def _history(values, name, least=2):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise CompareError(f"{name} needs {least} samples or more, not {values.size}")
    if not np.all(np.isfinite(values)):
        raise CompareError(f"{name} holds a value that is not finite")
    return values


def _decay(k, final, amplitude, rate):
    return final + amplitude * np.exp(-rate * k)


def tail_fit(errors, start_fraction=TAIL_FROM):
    """Final value, the distance of the last sample from it, and the decay in samples, from a
    fit of final + a exp(-k / tau) to the samples after start_fraction of the history."""
    errors = _history(errors, "the history", least=8)
    first = int(start_fraction * errors.size)
    tail = errors[first:]
    if tail.size < 6:
        raise CompareError(f"{tail.size} samples in the tail, 6 or more are needed")
    k = np.arange(tail.size, dtype=float)
    scale = max(float(np.ptp(errors)), 1e-18)

    # start from the last sample and a decay over a third of the tail
    guess = (tail[-1] / scale, (tail[0] - tail[-1]) / scale, 3.0 / tail.size)
    try:
        (final, amplitude, rate), _ = curve_fit(_decay, k, tail / scale, p0=guess, maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise CompareError(f"the tail does not fit a decay: {error}") from error
    if not (np.isfinite(final) and np.isfinite(rate)) or rate <= 0:
        # a tail with no decay left in it has settled at its mean
        if np.ptp(tail) > 1e-3 * scale:
            raise CompareError("the tail neither settles nor decays")
        final, rate = float(np.mean(tail)) / scale, np.inf
    final *= scale
    return final, abs(errors[-1] - final), (1 / rate if np.isfinite(rate) else 0.0)


def largest_gap_pct(measured, predicted, initial):
    """Largest |measured - predicted| over the whole history, as a percentage of |initial|."""
    measured = _history(measured, "the measured history")
    predicted = _history(predicted, "the predicted history")
    if measured.size != predicted.size:
        raise CompareError(f"the histories differ in length ({measured.size} and {predicted.size})")
    if not (np.isfinite(initial) and abs(initial) > 0):
        raise CompareError("the initial error must be finite and not zero")
    return 100 * float(np.max(np.abs(measured - predicted))) / abs(initial)
