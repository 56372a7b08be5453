"""Tests of the reference sideband measurement on signals with known sidebands."""

from pathlib import Path

import numpy as np
import pytest

from model.measure import MeasureError
from model.spur import (
    crossing_phase,
    fm_sidebands,
    harmonic_fit,
    pm_sidebands,
    read_trace,
    ripple_harmonics,
    worst,
)

CASES = Path(__file__).parent / "cases"
F_REF = 250e6
T_REF = 1 / F_REF
K_FINE = 25e12          # Hz/A, about the fine path's gain at the top code
START = 4 * T_REF
PERIODS = 8


def simulator_axis(stop):
    """A 3 ps step cut to 0.3 ps around every reference edge, as ngspice steps the whole deck."""
    coarse = np.arange(0, stop, 3e-12)
    fine = np.concatenate([edge + np.arange(-15e-12, 15e-12, 0.3e-12)
                           for edge in np.arange(0, stop, T_REF / 2)])
    return np.unique(np.concatenate([coarse, fine[(fine > 0) & (fine < stop)]]))


def fine_current(t, amplitudes, phases=None):
    """Fine current with ripple amplitudes at k * f_ref and a settling exponential trend."""
    current = 20e-6 + 2e-6 * np.exp(-t / (8 * T_REF))
    for k, amplitude in enumerate(amplitudes, start=1):
        phase = 0.3 * k if phases is None else phases[k - 1]
        current = current + amplitude * np.sin(2 * np.pi * k * F_REF * t + phase)
    return current


def expected_dbc(amplitude, k):
    return 20 * np.log10(K_FINE * amplitude / (2 * k * F_REF))


# fine path

def test_known_sideband_over_a_settling_trend():
    t = simulator_axis(START + (PERIODS + 1) * T_REF)
    ripple = [4e-9, 1e-9]
    amplitudes = ripple_harmonics(t, fine_current(t, ripple), START, PERIODS, F_REF, 12)

    np.testing.assert_allclose(amplitudes[:2], ripple, rtol=0.02)
    assert np.all(amplitudes[2:] < 0.02 * ripple[0])
    sidebands = fm_sidebands(K_FINE * amplitudes, F_REF)
    assert sidebands[0] == pytest.approx(expected_dbc(4e-9, 1), abs=0.2)
    # the second harmonic's deviation is divided by 2 * 2 * f_ref, not 2 * f_ref
    assert sidebands[1] == pytest.approx(expected_dbc(1e-9, 2), abs=0.2)
    assert worst(sidebands) == (1, pytest.approx(expected_dbc(4e-9, 1), abs=0.2))


def test_trend_is_removed_without_a_ripple_left():
    t = simulator_axis(START + (PERIODS + 1) * T_REF)
    amplitudes = ripple_harmonics(t, fine_current(t, [1e-9]), START, PERIODS, F_REF, 12)
    # the exponential's step is 2 uA; what is left at the harmonics is far below the ripple
    assert amplitudes[0] == pytest.approx(1e-9, rel=0.02)
    assert np.all(amplitudes[1:] < 0.02e-9)


@pytest.mark.parametrize("ripple, expected", [
    ([4e-9, 0.0, 1e-9], 1),
    ([1e-9, 0.0, 4e-9], 3),
])
def test_worst_harmonic_in_both_orders(ripple, expected):
    t = simulator_axis(START + (PERIODS + 1) * T_REF)
    amplitudes = ripple_harmonics(t, fine_current(t, ripple), START, PERIODS, F_REF, 12)
    harmonic, dbc = worst(fm_sidebands(K_FINE * amplitudes, F_REF))
    assert harmonic == expected
    assert dbc == pytest.approx(expected_dbc(4e-9, expected), abs=0.2)


def test_worst_of_plain_lists_in_both_orders():
    assert worst([-60.0, -50.0]) == (2, -50.0)
    assert worst([-50.0, -60.0]) == (1, -50.0)


# ring output

def modulated_crossings(f_carrier, phase_amplitude, count, offset_hz=0.0):
    """Falling crossings of a carrier whose phase leads by a sine at f_ref and a frequency offset."""
    index = np.arange(count)
    times = index / f_carrier
    for _ in range(20):
        phase = phase_amplitude * np.sin(2 * np.pi * F_REF * times + 0.4)
        phase = phase + 2 * np.pi * offset_hz * times
        times = (index - phase / (2 * np.pi)) / f_carrier
    return times


def test_phase_sideband_from_crossings():
    f_carrier = 25 * F_REF
    times = modulated_crossings(f_carrier, 2e-3, 25 * 12, offset_hz=40e3)
    phase = crossing_phase(times, f_carrier)
    amplitudes = harmonic_fit(times, phase, START, PERIODS, F_REF, 12)
    assert amplitudes[0] == pytest.approx(2e-3, rel=0.01)
    assert np.all(amplitudes[1:] < 2e-5)
    assert pm_sidebands(amplitudes)[0] == pytest.approx(20 * np.log10(1e-3), abs=0.1)


def test_phase_sign_follows_a_faster_carrier():
    f_carrier = 25 * F_REF
    times = modulated_crossings(f_carrier, 0.0, 50, offset_hz=1e6)
    phase = crossing_phase(times, f_carrier)
    # a carrier above its nominal frequency crosses early, so its phase leads and grows
    assert phase[-1] == pytest.approx(2 * np.pi * 1e6 * times[-1], rel=1e-3)


def test_missing_crossing_fails():
    f_carrier = 25 * F_REF
    times = np.delete(np.arange(100) / f_carrier, 40)
    with pytest.raises(MeasureError, match="missing or doubled"):
        crossing_phase(times, f_carrier)


# inputs that must fail

def test_window_outside_the_trace_fails():
    t = simulator_axis(START + 4 * T_REF)
    with pytest.raises(MeasureError, match="does not cover"):
        ripple_harmonics(t, fine_current(t, [1e-9]), START, PERIODS, F_REF, 12)


def test_part_period_fails():
    t = simulator_axis(START + (PERIODS + 1) * T_REF)
    with pytest.raises(MeasureError, match="whole number"):
        harmonic_fit(t, fine_current(t, [1e-9]), START, 7.5, F_REF, 12)


def test_flat_signal_fails():
    t = simulator_axis(START + (PERIODS + 1) * T_REF)
    with pytest.raises(MeasureError, match="flat"):
        ripple_harmonics(t, np.zeros_like(t), START, PERIODS, F_REF, 12)


def test_too_few_samples_fail():
    t = np.linspace(0, START + (PERIODS + 1) * T_REF, 60)
    with pytest.raises(MeasureError, match="too few"):
        ripple_harmonics(t, fine_current(t, [1e-9]), START, PERIODS, F_REF, 12)


def test_not_finite_signal_fails():
    t = simulator_axis(START + (PERIODS + 1) * T_REF)
    current = fine_current(t, [1e-9])
    current[len(t) // 2] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        harmonic_fit(t, current, START, PERIODS, F_REF, 12)


def test_garbled_trace_fails():
    with pytest.raises(MeasureError, match="not a number"):
        read_trace(CASES / "spur_trace_garbled.txt", ["v(xpll.vctrl)"])


def test_trace_without_the_fine_current_fails():
    with pytest.raises(MeasureError, match="no column"):
        read_trace(CASES / "spur_trace_no_fine.txt", ["v(xpll.smp)", "@n.xpll.xgm.nnout[ids]"])


def test_missing_trace_fails():
    with pytest.raises(MeasureError, match="cannot read"):
        read_trace(CASES / "spur_trace_absent.txt", ["v(xpll.vctrl)"])
