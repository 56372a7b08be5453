"""Tests of the sampled loop model against a plain second-order loop with known answers."""

import numpy as np
import pytest

from model import loop as lp

F_N = 1e6
OMEGA_N = 2 * np.pi * F_N


def second_order(zeta, t_ref=1e-11):
    """A loop sampled fast enough to act as G(s) = wn^2 (1 + s tz) / s^2, with C2 negligible."""
    c1, kfine, duty = 1e-10, 1e9, 0.5
    gcp = OMEGA_N ** 2 * c1 / (duty * 2 * np.pi * kfine)
    r = 2 * zeta / OMEGA_N / c1
    return lp.Loop(kpd=1.0, gcp=gcp, window=duty * t_ref, delay=0.0, r=r, c1=c1, c2=c1 * 1e-5,
                   kfine=kfine, t_ref=t_ref)


def bandwidth_formula(zeta):
    a = 1 + 2 * zeta ** 2
    return F_N * np.sqrt(a + np.sqrt(a ** 2 + 1))


def peaking_formula(zeta):
    x2 = (np.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    return 10 * np.log10((1 + 4 * zeta ** 2 * x2) / ((1 - x2) ** 2 + 4 * zeta ** 2 * x2))


def margin_formula(zeta):
    x2 = 2 * zeta ** 2 + np.sqrt(4 * zeta ** 4 + 1)
    return F_N * np.sqrt(x2), np.degrees(np.arctan(2 * zeta * np.sqrt(x2)))


@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.0, 2.0])
def test_bandwidth_of_second_order_loop(zeta):
    assert lp.bandwidth(second_order(zeta)) == pytest.approx(bandwidth_formula(zeta), rel=0.01)


@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.0, 2.0])
def test_peaking_of_second_order_loop(zeta):
    assert lp.peaking_db(second_order(zeta)) == pytest.approx(peaking_formula(zeta), abs=0.03)


def test_known_values_at_zeta_0707():
    loop = second_order(1 / np.sqrt(2))
    assert lp.bandwidth(loop) == pytest.approx(2.058 * F_N, rel=0.01)
    assert lp.peaking_db(loop) == pytest.approx(2.09, abs=0.03)


@pytest.mark.parametrize("zeta", [0.707, 1.5])
def test_phase_margin_of_second_order_loop(zeta):
    crossover, margin = lp.phase_margin(second_order(zeta))
    expected_crossover, expected_margin = margin_formula(zeta)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.5)


def test_doubled_gain_moves_the_bandwidth():
    loop = second_order(1.0)
    doubled = lp.bandwidth(loop.scaled(2.0))
    # wn rises by sqrt(2) and zeta by sqrt(2): the answer of the loop with zeta = 1.414 at wn sqrt(2)
    expected = np.sqrt(2) * bandwidth_formula(np.sqrt(2))
    assert doubled == pytest.approx(expected, rel=0.01)
    assert doubled > 1.5 * lp.bandwidth(loop)


def test_step_response_follows_second_order_answer():
    zeta = 0.707
    loop = second_order(zeta, t_ref=1e-10)
    cycles = 20000
    errors = lp.settle(loop, 1e9, 10e-12, cycles)
    t = np.arange(cycles + 1) * loop.t_ref
    damped = OMEGA_N * np.sqrt(1 - zeta ** 2)
    expected = 10e-12 * np.exp(-zeta * OMEGA_N * t) * (
        np.cos(damped * t) - zeta / np.sqrt(1 - zeta ** 2) * np.sin(damped * t))
    assert np.max(np.abs(errors - expected)) < 0.02 * 10e-12
    assert errors[0] == pytest.approx(10e-12)
    assert errors[200] < errors[0]


def test_frequency_offset_leaves_no_phase_error():
    loop = second_order(1.0, t_ref=1e-10)
    errors = lp.settle(loop, 1e9, 0.0, 100000, frequency_offset=1e6)
    # a fast DCO crosses early, so the error goes negative before the type-2 loop takes it to zero
    assert np.min(errors) < -1e-12
    assert abs(errors[-1]) < 1e-15


