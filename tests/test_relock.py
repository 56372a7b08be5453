"""Tests of the standby leakage arithmetic and the leakage sweep's reader, on known numbers."""

from pathlib import Path

import numpy as np
import pytest

from benches import relock
from model.measure import MeasureError
from model.standby import (droop, node_move, read_leakage, shared_step, worst_phase,
                           worst_signed)

CASES = Path(__file__).parent / "cases"


# droop of C1

def test_droop_of_the_plan():
    # 2 nA for 100 us on 64 pF
    assert droop(2e-9, 100e-6, 64e-12) == pytest.approx(3.125e-3, rel=1e-12)


def test_charging_current_gives_a_rise():
    assert droop(-1e-11, 100e-6, 80e-12) == pytest.approx(-12.5e-6, rel=1e-12)


@pytest.mark.parametrize("args", [(np.nan, 1e-4, 1e-12), (1e-9, 0.0, 1e-12), (1e-9, 1e-4, 0.0)])
def test_droop_refuses_bad_input(args):
    with pytest.raises(MeasureError):
        droop(*args)


# move of a floating node

def test_constant_current_moves_linearly():
    voltage = np.array([0.2, 0.3, 0.4])
    move = node_move(voltage, np.full(3, 1e-10), 0.3, 1.5e-12, 1e-5)
    assert move == pytest.approx(-1e-10 * 1e-5 / 1.5e-12, rel=1e-9)


@pytest.mark.parametrize("start", [0.25, 0.35])
def test_linear_leak_relaxes_exponentially(start):
    # discharge g (V - 0.3) with g t / C = 1
    voltage = np.linspace(0.1, 0.5, 41)
    conductance, capacitance, time = 1e-8, 1e-12, 1e-4
    move = node_move(voltage, conductance * (voltage - 0.3), start, capacitance, time)
    assert move == pytest.approx((start - 0.3) * (np.exp(-1.0) - 1.0), rel=1e-6)


def test_node_leaving_the_sweep_fails():
    voltage = np.array([0.2, 0.3, 0.4])
    with pytest.raises(MeasureError, match="outside the sweep"):
        node_move(voltage, np.full(3, -1e-9), 0.39, 1e-12, 1e-4)


def test_falling_sweep_fails():
    with pytest.raises(MeasureError):
        node_move(np.array([0.4, 0.3, 0.2]), np.zeros(3), 0.3, 1e-12, 1e-4)


def test_effective_leak_gives_back_a_constant_current():
    table = {"vctrl": np.linspace(0.15, 0.55, 21), "vctrl_total": np.full(21, -6.5e-11)}
    current, move = relock.effective_leak(table, 0.33, 1.2e-12)
    assert current == pytest.approx(-6.5e-11, rel=1e-9)
    assert move == pytest.approx(6.5e-11 * relock.STANDBY_S / 1.2e-12, rel=1e-9)


# charge sharing at wake-up

def test_shared_step_is_the_charge_weighted_mean():
    assert shared_step(64e-12, -3e-3, 1.2e-12, 5e-3) == pytest.approx(
        (64 * -3e-3 + 1.2 * 5e-3) / 65.2, rel=1e-12)


def test_shared_step_weights_are_not_swapped():
    assert shared_step(60e-12, 1e-3, 1e-12, 0.0) > 0.9e-3
    assert shared_step(1e-12, 1e-3, 60e-12, 0.0) < 0.1e-3


# worst value with its sign

@pytest.mark.parametrize("values, worst", [
    ([1e-12, -3e-12, 2e-12], -3e-12),
    ([-3e-12, 1e-12, 2e-12], -3e-12),
    ([2e-12, -1e-12], 2e-12),
    ([-1e-12, 2e-12], 2e-12),
])
def test_worst_signed_keeps_the_sign(values, worst):
    assert worst_signed(values) == worst


@pytest.mark.parametrize("values", [[], [1e-12, np.nan]])
def test_worst_signed_refuses_bad_input(values):
    with pytest.raises(MeasureError):
        worst_signed(values)


# search over the restart phase

@pytest.mark.parametrize("peak", [0.3712345, 0.9987])
def test_phase_search_finds_a_sharp_peak(peak):
    def slowness(phase):
        distance = abs((phase - peak + 0.5) % 1.0 - 0.5)
        return -np.log(distance + 1e-12)

    found = max(worst_phase(slowness), key=lambda item: item[1])[0]
    distance = abs((found - peak + 0.5) % 1.0 - 0.5)
    assert distance <= 1.0 / 16384


def test_phase_search_refuses_a_value_that_is_not_finite():
    with pytest.raises(MeasureError):
        worst_phase(lambda phase: np.nan if phase > 0.5 else 1.0)


# reading the sweep

def test_reads_the_sweep_as_discharge_currents():
    table = read_leakage(CASES / "leakage_good.txt")
    np.testing.assert_allclose(table["vctrl"], [0.2, 0.3, 0.4])
    np.testing.assert_allclose(table["c1"], [9e-12, 11e-12, -4e-12])
    np.testing.assert_allclose(table["pump"], [-2e-11, 5e-13, 5e-12])
    np.testing.assert_allclose(table["lpf"], [-2.8e-10, -3.5e-12, 3.5e-11])
    np.testing.assert_allclose(table["gm"], [-1.4e-10, -1e-10, -5e-11])
    np.testing.assert_allclose(table["vctrl_total"], [-4.4e-10, -1.03e-10, -1e-11])
    np.testing.assert_allclose(table["lpf"] + table["pump"] + table["gm"], table["vctrl_total"],
                               rtol=1e-9)


@pytest.mark.parametrize("name", ["leakage_garbled.txt", "leakage_missing_column.txt",
                                  "leakage_short_row.txt", "leakage_not_finite.txt",
                                  "leakage_two_points.txt", "leakage_empty.txt",
                                  "leakage_absent.txt"])
def test_bad_sweep_fails(name):
    with pytest.raises(MeasureError):
        read_leakage(CASES / name)
