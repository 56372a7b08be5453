"""Tests of the lock-time measurement on traces with known answers."""

from pathlib import Path

import numpy as np
import pytest

from model.lock import LockError, lock_time, read_trace

CASES = Path(__file__).parent / "cases"
T_REF = 4e-9


def decay(amplitude, start=1e-6, tau=1e-6, stop=10e-6):
    time = np.arange(0.0, stop, T_REF)
    error = np.where(time < start, amplitude, amplitude * np.exp(-(time - start) / tau))
    return time, error


@pytest.mark.parametrize("sign", [1, -1])
def test_decay_crosses_at_known_time(sign):
    time, error = decay(sign * 50e-12)
    expected = 1e-6 * np.log(5.0)
    assert lock_time(time, error, 1e-6) == pytest.approx(expected, abs=T_REF)


def test_tolerance_moves_the_answer():
    time, error = decay(50e-12)
    assert lock_time(time, error, 1e-6, tolerance_s=20e-12) == pytest.approx(
        1e-6 * np.log(2.5), abs=T_REF)


def test_start_is_subtracted():
    time, error = decay(50e-12)
    assert lock_time(time, error, 0.5e-6) == pytest.approx(0.5e-6 + 1e-6 * np.log(5.0), abs=T_REF)


def test_last_excursion_counts_not_the_first_entry():
    time = np.arange(0.0, 6e-6, T_REF)
    error = np.full(time.shape, 30e-12)
    error[(time >= 1e-6) & (time < 1.2e-6)] = 0.0
    error[(time >= 2e-6) & (time < 3e-6)] = -15e-12
    error[time >= 3e-6] = 5e-12
    assert lock_time(time, error, 0.0) == pytest.approx(3e-6, abs=T_REF)


def test_inside_from_the_start_gives_the_first_sample():
    time = np.arange(0.0, 2e-6, T_REF)
    assert lock_time(time, np.full(time.shape, 3e-12), 0.1e-6) == pytest.approx(0.0, abs=T_REF)


@pytest.mark.parametrize("error", [
    lambda t: np.full(t.shape, 20e-12),
    lambda t: 50e-12 * np.sin(2 * np.pi * t / 0.3e-6),
    lambda t: np.where(t < t[-1], 0.0, 12e-12),
])
def test_trace_that_ends_outside_raises(error):
    time = np.arange(0.0, 5e-6, T_REF)
    with pytest.raises(LockError):
        lock_time(time, error(time), 0.0)


def test_settled_too_briefly_raises():
    time, error = decay(50e-12, stop=3.0e-6)
    assert lock_time(time, error, 1e-6) > 0
    with pytest.raises(LockError):
        lock_time(time, error, 1e-6, hold_s=1e-6)


@pytest.mark.parametrize("time,error,start", [
    ([], [], 0.0),
    ([0.0], [0.0], 0.0),
    ([0.0, 1e-9, 2e-9], [0.0, 0.0], 0.0),
    ([0.0, 1e-9, 2e-9], [0.0, np.nan, 0.0], 0.0),
    ([0.0, 2e-9, 1e-9], [0.0, 0.0, 0.0], 0.0),
    ([0.0, 1e-9, 2e-9], [0.0, 0.0, 0.0], 5e-9),
    ([0.0, 1e-9, 2e-9], [0.0, 0.0, 0.0], np.nan),
    ([[0.0, 1e-9]], [[0.0, 0.0]], 0.0),
])
def test_bad_input_raises(time, error, start):
    with pytest.raises(LockError):
        lock_time(time, error, start)


def test_read_trace():
    time, error = read_trace(CASES / "lock_trace_good.txt")
    assert time.tolist() == [0.0, 4e-9, 8e-9, 12e-9]
    assert error.tolist() == [50e-12, 20e-12, 5e-12, -2e-12]
    assert lock_time(time, error, 0.0) == pytest.approx(8e-9)


@pytest.mark.parametrize("name", ["lock_trace_empty.txt", "lock_trace_garbled.txt",
                                  "lock_trace_header.txt", "lock_trace_short_row.txt",
                                  "lock_trace_missing.txt"])
def test_bad_trace_file_raises(name):
    with pytest.raises(LockError):
        read_trace(CASES / name)
