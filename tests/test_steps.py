"""Tests of the DAC step measurement on sequences and sweeps with known answers."""

from pathlib import Path

import numpy as np
import pytest

from types import SimpleNamespace

from sim.mismatch import MISMATCH_CELLS, OUTPUT_CELLS, seed_netlist, write_output_netlists, write_seed_netlists
from sim.deck import BenchError
from model.measure import MeasureError
from model import steps
from model.steps import band_steps, frequency_of_current, largest_step, read_sweep, worst_seed

CASES = Path(__file__).parent / "cases"


# largest step

def test_known_step_sequence():
    frequency = np.array([2.0, 2.1, 2.25, 2.27, 2.30]) * 1e9
    step, code = largest_step(frequency)
    assert step == pytest.approx(150e6)
    assert code == 1


@pytest.mark.parametrize("steps, worst, code", [
    ([10e6, 30e6, -45e6, 20e6], -45e6, 2),
    ([10e6, -30e6, 45e6, 20e6], 45e6, 2),
    ([-45e6, 30e6, 10e6, 44e6], -45e6, 0),
    ([45e6, -30e6, 10e6, -44e6], 45e6, 0),
])
def test_forward_and_backward_steps(steps, worst, code):
    frequency = 3e9 + np.concatenate([[0.0], np.cumsum(steps)])
    step, found = largest_step(frequency)
    assert step == pytest.approx(worst)
    assert found == code


@pytest.mark.parametrize("frequency", [[], [3e9], [3e9, np.nan, 3.1e9], [[3e9, 3.1e9]]])
def test_largest_step_bad_input(frequency):
    with pytest.raises(MeasureError):
        largest_step(frequency)


def test_worst_seed_picks_largest_magnitude_either_sign():
    base = np.linspace(2e9, 3e9, 11)
    up = base.copy()
    up[3:] += 130e6
    down = base.copy()
    down[6:] -= 400e6
    seed, code, step = worst_seed({1: base, 2: up, 3: down})
    assert (seed, code) == (3, 5)
    assert step == pytest.approx(-300e6)

    down[6:] += 150e6
    seed, code, step = worst_seed({1: base, 2: down, 3: up})
    assert (seed, code) == (3, 2)
    assert step == pytest.approx(230e6)


def test_worst_seed_needs_seeds():
    with pytest.raises(MeasureError):
        worst_seed({})


# f(I) map

def test_map_reproduces_square_root_ring():
    current = np.linspace(0.5e-3, 7e-3, 33)
    frequency = 3.5e12 * np.sqrt(current)
    mapped = frequency_of_current(current, frequency)
    probe = np.array([0.61e-3, 2.345e-3, 6.9e-3])
    np.testing.assert_allclose(mapped(probe), 3.5e12 * np.sqrt(probe), rtol=1e-3)

    # a step of one LSB keeps its local slope
    lsb = 6e-6
    step = mapped(np.array([1e-3 + lsb]))[0] - mapped(np.array([1e-3]))[0]
    assert step == pytest.approx(3.5e12 * lsb / (2 * np.sqrt(1e-3)), rel=5e-3)


def test_map_extends_straight_beyond_the_ends():
    current = np.array([1.0, 2.0, 3.0, 4.0])
    frequency = np.array([10.0, 20.0, 30.0, 40.0])
    mapped = frequency_of_current(current, frequency)
    np.testing.assert_allclose(mapped(np.array([0.5, 4.5])), [5.0, 45.0])
    assert mapped(2.5) == pytest.approx(25.0)


@pytest.mark.parametrize("current, frequency", [
    ([1.0, 2.0], [10.0, 20.0]),
    ([1.0, 3.0, 2.0], [10.0, 20.0, 30.0]),
    ([1.0, 2.0, 3.0], [10.0, 30.0, 20.0]),
    ([1.0, 2.0, np.inf], [10.0, 20.0, 30.0]),
    ([1.0, 2.0, 3.0], [10.0, 20.0]),
])
def test_map_bad_points(current, frequency):
    with pytest.raises(MeasureError):
        frequency_of_current(current, frequency)


