"""Tests of the waveform measurements on signals with known answers."""

from pathlib import Path

import numpy as np
import pytest

from model.measure import (
    MeasureError,
    continuous_errors,
    crossings,
    cycle_count,
    frequency,
    line_slope,
    lock_figures,
    period_spread,
    phase_errors,
    read_wrdata,
    wander,
)

CASES = Path(__file__).parent / "cases"


def trapezoid(t, period, delay, rise, high, fall, swing):
    starts = delay + period * np.arange(-1, int(t[-1] / period) + 2)
    corners = np.stack([starts, starts + rise, starts + rise + high, starts + rise + high + fall], axis=1)
    levels = np.tile([0.0, swing, swing, 0.0], starts.size)
    return np.interp(t, corners.ravel(), levels)


# crossings and frequency

def test_sine_crossings_and_frequency():
    f, phase = 1e9, 0.6
    t = np.linspace(0, 10e-9, 14001)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * f * t + phase)

    rising = (np.arange(1, 11) - phase / (2 * np.pi)) / f
    falling = (np.arange(0, 10) + 0.5 - phase / (2 * np.pi)) / f
    np.testing.assert_allclose(crossings(t, v, 0.35, 1), rising, rtol=0, atol=1e-4 / f)
    np.testing.assert_allclose(crossings(t, v, 0.35, -1), falling, rtol=0, atol=1e-4 / f)
    both = np.sort(np.concatenate([rising, falling]))
    np.testing.assert_allclose(crossings(t, v, 0.35, 0), both, rtol=0, atol=1e-4 / f)
    assert frequency(t, v, 0.35) == pytest.approx(f, rel=1e-4)


def test_trapezoid_crossings_and_frequency():
    period, delay, rise, high, fall = 4e-9, 0.37e-9, 100e-12, 1.1e-9, 60e-12
    t = np.arange(0, 40e-9, 0.7e-12)
    v = trapezoid(t, period, delay, rise, high, fall, 0.7)

    # short high time to expose a swapped edge
    rising = delay + rise / 2 + period * np.arange(10)
    falling = delay + rise + high + fall / 2 + period * np.arange(10)
    np.testing.assert_allclose(crossings(t, v, 0.35, 1), rising, rtol=0, atol=1e-4 * period)
    np.testing.assert_allclose(crossings(t, v, 0.35, -1), falling, rtol=0, atol=1e-4 * period)
    assert frequency(t, v, 0.35) == pytest.approx(1 / period, rel=1e-4)
    assert frequency(t, v, 0.35, start=10e-9, stop=30e-9) == pytest.approx(1 / period, rel=1e-4)


@pytest.mark.parametrize(
    "t, v, message",
    [
        ([0, 1, 2], [0, 1], "shape"),
        ([0, 1, 2], [0, np.nan, 1], "NaN"),
        ([0], [1], "at least 2"),
    ],
)
def test_crossings_bad_input(t, v, message):
    with pytest.raises(MeasureError, match=message):
        crossings(t, v, 0.5, 1)


def test_frequency_needs_three_crossings():
    t = np.linspace(0, 2e-9, 2001)
    v = np.sin(2 * np.pi * 1e9 * t - np.pi / 2)
    with pytest.raises(MeasureError, match="2 rising crossings"):
        frequency(t, v, 0.0)


# cycle count

@pytest.mark.parametrize(
    "start, stop, count",
    [(0.5e-9, 7.6e-9, 7), (0.3e-9, 0.9e-9, 0), (0.1e-9, 9.9e-9, 10)],
)
def test_cycle_count(start, stop, count):
    # rising crossings at 0.25 ns, 1.25 ns, ..., 9.25 ns
    t = np.linspace(0, 10e-9, 10001)
    v = np.sin(2 * np.pi * 1e9 * t - np.pi / 2)
    assert cycle_count(t, v, 0.0, start, stop) == count


def test_cycle_count_window_is_half_open():
    t = np.linspace(0, 10e-9, 10001)
    v = np.sin(2 * np.pi * 1e9 * t - np.pi / 2)
    times = crossings(t, v, 0.0, 1)
    assert cycle_count(t, v, 0.0, times[2], times[5]) == 3


# phase errors

@pytest.mark.parametrize("step", [30e-12, -30e-12])
def test_phase_step(step):
    period_ref, period_osc, offset = 4e-9, 160e-12, 10e-12
    edges = period_ref * np.arange(1, 11)
    times = period_osc * np.arange(300) + offset
    times[times > 18e-9] += step

    errors = phase_errors(edges, times, period_ref)
    np.testing.assert_allclose(errors[:4], offset, rtol=0, atol=1e-15)
    np.testing.assert_allclose(errors[4:], offset + step, rtol=0, atol=1e-15)


