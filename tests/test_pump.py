"""Tests of the pump bench's linear-range measurement and the bench's digital line levels."""

import numpy as np
import pytest

from sim.pump import linear_range
from sim import deck


def cubic(vd, gain, bend):
    return gain * vd * (1 + bend * vd ** 2)


def test_linear_range_of_a_known_cubic():
    vd = np.round(np.arange(-0.5, 0.5001, 0.01), 10)
    slope, reach = linear_range(vd, cubic(vd, 9e-6, 1.6))
    assert slope == pytest.approx(9e-6, rel=1e-3)
    # chord error 1.6 vd^2 reaches 10 % at vd = 0.25
    assert reach == pytest.approx(0.25, abs=0.011)


def test_linear_range_takes_the_worse_side():
    vd = np.round(np.arange(-0.5, 0.5001, 0.01), 10)
    bent_positive = np.where(vd > 0, cubic(vd, 9e-6, 6.4), cubic(vd, 9e-6, 0.4))
    bent_negative = np.where(vd < 0, cubic(vd, 9e-6, 6.4), cubic(vd, 9e-6, 0.4))
    assert linear_range(vd, bent_positive)[1] == pytest.approx(0.125, abs=0.011)
    assert linear_range(vd, bent_negative)[1] == pytest.approx(0.125, abs=0.011)


def test_linear_range_refuses_a_reversed_pump():
    vd = np.round(np.arange(-0.5, 0.5001, 0.01), 10)
    with pytest.raises(deck.BenchError):
        linear_range(vd, -cubic(vd, 9e-6, 1.0))


def test_code_lines_split_unary_and_binary():
    levels = deck.code_lines(0b1011000101)
    assert sum(levels[f"T{i}"] for i in range(31)) == 0b10110
    assert [levels[f"B{k}"] for k in range(5)] == [1, 0, 1, 0, 0]
    assert levels["T21"] == 1 and levels["T22"] == 0
    with pytest.raises(deck.BenchError):
        deck.code_lines(1024)


def test_trim_lines_are_binary_lsb_first():
    assert deck.trim_lines(5) == {"TRIM0": 1, "TRIM1": 0, "TRIM2": 1, "TRIM3": 0}
    with pytest.raises(deck.BenchError):
        deck.trim_lines(16)


def test_bench_trim_comes_from_the_logic(tmp_path):
    from sim.preset import logic_trim

    vcal, vmid = 0.42214, 0.32394
    low = logic_trim({"kfine": 4.4e9, "code": 100}, vcal, vmid, tmp_path)
    high = logic_trim({"kfine": 1.1e9, "code": 100}, vcal, vmid, tmp_path)
    assert low[1] == 111 and high[1] == 28
    assert low[0] < high[0]