# sweep files

def test_read_sweep_good_case():
    current = read_sweep(CASES / "sweep_good.txt", codes=4)
    np.testing.assert_allclose(current, [1.0e-3, 1.1e-3, 1.3e-3, 1.35e-3])


@pytest.mark.parametrize("name", ["sweep_missing_code.txt", "sweep_garbled.txt",
                                  "sweep_no_current.txt", "wrdata_empty.txt", "no_such_file.txt"])
def test_read_sweep_bad_case(name):
    with pytest.raises(MeasureError):
        read_sweep(CASES / name, codes=4)


def test_read_sweep_wrong_code_count():
    with pytest.raises(MeasureError):
        read_sweep(CASES / "sweep_good.txt", codes=1024)


# mismatch netlist

NETLIST = """* cells
.subckt dac VDD VSS IDAC
Nnu0 IDAC G VSS VSS nmos_lvt l=600n nfin=4
Nnu1 IDAC G VSS VSS nmos_lvt l=600n
+ nfin=4
Cw IDAC VSS 1f
.ends dac
.subckt ring VDD VSS VRING
Nna VRING VRING VSS VSS nmos_lvt l=40n nfin=8
.ends ring
"""


def test_seed_netlist_marks_only_the_chosen_cells():
    text, offsets = seed_netlist(NETLIST, seed=3, sigma=0.01, cells=("dac",))
    lines = text.splitlines()
    assert offsets.size == 2
    assert lines[2].endswith(f"delvtrand={offsets[0]:.6e}")
    assert "delvtrand" not in lines[3]
    assert lines[4].endswith(f"delvtrand={offsets[1]:.6e}")
    assert "delvtrand" not in lines[5] and "delvtrand" not in lines[8]

    again, same = seed_netlist(NETLIST, seed=3, sigma=0.01, cells=("dac",))
    assert again == text
    _, other = seed_netlist(NETLIST, seed=4, sigma=0.01, cells=("dac",))
    assert not np.allclose(other, offsets)


def test_seed_netlist_sigma():
    many = NETLIST.replace("Nnu1", "\n".join(f"Nx{k} A G VSS VSS nmos_lvt nfin=1" for k in range(4000))
                           + "\nNnu1")
    _, offsets = seed_netlist(many, seed=1, sigma=0.01, cells=("dac",))
    assert np.std(offsets) == pytest.approx(0.01, rel=0.05)
    assert abs(np.mean(offsets)) < 1e-3


def test_output_netlists_keep_the_dac_offsets(tmp_path):
    cells = MISMATCH_CELLS + OUTPUT_CELLS
    source = tmp_path / "cells.spice"
    source.write_text("".join(f".subckt {cell} A B\nN{cell} A B B B nmos_lvt nfin=2\n.ends {cell}\n"
                              for cell in cells))
    corner = SimpleNamespace(netlist=source, directory=tmp_path)
    steps = write_seed_netlists(corner, [1, 2], 0.01)
    outputs = write_output_netlists(corner, steps, 0.01)

    for seed in (1, 2):
        step_lines = steps[seed].read_text().splitlines()
        output_lines = outputs[seed].read_text().splitlines()
        for number, line in enumerate(output_lines):
            if not line.startswith("N"):
                continue
            assert line.count("delvtrand") == 1
            if line.split()[0][1:] in MISMATCH_CELLS:
                assert line == step_lines[number]
            else:
                assert "delvtrand" not in step_lines[number]
    assert outputs[1].read_text() != outputs[2].read_text()


@pytest.mark.parametrize("text, cells, sigma", [
    (NETLIST, ("dac", "mirror"), 0.01),
    (NETLIST.replace("nfin=8", "nfin=8 delvtrand=0.002"), ("ring",), 0.01),
    (NETLIST, ("dac",), 0.0),
])
def test_seed_netlist_refuses(text, cells, sigma):
    with pytest.raises(BenchError):
        seed_netlist(text, seed=1, sigma=sigma, cells=cells)


