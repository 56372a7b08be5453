"""Tests of the noise estimate's integration, ISF extraction and phase noise table, on inputs with known
answers."""

from pathlib import Path

import numpy as np
import pytest

from sim import noise_sources as sources
from model import loop as lp
from model import noise
from model.measure import MeasureError

CASES = Path(__file__).parent / "cases"
CARRIER = 6.25e9


# phase noise to jitter

def test_flat_spectrum_gives_its_closed_form_jitter():
    f = noise.band_grid(per_decade=3)
    level = np.full(f.shape, -100.0)
    # single-sided L: the phase variance is twice its integral
    variance = 2 * 1e-10 * (1e8 - 1e4)
    assert noise.phase_variance(f, level) == pytest.approx(variance, rel=1e-9)
    expected = np.sqrt(variance) / (2 * np.pi * CARRIER)
    assert noise.jitter_rms(f, level) == pytest.approx(expected, rel=1e-9)
    assert noise.jitter_rms(f, level) * 1e12 == pytest.approx(3.6011, abs=1e-4)


def test_one_over_f_squared_spectrum_gives_its_closed_form_jitter():
    f = noise.band_grid(per_decade=2)
    level = -80 - 20 * np.log10(f / 1e6)
    variance = 2 * 1e-8 * 1e12 * (1 / 1e4 - 1 / 1e8)
    assert noise.phase_variance(f, level) == pytest.approx(variance, rel=1e-9)
    assert noise.jitter_rms(f, level) == pytest.approx(np.sqrt(variance) / (2 * np.pi * CARRIER),
                                                       rel=1e-9)


def test_band_edges_are_interpolated_inside_a_wider_spectrum():
    f = np.logspace(3, 9, 13)
    level = -80 - 20 * np.log10(f / 1e6)
    variance = 2 * 1e-8 * 1e12 * (1 / 1e4 - 1 / 1e8)
    assert noise.phase_variance(f, level) == pytest.approx(variance, rel=1e-9)


def test_one_over_f_segment_integrates_to_a_logarithm():
    f = np.array([1e3, 1e5])
    assert noise.power_law_integral(f, 1.0 / f) == pytest.approx(np.log(100), rel=1e-12)


def test_spectrum_short_of_the_band_fails():
    f = np.logspace(4, 7, 10)
    with pytest.raises(MeasureError):
        noise.jitter_rms(f, np.full(f.shape, -100.0))


@pytest.mark.parametrize("level", [np.nan, np.inf])
def test_spectrum_with_a_bad_value_fails(level):
    f = noise.band_grid(per_decade=2)
    values = np.full(f.shape, -100.0)
    values[3] = level
    with pytest.raises(MeasureError):
        noise.jitter_rms(f, values)


def test_falling_frequencies_fail():
    with pytest.raises(MeasureError):
        noise.power_law_integral([1e5, 1e4], [1.0, 1.0])


def test_reference_profile_meets_its_two_levels():
    assert noise.reference_dbc(1e4) == pytest.approx(-150.0, abs=1e-9)
    assert noise.reference_dbc(1e8) == pytest.approx(-160.0, abs=0.01)
    assert noise.reference_dbc(1e5) == pytest.approx(10 * np.log10(9e-18 + 1e-16), abs=1e-9)


def test_filter_transfer_at_both_ends():
    r, c1, c2 = 5e3, 80e-12, 1.5e-12
    assert noise.filter_to_vctrl(1.0, r, c1, c2) == pytest.approx(c1 / (c1 + c2), rel=1e-6)
    high = noise.filter_to_vctrl(1e11, r, c1, c2)
    assert abs(high) == pytest.approx(1 / (2 * np.pi * 1e11 * r * c2), rel=1e-3)


def test_floor_and_flicker_split():
    f = np.logspace(3, 10, 15)
    density = (2e-24 + 1e-18 / f) / (1 + (f / 5e9) ** 2)
    floor, slow = noise.split_floor(f, density)
    assert floor == pytest.approx(2e-24, rel=0.01)
    assert slow[0] == pytest.approx(1e-21, rel=0.01)
    with pytest.raises(MeasureError):
        noise.split_floor(np.logspace(3, 7, 5), np.ones(5))


# ring phase noise from the ISF

def test_constant_sensitivity_with_white_noise():
    f = np.array([1e5, 1e6])
    g, w = 2e12, 1e-22
    level = noise.ring_phase_noise(f, np.full(8, g), np.full((1, 8), w), np.zeros((1, 8, 2)), [0.0],
                                   nodes=6)
    assert level == pytest.approx(6 * g ** 2 * w / (2 * (2 * np.pi * f) ** 2), rel=1e-12)


def test_flicker_folds_through_the_mean_sensitivity_only():
    x = 2 * np.pi * np.arange(16) / 16
    f = np.array([1e4, 1e6])
    flicker = np.broadcast_to(1e-18 / f, (1, 16, 2)).copy()
    white = np.zeros((1, 16))
    balanced = noise.ring_phase_noise(f, 1e12 * np.sin(x), white, flicker, [0.0], nodes=1)
    assert np.all(balanced < 1e-30)
    offset = noise.ring_phase_noise(f, 1e12 * (0.25 + np.sin(x)), white, flicker, [0.0], nodes=1)
    assert offset == pytest.approx((0.25e12) ** 2 * 1e-18 / f / (2 * (2 * np.pi * f) ** 2), rel=1e-9)