def test_phase_errors_without_nearby_crossing():
    edges = [1e-9, 5e-9, 9e-9]
    times = [1.01e-9, 1.17e-9, 9.01e-9]
    with pytest.raises(MeasureError, match="no oscillator crossing"):
        phase_errors(edges, times, 1e-9)


# wander

@pytest.mark.parametrize(
    "errors",
    [[4.0, 0.0, 0.0, 0.0, -1.0], [-1.0, 0.0, 0.0, 0.0, 4.0], [-4.0, 0.0, 0.0, 0.0, 1.0], [1.0, 0.0, 0.0, 0.0, -4.0]],
)
def test_wander(errors):
    # mean 0.6 or -0.6, largest deviation 3.4 either way
    assert wander(errors) == pytest.approx(3.4, rel=1e-12)


def test_wander_empty():
    with pytest.raises(MeasureError, match="no phase errors"):
        wander([])


# lock figures

F_REF, RATIO, OFFSET = 250e6, 25, 23e-12
WANDER_AMPLITUDE, WANDER_FREQUENCY, WANDER_PHASE = 1.5e-12, 20e6, 0.4
FIRST_EDGE = 1e-9


def drift(t):
    return WANDER_AMPLITUDE * np.sin(2 * np.pi * WANDER_FREQUENCY * t + WANDER_PHASE)


def locked_waveform(extra_cycles=0):
    t = np.arange(0, 46e-9, 0.9e-12)
    ref = trapezoid(t, 1 / F_REF, FIRST_EDGE - 20e-12, 40e-12, 1.96e-9, 40e-12, 0.7)

    # The extra cycle is added by a raised-cosine phase ramp from 20 ns to 30 ns.
    ramp = 0.5 - 0.5 * np.cos(np.pi * np.clip((t - 20e-9) / 10e-9, 0, 1))
    angle = 2 * np.pi * (F_REF * RATIO * (t - FIRST_EDGE - OFFSET - drift(t)) + extra_cycles * ramp) + np.pi / 2
    osc_p = 0.35 + 0.25 * np.cos(angle)
    osc_n = 0.35 - 0.25 * np.cos(angle)
    return t, ref, osc_p, osc_n


def test_lock_figures_locked():
    figures = lock_figures(*locked_waveform(), RATIO, 0.35, cycles=10, f_ref=F_REF)

    edges = FIRST_EDGE + np.arange(1, 12) / F_REF
    expected = (OFFSET + drift(edges + OFFSET)) * 1e12
    assert figures["cycles_off"] == 0
    np.testing.assert_allclose(figures["errors_ps"], expected, rtol=0, atol=0.02)
    assert figures["wander_ps"] == pytest.approx(np.max(np.abs(expected - expected.mean())), abs=0.02)


@pytest.mark.parametrize("extra_cycles", [1, -1])
def test_lock_figures_extra_cycle(extra_cycles):
    figures = lock_figures(*locked_waveform(extra_cycles), RATIO, 0.35, cycles=10, f_ref=F_REF)
    assert figures["cycles_off"] == 1


def test_lock_figures_too_few_edges():
    t, ref, osc_p, osc_n = locked_waveform()
    short = t < 30e-9
    with pytest.raises(MeasureError, match="11 are needed"):
        lock_figures(t[short], ref[short], osc_p[short], osc_n[short], RATIO, 0.35)


# waveform files

def test_read_wrdata_good_case():
    waves = read_wrdata(CASES / "wrdata_good.txt")
    assert list(waves) == ["time", "v(ref)", "v(p0)", "v(n0)"]
    np.testing.assert_array_equal(waves["time"], [0.0, 1e-12, 2e-12])
    np.testing.assert_array_equal(waves["v(p0)"], [0.6, 0.35, 0.1])


def test_read_wrdata_round_trip(tmp_path):
    t = np.linspace(0, 1e-9, 101)
    written = {"time": t, "v(p0)": np.sin(2e10 * t), "v(n0)": -np.sin(2e10 * t)}
    path = tmp_path / "lock.data"
    np.savetxt(path, np.column_stack(list(written.values())), fmt="% .15e", header=" ".join(written), comments=" ")

    waves = read_wrdata(path)
    assert list(waves) == list(written)
    for name, values in written.items():
        np.testing.assert_allclose(waves[name], values, rtol=1e-14, atol=0)


@pytest.mark.parametrize(
    "name, message",
    [
        ("wrdata_absent.txt", "cannot read"),
        ("wrdata_empty.txt", "empty"),
        ("wrdata_garbled.txt", "wrdata_garbled.txt:3: not a number"),
        ("wrdata_short_row.txt", "wrdata_short_row.txt:3: 2 fields, the header has 3"),
        ("wrdata_no_time.txt", "not time"),
    ],
)
def test_read_wrdata_bad_case(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name)