# steps that reach into the band

def test_band_steps_keep_only_steps_that_reach_the_band():
    # 2.0, 2.5 (+500 outside), 3.2, 3.3 (+100 across 3.25), 3.28 (-20), 6.2, 6.4 (+200 across
    # 6.25), 7.0 (+600 outside), 6.9 (-100 outside)
    f = np.array([2.0, 2.5, 3.2, 3.3, 3.28, 6.2, 6.4, 7.0, 6.9]) * 1e9
    forward, backward = band_steps({1: f}, 3.25e9, 6.25e9)
    assert forward[:2] == (1, 4) and forward[2] == pytest.approx(2.92e9)
    assert backward[:2] == (1, 3) and backward[2] == pytest.approx(-20e6)


def test_band_steps_over_seeds():
    a = np.array([3.3, 3.32, 3.31, 3.35]) * 1e9
    b = np.array([3.3, 3.34, 3.30, 3.33]) * 1e9
    forward, backward = band_steps({1: a, 2: b}, 3.25e9, 6.25e9)
    assert forward[:2] == (1, 2) and forward[2] == pytest.approx(40e6)
    assert backward[:2] == (2, 1) and backward[2] == pytest.approx(-40e6)


def test_band_steps_without_a_backward_step():
    forward, backward = band_steps({1: np.array([3.3, 3.4, 3.5]) * 1e9}, 3.25e9, 6.25e9)
    assert forward[2] == pytest.approx(100e6)
    assert backward is None


@pytest.mark.parametrize("frequencies, low, high", [
    ({}, 3.25e9, 6.25e9),
    ({1: np.array([2.0, 2.1, 2.2]) * 1e9}, 3.25e9, 6.25e9),
    ({1: np.array([3.3, 3.4, 3.5]) * 1e9}, 6.25e9, 3.25e9),
    ({1: np.array([3.3, np.nan, 3.5]) * 1e9}, 3.25e9, 6.25e9),
])
def test_band_steps_refuse(frequencies, low, high):
    with pytest.raises(MeasureError):
        band_steps(frequencies, low, high)


def test_three_sigma_ends_from_the_seeds_spread():
    low, high, sigma_low, sigma_high = steps.three_sigma_ends(2.0e9, 9.0e9, [1.9e9, 2.1e9],
                                                              [8.8e9, 9.2e9])
    # two seeds 0.2 GHz apart have a sample deviation of 0.1 * sqrt(2) GHz
    assert sigma_low == pytest.approx(0.1e9 * np.sqrt(2))
    assert sigma_high == pytest.approx(0.2e9 * np.sqrt(2))
    assert low == pytest.approx(2.0e9 + 3 * 0.1e9 * np.sqrt(2))
    assert high == pytest.approx(9.0e9 - 3 * 0.2e9 * np.sqrt(2))


@pytest.mark.parametrize("seeds_low, seeds_high", [([2e9], [9e9]), ([2e9, 2e9], [9e9]),
                                                   ([2e9, np.nan], [9e9, 9e9])])
def test_three_sigma_ends_need_two_finite_seeds_at_both_ends(seeds_low, seeds_high):
    with pytest.raises(MeasureError):
        steps.three_sigma_ends(2e9, 9e9, seeds_low, seeds_high)


def test_pushing_is_the_change_over_twice_the_step_with_its_sign():
    assert steps.pushing(6.26e9, 6.24e9, 0.010) == pytest.approx(1e9)
    assert steps.pushing(6.24e9, 6.26e9, 0.010) == pytest.approx(-1e9)


@pytest.mark.parametrize("above, below, step", [(6.26e9, 6.24e9, 0.0), (np.inf, 6.24e9, 0.01)])
def test_pushing_fails_without_a_step_or_a_finite_frequency(above, below, step):
    with pytest.raises(MeasureError):
        steps.pushing(above, below, step)