def test_supply_leg_cancels_an_equal_sensitivity():
    f = np.array([1e6])
    level = noise.ring_phase_noise(f, np.full(4, 3e12), np.full((1, 4), 1e-22),
                                   np.full((1, 4, 1), 1e-20), [3e12])
    assert level[0] == pytest.approx(0.0, abs=1e-40)


def test_mismatched_noise_tables_fail():
    with pytest.raises(MeasureError):
        noise.ring_phase_noise([1e6], np.ones(4), np.ones((1, 5)), np.ones((1, 5, 1)), [0.0])


# ISF extraction from a kicked record

def kicked_record(coefficients, period=160e-12, drift=5e-7, seed=3):
    """Rising crossings of an oscillator whose period grows by drift a cycle, with the kicks of
    the ring deck; each kick moves the later crossings by its phase step, and the first crossing
    after a kick by an extra disturbance that the extraction must skip."""
    rng = np.random.default_rng(seed)
    kicks = sources.kick_times(period) + sources.KICK_WIDTH / 2
    cycles = int(kicks[-1] / period) + 8
    periods = period * (1 + drift * np.arange(cycles))
    ideal = 0.2e-12 + np.concatenate([[0.0], np.cumsum(periods[:-1])])
    crossings = ideal.copy()
    phases, steps = [], []
    for kick in kicks:
        last = crossings[ideal < kick][-1]
        local = periods[np.searchsorted(ideal, kick) - 1]
        phase = 2 * np.pi * (kick - last) / local
        step = noise.isf_value(coefficients, [phase])[0]
        later = ideal > kick + sources.KICK_WIDTH / 2
        crossings[later] -= step / (2 * np.pi) * local
        crossings[np.argmax(later)] += rng.normal(0, 0.3e-12)
        phases.append(phase)
        steps.append(step)
    return crossings, kicks, np.array(phases), np.array(steps)


def test_phase_steps_of_a_known_record():
    truth = np.array([0.004, 0.010, -0.006, 0.002, 0.001, 0.0, 0.0005, 0, 0, 0, 0])
    crossings, kicks, phases, steps = kicked_record(truth)
    found_phases, found_steps = noise.phase_steps(crossings, kicks, sources.KICK_WIDTH)
    assert found_phases == pytest.approx(phases, abs=1e-3)
    assert found_steps == pytest.approx(steps, abs=2e-5)
    assert noise.isf_fit(found_phases, found_steps) == pytest.approx(truth, abs=5e-5)


def test_phase_step_sign_follows_earlier_crossings():
    truth = np.zeros(11)
    truth[0] = 0.01
    crossings, kicks, _, _ = kicked_record(truth, drift=0.0)
    _, found = noise.phase_steps(crossings, kicks, sources.KICK_WIDTH)
    assert np.all(found > 0.0099)
    _, reversed_steps = noise.phase_steps(*kicked_record(-truth, drift=0.0)[:2], sources.KICK_WIDTH)
    assert np.all(reversed_steps < -0.0099)


def test_kicks_without_clean_crossings_fail():
    crossings = 160e-12 * np.arange(40)
    kicks = np.array([1.0e-9, 1.2e-9])
    with pytest.raises(MeasureError):
        noise.phase_steps(crossings, kicks, sources.KICK_WIDTH)


def test_isf_fit_refuses_too_few_points_or_a_gap():
    with pytest.raises(MeasureError):
        noise.isf_fit(np.linspace(0, 6, 8), np.ones(8))
    with pytest.raises(MeasureError):
        noise.isf_fit(np.linspace(0, 3, 24), np.ones(24))


# pump setting and channel

def test_pump_setting_finds_trim_and_boost():
    params = {"cp": [[v, 2e-6 * v] for v in np.linspace(-0.3, 0.3, 21)],
              "cp_scale": [[trim, 0.5 + 0.1 * trim] for trim in range(16)], "cp_boost": 3.6}
    loop = lp.Loop(kpd=0.5, gcp=2e-6 * 1.2, window=3e-10, delay=2e-11, r=5e3, c1=8e-11,
                   c2=1.5e-12, kfine=2e9)
    assert noise.pump_setting(params, loop) == (7, False)
    assert noise.pump_setting(params, lp.Loop(**{**loop.__dict__, "gcp": 2e-6 * 0.6 * 3.6})) == (1, True)
    with pytest.raises(MeasureError):
        noise.pump_setting(params, loop.scaled(1.013))


# phase noise table

def test_phase_noise_table_reads():
    table = noise.read_table(CASES / "phase_noise_good.csv")
    variance = 2 * 1e-10 * 1e8 * (1 / 1e4 - 1 / 1e8)
    assert noise.jitter_rms(table["frequency"], table["ring"]) == pytest.approx(
        np.sqrt(variance) / (2 * np.pi * CARRIER), rel=1e-6)


@pytest.mark.parametrize("case", ["phase_noise_garbled.csv", "phase_noise_header.csv",
                                  "phase_noise_short_row.csv", "no_such_file.csv"])
def test_bad_phase_noise_table_fails(case):
    with pytest.raises(MeasureError):
        noise.read_table(CASES / case)