@pytest.mark.parametrize(
    "text, message",
    [
        ("time v(p0)\n0 0.1\n2e-12 0.2\n1e-12 0.3\n", "does not increase"),
        ("time v(p0)\n0 0.1\n", "1 data rows"),
        ("time v(p0) time v(n0)\n0 0.1 0 0.2\n1e-12 0.2 1e-12 0.3\n", "repeated column"),
    ],
)
def test_read_wrdata_bad_text(tmp_path, text, message):
    path = tmp_path / "bad.data"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path)


def test_period_spread_of_two_periods():
    # five periods of 100 ps, then six of 110 ps; the sine starts just above zero, so the first
    # rising crossing is at 100 ps and the spread is 10 ps over the mean of the ten left, 106 ps
    periods = np.array([100e-12] * 5 + [110e-12] * 6)
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    t = np.linspace(0, edges[-1] + 0.5e-12, 120001)
    v = np.sin(2 * np.pi * np.interp(t, edges, np.arange(edges.size, dtype=float)) + 1e-3)
    assert period_spread(t, v, 0.0, 0.0) == pytest.approx(10 / 106, rel=1e-3)
    # from the sixth crossing on only the 110 ps periods are left
    assert period_spread(t, v, 0.0, 0.45e-9) < 1e-3


def test_period_spread_of_a_steady_sine_is_nil_and_needs_two_periods():
    t = np.linspace(0, 1e-9, 100001)
    v = np.sin(2 * np.pi * 6.25e9 * t + 0.3)
    assert period_spread(t, v, 0.0, 0.1e-9) < 1e-6
    with pytest.raises(MeasureError):
        period_spread(t, v, 0.0, 0.8e-9)


# straight lines and phase histories

@pytest.mark.parametrize("slope", [0.47e-3, -0.47e-3, 2e-6])
def test_line_slope_of_a_straight_line(slope):
    x = 150e-9 + 4e-9 * np.arange(38)
    assert line_slope(x, 12e-12 + slope * x) == pytest.approx(slope, rel=1e-9)


def test_line_slope_through_a_ripple_of_whole_periods():
    # a ripple of two whole periods over the points, as a settling tail's ringing would leave
    x = np.arange(40.0)
    y = 0.5 * x + 3.0 * np.cos(2 * np.pi * x / 20)
    slope = line_slope(x, y)
    assert slope == pytest.approx(0.5, rel=0.1)
    assert slope != pytest.approx(0.25, rel=0.1) and slope > 0


def test_line_slope_unequal_points_in_both_orders():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 2.0, 4.0, 6.0])
    assert line_slope(x[::-1], y[::-1]) == pytest.approx(2.0)
    assert line_slope(x, y[::-1]) == pytest.approx(-2.0)


@pytest.mark.parametrize("x, y, message", [
    ([0.0, 1.0], [0.0, 1.0], "at least 3"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0], "NaN"),
    ([0.0, 1.0, 2.0], [0.0, np.inf, 2.0], "not finite"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "shape"),
    ([1.0, 1.0, 1.0], [0.0, 1.0, 2.0], "one x"),
])
def test_line_slope_refuses_short_garbled_and_flat_input(x, y, message):
    with pytest.raises(MeasureError, match=message):
        line_slope(np.array(x), np.array(y))


PERIOD = 160e-12


def wrapped(errors):
    return (errors + PERIOD / 2) % PERIOD - PERIOD / 2


@pytest.mark.parametrize("rate", [1.9e-12, -1.9e-12])
def test_continuous_errors_follow_a_walk_past_half_a_period(rate):
    true = 20e-12 + rate * np.arange(100)
    assert np.ptp(wrapped(true)) > PERIOD / 2
    np.testing.assert_allclose(continuous_errors(wrapped(true), PERIOD), true, rtol=0, atol=1e-18)


def test_continuous_errors_keep_a_history_that_never_wraps():
    errors = np.array([20e-12, 12e-12, 3e-12, -1e-12, 0.5e-12])
    np.testing.assert_allclose(continuous_errors(errors, PERIOD), errors, rtol=0, atol=1e-18)


@pytest.mark.parametrize("errors, period, message", [
    ([10e-12], PERIOD, "two errors"),
    ([10e-12, np.nan, 12e-12], PERIOD, "not finite"),
    ([10e-12, 12e-12], 0.0, "positive"),
    ([0.0, 45e-12, 50e-12], PERIOD, "quarter period"),
])
def test_continuous_errors_refuse_short_garbled_and_jumping_histories(errors, period, message):
    with pytest.raises(MeasureError, match=message):
        continuous_errors(np.array(errors), period)
