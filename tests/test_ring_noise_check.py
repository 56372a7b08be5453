"""Tests of the ring noise check's noise sequences and jitter measurements, on signals with known answers."""

from pathlib import Path

import numpy as np
import pytest

from sim import deck
from sim import ring_noise_check as check
from model import noise
from model.measure import MeasureError

CASES = Path(__file__).parent / "cases"
F0 = 6.25e9
STEP = 1e-12

# pytest.approx also passes anything within 1e-12 of the expected value unless abs is given,
# which would let every figure in seconds or A^2/Hz through, so those comparisons set abs=0.


def white_fm_crossings(rng, count, jitter, period=1 / F0):
    """Crossings whose periods are independent, each with the given rms jitter."""
    return np.cumsum(period + jitter * rng.standard_normal(count))


def log_bins(frequency, density, edges):
    return np.array([np.mean(density[(frequency >= a) & (frequency < b)])
                     for a, b in zip(edges[:-1], edges[1:])])


# noise sequences

def test_white_samples_have_the_asked_density():
    rng = np.random.default_rng(7)
    level = np.full(2 ** 18, 4e-22)
    frequency, density = check.one_sided_spectrum(check.white_samples(rng, level, STEP), 1 / STEP)
    assert np.mean(density) == pytest.approx(4e-22, rel=0.03, abs=0)


def test_white_samples_follow_a_modulated_level():
    rng = np.random.default_rng(8)
    level = np.tile([1e-22, 9e-22], 2 ** 16)
    samples = check.white_samples(rng, level, STEP)
    assert np.var(samples[::2]) == pytest.approx(1e-22 / (2 * STEP), rel=0.03, abs=0)
    assert np.var(samples[1::2]) == pytest.approx(9e-22 / (2 * STEP), rel=0.03, abs=0)


def test_spectrum_of_a_tone_sums_to_its_power():
    rate = 1e9
    length = 1024
    for tone in (37 * rate / length, 100.5 * rate / length):
        samples = 0.5 + 3e-3 * np.cos(2 * np.pi * tone * np.arange(4096) / rate + 0.4)
        frequency, density = check.one_sided_spectrum(samples, rate, segments=7)
        assert frequency[1] - frequency[0] == pytest.approx(rate / length, rel=1e-12)
        assert np.sum(density) * rate / length == pytest.approx((3e-3) ** 2 / 2, rel=1e-4, abs=0)
        assert abs(frequency[np.argmax(density)] - tone) <= rate / length


def test_flicker_samples_fall_as_one_over_f():
    rng = np.random.default_rng(9)
    samples = np.concatenate([check.flicker_samples(rng, 2 ** 16, STEP) for _ in range(8)])
    frequency, density = check.one_sided_spectrum(samples, 1 / STEP, segments=15)
    edges = np.logspace(np.log10(4e8), np.log10(2e11), 8)
    scaled = log_bins(frequency, density * frequency, edges)
    # a density of 1/f times the frequency is 1 everywhere in the band
    assert scaled == pytest.approx(np.ones_like(scaled), rel=0.15)


@pytest.mark.parametrize("level", [np.array([1e-22, np.nan, 1e-22]), np.array([1e-22, -1e-22, 1e-22]),
                                   np.array([1e-22])])
def test_white_samples_refuse_a_bad_level(level):
    with pytest.raises(MeasureError):
        check.white_samples(np.random.default_rng(1), level, STEP)


def test_flicker_samples_refuse_a_short_sequence():
    with pytest.raises(MeasureError):
        check.flicker_samples(np.random.default_rng(1), 8, STEP)


def test_periodic_level_wraps_over_the_cycle():
    phase = np.array([0.0, np.pi / 2, np.pi, 3 * np.pi / 2])
    values = np.array([0.0, 1.0, 2.0, 1.0])
    at = np.array([np.pi / 4, 7 * np.pi / 4, 2 * np.pi + np.pi / 4])
    assert check.periodic_level(phase, values, at) == pytest.approx([0.5, 0.5, 0.5])


# jitter from crossings

def test_white_fm_gives_its_period_jitter_and_phase_noise():
    rng = np.random.default_rng(11)
    jitter = 46e-15
    crossings = white_fm_crossings(rng, 20001, jitter)
    spread = check.accumulated_jitter(crossings, check.FIT_LAGS)
    assert spread[15] == pytest.approx(jitter * 4, rel=0.1, abs=0)
    slope, _ = check.white_slope(check.FIT_LAGS, spread)
    assert slope == pytest.approx(jitter ** 2, rel=0.1, abs=0)
    # 46 fs a cycle at 6.25 GHz is -92.87 dBc/Hz at 1 MHz
    assert noise.dbc(check.white_phase_noise(jitter ** 2, F0, 1e6)) == pytest.approx(-92.87, abs=0.01)


def test_edge_jitter_adds_no_slope():
    rng = np.random.default_rng(12)
    crossings = np.arange(20001) / F0 + 30e-15 * rng.standard_normal(20001)
    slope, intercept = check.white_slope(check.FIT_LAGS, check.accumulated_jitter(crossings, check.FIT_LAGS))
    assert abs(slope) < 0.02 * (30e-15) ** 2
    assert intercept == pytest.approx(2 * (30e-15) ** 2, rel=0.1, abs=0)


def test_reference_removes_a_repeated_pattern():
    rng = np.random.default_rng(13)
    pattern = 1 / F0 + 2e-13 * np.sin(2 * np.pi * np.arange(4096) / 16)
    reference = np.cumsum(pattern)
    jitter = 40e-15
    crossings = reference + np.cumsum(jitter * rng.standard_normal(4096))
    alone = check.accumulated_jitter(crossings, [1, 3])
    against = check.accumulated_jitter(crossings, [1, 3], reference)
    assert alone[0] > 3 * jitter
    assert against == pytest.approx([jitter, jitter * np.sqrt(3)], rel=0.1, abs=0)