def test_reversed_loop_is_not_stable():
    loop = second_order(1.0)
    step, pulse = lp.discrete(loop)
    poles = np.linalg.eigvals(step + loop.kpd * loop.gcp * np.outer(pulse, lp.PHASE))
    assert np.max(np.abs(poles)) > 1.0
    assert np.max(np.abs(lp.closed_loop_poles(loop))) < 1.0


def test_sampled_loop_near_the_averaged_one_at_the_design_point():
    loop = lp.Loop(kpd=0.8, gcp=0.7e-6, window=3.9e-9, delay=20e-12, r=5e3, c1=80e-12,
                   c2=1.5e-12, kfine=2e9)
    crossover, margin = lp.phase_margin(loop)
    assert 1e6 < crossover < 10e6
    assert 60 < margin < 80
    # well below the reference the two forms of the loop gain agree
    f = np.array([0.3e6, 1e6])
    assert np.allclose(lp.open_loop(loop, f), lp.continuous_open_loop(loop, f), rtol=0.03)


@pytest.mark.parametrize("change", [dict(window=4e-9), dict(delay=-1e-12), dict(r=0.0),
                                    dict(kfine=float("nan"))])
def test_unphysical_loop_raises(change):
    loop = lp.replace(second_order(1.0, t_ref=4e-9), **change)
    with pytest.raises(lp.LoopError):
        lp.bandwidth(loop)


def test_unstable_loop_raises():
    loop = second_order(1.0, t_ref=4e-9).scaled(1e6)
    with pytest.raises(lp.LoopError):
        lp.bandwidth(loop)


def test_detector_triangle_and_clip():
    held = lp.triangle_detector(0.5, 0.3)
    assert held(0.2) == pytest.approx(0.1)
    assert held(-0.2) == pytest.approx(-0.1)
    assert held(1.0) == pytest.approx(0.3)
    assert held(np.pi - 0.2) == pytest.approx(0.1)
    assert held(2 * np.pi + 0.2) == pytest.approx(0.1)


def test_pump_slope_and_table():
    vin = np.linspace(-0.5, 0.5, 21)
    table = np.column_stack([vin, 2e-6 * vin + 1e-8])
    assert lp.pump_slope(table) == pytest.approx(2e-6)
    assert lp.table_pump(table, 3.0)(0.25) == pytest.approx(3.0 * (0.5e-6 + 1e-8))
    with pytest.raises(lp.LoopError):
        lp.pump_slope(np.column_stack([vin, -2e-6 * vin]))
    with pytest.raises(lp.LoopError):
        lp.table_pump(table[::-1])


def test_from_params_takes_the_trim_scale():
    vin = np.linspace(-0.5, 0.5, 21)
    params = {"cp": np.column_stack([vin, 1e-6 * vin]).tolist(),
              "cp_scale": [[t, 0.5 + 0.1 * t] for t in range(16)], "cp_boost": 4.0,
              "kpd_v_per_rad": 0.8, "cp_window_s": 3.9e-9, "cp_delay_s": 2e-11,
              "fine_local_ratio": 1.0, "lpf_r_ohm": 5e3, "lpf_c1_f": 8e-11, "lpf_c2_f": 1.5e-12}
    loop = lp.from_params(params, 2e9, 9)
    assert loop.gcp == pytest.approx(1.4e-6)
    assert loop.kfine == pytest.approx(2e9)
    assert lp.from_params({**params, "fine_local_ratio": 1.5}, 2e9, 9).kfine == pytest.approx(3e9)
    assert lp.from_params(params, 2e9, 5, boost=True).gcp == pytest.approx(4e-6)
    with pytest.raises(lp.LoopError):
        lp.from_params(params, 2e9, 16)
