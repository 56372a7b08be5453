"""Tests of the tail fit and the history gap on signals with known answers."""

import numpy as np
import pytest

from model.compare import CompareError, largest_gap_pct, tail_fit


def decay(final, amplitude, tau, samples=60):
    k = np.arange(samples)
    return final + amplitude * np.exp(-k / tau)


@pytest.mark.parametrize("final, amplitude", [(-13.7e-12, 34e-12), (5e-12, -20e-12)])
def test_tail_fit_finds_final_value(final, amplitude):
    errors = decay(final, amplitude, tau=15.0)
    found, distance, tau = tail_fit(errors)
    assert found == pytest.approx(final, abs=1e-15)
    assert distance == pytest.approx(abs(amplitude) * np.exp(-59 / 15.0), rel=1e-3)
    assert tau == pytest.approx(15.0, rel=1e-3)


def test_slow_tail_is_far_from_its_end():
    errors = decay(-8e-12, 30e-12, tau=40.0, samples=50)
    _, distance, _ = tail_fit(errors)
    assert distance == pytest.approx(30e-12 * np.exp(-49 / 40.0), rel=1e-3)
    assert distance > 1e-12


def test_settled_tail_gives_its_mean():
    errors = np.concatenate([decay(2e-12, 10e-12, 3.0, 20), np.full(40, 2e-12)])
    found, distance, _ = tail_fit(errors)
    assert found == pytest.approx(2e-12, abs=1e-15)
    assert distance < 1e-15


@pytest.mark.parametrize("errors", [np.zeros(5), np.array([1.0, np.nan] * 10), np.ones((4, 4))])
def test_tail_fit_refuses_bad_input(errors):
    with pytest.raises(CompareError):
        tail_fit(errors)


def test_gap_is_share_of_the_initial_error():
    measured = decay(0.0, 30e-12, 10.0)
    predicted = measured.copy()
    predicted[12] += 3e-12
    assert largest_gap_pct(measured, predicted, 30e-12) == pytest.approx(10.0)
    assert largest_gap_pct(predicted, measured, -30e-12) == pytest.approx(10.0)


def test_gap_catches_a_doubled_time_constant():
    measured = decay(0.0, 30e-12, 10.0)
    predicted = decay(0.0, 30e-12, 20.0)
    gap = largest_gap_pct(measured, predicted, 30e-12)
    # largest where exp(-k/20) - exp(-k/10) peaks: k = 20 ln 2, a quarter of the step
    assert gap == pytest.approx(25.0, abs=0.3)


def test_swapped_sign_is_a_large_gap():
    measured = decay(0.0, 30e-12, 10.0)
    assert largest_gap_pct(measured, -measured, 30e-12) == pytest.approx(200.0)


@pytest.mark.parametrize("measured, predicted, initial", [
    (np.ones(10), np.ones(9), 1.0),
    (np.ones(10), np.ones(10), 0.0),
    (np.ones(10), np.full(10, np.inf), 1.0),
    (np.ones(1), np.ones(1), 1.0),
])
def test_gap_refuses_bad_input(measured, predicted, initial):
    with pytest.raises(CompareError):
        largest_gap_pct(measured, predicted, initial)