def test_flicker_fm_gives_its_coefficient():
    rng = np.random.default_rng(14)
    coefficient = 1e-36
    count = 2 ** 14
    reference = np.arange(count + 1) / F0
    deviations = np.sqrt(coefficient) * np.concatenate(
        [check.flicker_samples(rng, count, 1 / F0)])
    crossings = reference + np.concatenate([[0.0], np.cumsum(deviations)])
    frequency, density = check.period_spectrum(crossings, reference)
    found, _, level = check.flicker_fit(frequency, density, F0, (frequency[1], F0 / 50))
    assert found == pytest.approx(coefficient, rel=0.25, abs=0)
    assert level(1e6) == pytest.approx(coefficient * F0 ** 4 / 2e18, rel=0.25, abs=0)


def test_reference_cancels_its_own_pattern_to_the_known_jitter():
    # the noiseless run drifts, repeats the divider's 16-cycle pattern and starts late
    count = 4097
    index = np.arange(count)
    period = 1 / F0 + 1e-15 * index / count + 2e-13 * np.sin(2 * np.pi * index / 16)
    reference = 5e-12 + np.cumsum(period)
    # an edge that alternates by +-10 fs moves each odd span by 20 fs and no even span
    crossings = reference + 10e-15 * (-1.0) ** index
    against = check.accumulated_jitter(crossings, [1, 2, 3], reference)
    assert against * 1e15 == pytest.approx([20.0, 0.0, 20.0], abs=1e-4)


def test_flicker_conversion_meets_the_white_one_where_the_densities_meet():
    # White FM of 46 fs a cycle has a flat period density 2 b / f0 and L(1 MHz) = -92.87 dBc/Hz.
    # A flicker density B / f equal to it at 1 MHz must give the same L there, falling 30 dB a
    # decade from it.
    b = (46e-15) ** 2
    coefficient = 2 * b * 1e6 / F0
    frequency = np.fft.rfftfreq(341, 1 / F0)[1:]
    density = 3e-38 + coefficient / frequency
    found, floor, level = check.flicker_fit(frequency, density, F0, (frequency[1], F0 / 10))
    assert found == pytest.approx(coefficient, rel=1e-9, abs=0)
    assert floor == pytest.approx(3e-38, rel=1e-6, abs=0)
    assert noise.dbc(level(1e6)) == pytest.approx(-92.87, abs=0.01)
    assert noise.dbc(level(1e6)) == pytest.approx(noise.dbc(check.white_phase_noise(b, F0, 1e6)), abs=1e-9)
    assert noise.dbc(level(1e7)) == pytest.approx(-122.87, abs=0.01)


def test_period_spectrum_of_white_fm_is_flat_at_twice_the_variance_over_the_rate():
    rng = np.random.default_rng(15)
    reference = np.arange(2 ** 14 + 1) / F0
    crossings = reference + np.concatenate([[0.0], np.cumsum(50e-15 * rng.standard_normal(2 ** 14))])
    _, density = check.period_spectrum(crossings, reference)
    assert np.mean(density) == pytest.approx(2 * (50e-15) ** 2 / F0, rel=0.05, abs=0)


@pytest.mark.parametrize("times", [[1.0, 2.0, 1.5, 3.0], [1.0, 2.0, np.nan, 4.0], [1.0, 2.0]])
def test_garbled_crossings_fail(times):
    with pytest.raises(MeasureError):
        check.accumulated_jitter(np.array(times) * 1e-10, [1])


def test_lag_beyond_half_the_run_fails():
    with pytest.raises(MeasureError):
        check.accumulated_jitter(np.arange(100) / F0, [50])


def test_reference_of_another_length_or_far_off_fails():
    crossings = np.arange(100) / F0
    with pytest.raises(MeasureError):
        check.accumulated_jitter(crossings, [1], crossings[:-1])
    with pytest.raises(MeasureError):
        check.accumulated_jitter(crossings + 0.3 / F0, [1], crossings)


# the corner from a run folder

def test_corner_comes_from_the_header():
    corner = check.corner_from_run(CASES / "ring_noise_corner")
    assert (corner.name, corner.vdd, corner.temp) == ("tt", 0.7, 25.0)
    assert corner.params == {"rscale": 1.0, "cscale": 1.0, "wscale": 1.0}


@pytest.mark.parametrize("folder", ["ring_noise_corner_garbled", "ring_noise_corner_missing"])
def test_garbled_or_missing_corner_fails(folder):
    with pytest.raises(deck.BenchError):
        check.corner_from_run(CASES / folder)


def test_flicker_fit_with_too_few_points_in_its_band_fails():
    frequency = np.linspace(1e7, 1e9, 50)
    with pytest.raises(MeasureError):
        check.flicker_fit(frequency, 1e-32 / frequency, F0, (1e7, 3e7))


def test_flicker_fit_with_a_bad_density_fails():
    frequency = np.linspace(1e7, 1e9, 50)
    density = 1e-32 / frequency
    density[10] = np.nan
    with pytest.raises(MeasureError):
        check.flicker_fit(frequency, density, F0, (1e7, 1e9))


def test_spectrum_of_too_short_a_sequence_fails():
    with pytest.raises(MeasureError):
        check.one_sided_spectrum(np.zeros(40), 1e9, segments=8)


def test_period_spectrum_against_a_shorter_reference_fails():
    crossings = np.arange(600) / F0
    with pytest.raises(MeasureError):
        check.period_spectrum(crossings, crossings[:-1])
