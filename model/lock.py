"""Lock time from the model's phase error at each sampling instant."""

import math
from dataclasses import dataclass

import numpy as np

# the sequencer's code for LOCKED
LOCKED_STATE = 5


class LockError(ValueError):
    """A phase-error trace or state history that gives no lock time."""


@dataclass(frozen=True)
class StateHistory:
    """What the logic did in one run: its state entries, flags and the state it ended in."""
    search_entries: int
    locked_entries: int
    locked_at_s: float
    end_s: float
    final_state: int
    lost_events: int
    harmonic_events: int

    def __post_init__(self):
        counts = (self.search_entries, self.locked_entries, self.final_state, self.lost_events,
                  self.harmonic_events)
        if not all(isinstance(count, int) and count >= 0 for count in counts):
            raise LockError(f"state counts must be whole numbers of zero or more: {counts}")
        if not (math.isfinite(self.locked_at_s) and math.isfinite(self.end_s) and self.end_s > 0):
            raise LockError(f"the LOCKED entry at {self.locked_at_s} s and the end at {self.end_s} s "
                            "must be finite, the end positive")
        if self.locked_entries and not 0 <= self.locked_at_s <= self.end_s:
            raise LockError(f"LOCKED entered at {self.locked_at_s} s, outside the run of "
                            f"{self.end_s} s")


def held_lock_reason(history, hold_s):
    """Why a cold lock does not count as held, or an empty string: the run must enter SEARCH
    once and LOCKED once, raise neither flag, and stay in LOCKED from that entry to its end for
    at least hold_s."""
    if not (math.isfinite(hold_s) and hold_s > 0):
        raise LockError(f"the hold must be finite and positive, not {hold_s}")
    reasons = []
    if history.search_entries != 1:
        reasons.append(f"SEARCH entered {history.search_entries} times")
    if history.locked_entries != 1:
        reasons.append(f"LOCKED entered {history.locked_entries} times")
    if history.lost_events:
        reasons.append("lost flag raised")
    if history.harmonic_events:
        reasons.append("harmonic flag raised")
    if history.final_state != LOCKED_STATE:
        reasons.append(f"state {history.final_state} at the end, not LOCKED")
    elif history.locked_entries == 1 and history.end_s - history.locked_at_s < hold_s:
        reasons.append(f"in LOCKED for {(history.end_s - history.locked_at_s) * 1e6:.3f} us at "
                       f"the end, {hold_s * 1e6:.3f} us needed")
    return ", ".join(reasons)


def read_trace(path):
    """Reads the `time_s phase_error_s` trace that the logic testbench writes, one sample a line."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise LockError(f"{path}: cannot read the trace ({error})") from error
    if not lines or lines[0].split() != ["time_s", "phase_error_s"]:
        raise LockError(f"{path}: the header is not 'time_s phase_error_s'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 2:
            raise LockError(f"{path}:{number}: {len(fields)} fields, 2 expected")
        try:
            rows.append([float(fields[0]), float(fields[1])])
        except ValueError:
            raise LockError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise LockError(f"{path}: {len(rows)} samples, at least 2 are needed")
    table = np.array(rows)
    return table[:, 0], table[:, 1]


def lock_time(time_s, phase_error_s, start_s, tolerance_s=10e-12, hold_s=0.0):
    """Time from start_s to the first sample after which |phase error| stays within tolerance_s.

    The error is only defined at the sampling instants, so lock is the first sample of the
    final run inside the tolerance. That run must reach the end of the trace and last at least
    hold_s; a trace that ends outside the tolerance raises LockError.
    """
    time_s = np.asarray(time_s, dtype=float)
    error = np.asarray(phase_error_s, dtype=float)
    if time_s.ndim != 1 or time_s.shape != error.shape:
        raise LockError(f"time and phase error differ in shape ({time_s.shape} and {error.shape})")
    if time_s.size < 2:
        raise LockError(f"{time_s.size} samples, at least 2 are needed")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(error))):
        raise LockError("the trace holds a value that is not finite")
    if np.any(np.diff(time_s) <= 0):
        raise LockError("time does not increase")
    if not (np.isfinite(start_s) and np.isfinite(tolerance_s) and tolerance_s > 0):
        raise LockError("start and tolerance must be finite, and the tolerance positive")

    after = time_s >= start_s
    if np.count_nonzero(after) < 2:
        raise LockError(f"fewer than 2 samples after the start at {start_s:.6g} s")
    time_s, error = time_s[after], error[after]

    outside = np.flatnonzero(np.abs(error) > tolerance_s)
    if outside.size and outside[-1] == error.size - 1:
        raise LockError(f"the phase error ends at {error[-1] * 1e12:.2f} ps, outside "
                        f"{tolerance_s * 1e12:.2f} ps")
    first = outside[-1] + 1 if outside.size else 0
    if time_s[-1] - time_s[first] < hold_s:
        raise LockError(f"inside the tolerance for only {(time_s[-1] - time_s[first]) * 1e6:.3f} us "
                        f"at the end, {hold_s * 1e6:.3f} us needed")
    return time_s[first] - start_s


def lock_times(time_s, phase_error_s, starts_s, tolerance_s=10e-12, hold_s=0.0):
    """lock_time after each of several starts, each judged on the trace from its start to the
    next start, or to the end for the last."""
    time_s = np.asarray(time_s, dtype=float)
    error = np.asarray(phase_error_s, dtype=float)
    starts = np.asarray(starts_s, dtype=float)
    if time_s.ndim != 1 or time_s.shape != error.shape:
        raise LockError(f"time and phase error differ in shape ({time_s.shape} and {error.shape})")
    if starts.ndim != 1 or starts.size == 0:
        raise LockError("no start times")
    if not np.all(np.isfinite(starts)) or np.any(np.diff(starts) <= 0):
        raise LockError(f"the start times must be finite and rise ({starts.tolist()})")

    times = []
    for start, stop in zip(starts, np.append(starts[1:], np.inf)):
        before_stop = time_s < stop
        try:
            times.append(lock_time(time_s[before_stop], error[before_stop], start, tolerance_s,
                                   hold_s))
        except LockError as failure:
            raise LockError(f"after the start at {start * 1e6:.3f} us: {failure}") from None
    return times
