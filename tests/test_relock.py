"""Tests of the standby leakage arithmetic and the leakage sweep's reader, on known numbers."""

from pathlib import Path

import numpy as np
import pytest

from benches import relock
from sim import deck, leakage
from model import fit
from model.measure import MeasureError
from model.standby import (droop, node_move, read_leakage, shared_step, worst_phase,
                           worst_phase_over, worst_signed)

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
    current, move = leakage.effective_leak(table, 0.33, 1.2e-12)
    assert current == pytest.approx(-6.5e-11, rel=1e-9)
    assert move == pytest.approx(6.5e-11 * relock.STANDBY_S / 1.2e-12, rel=1e-9)


# leakage at the lock levels

def level_table(c1_a, slope_a_per_v, centre_v):
    """A sweep with a constant C1 current and a VCTRL current linear about centre_v."""
    vctrl = np.linspace(0.1, 0.6, 26)
    total = slope_a_per_v * (vctrl - centre_v)
    return {"vctrl": vctrl, "c1": np.full(26, c1_a), "lpf": total, "pump": np.zeros(26),
            "gm": np.zeros(26), "vctrl_total": total}


def three_levels(c1_by_level, slope=0.0, centre=0.35):
    levels = {"vmid": 0.35, "vctrl_min": 0.13, "vctrl_max": 0.57}
    tables = {level: level_table(c1_by_level[level], slope, centre) for level in levels}
    return leakage.Leakage(tables, levels, True)


def test_each_level_is_read_at_its_own_sweep_and_voltage():
    measured = three_levels({"vmid": 3e-11, "vctrl_min": -3.2e-9, "vctrl_max": 2.4e-9},
                            slope=1e-8)
    currents = leakage.standby_currents(measured, 1.2e-12)
    assert [item.level for item in currents] == list(leakage.LEVELS)
    assert [item.volts for item in currents] == [0.35, 0.13, 0.57]
    np.testing.assert_allclose([item.c1_a for item in currents], [3e-11, -3.2e-9, 2.4e-9])
    np.testing.assert_allclose([item.vctrl_a for item in currents],
                               [0.0, 1e-8 * (0.13 - 0.35), 1e-8 * (0.57 - 0.35)], atol=1e-20)


def test_effective_leak_starts_from_the_level():
    # g t / C = 1 about 0.35 V, so each end relaxes by 1 - 1/e of its distance
    conductance, capacitance = 1e-8, relock.STANDBY_S * 1e-8
    measured = three_levels({"vmid": 0.0, "vctrl_min": 0.0, "vctrl_max": 0.0},
                            slope=conductance)
    moves = {item.level: item.vctrl_move_v
             for item in leakage.standby_currents(measured, capacitance)}
    assert moves["vmid"] == pytest.approx(0.0, abs=1e-9)
    assert moves["vctrl_min"] == pytest.approx(0.22 * (1 - np.exp(-1.0)), rel=1e-5)
    assert moves["vctrl_max"] == pytest.approx(-0.22 * (1 - np.exp(-1.0)), rel=1e-5)


def test_c1_figure_is_the_worst_level_with_its_sign():
    measured = three_levels({"vmid": 3e-11, "vctrl_min": -3.2e-9, "vctrl_max": 2.4e-9})
    c1 = leakage.c1_at_levels(measured)
    assert worst_signed(c1) == -3.2e-9
    assert min(c1) == -3.2e-9 and max(c1) == 2.4e-9


@pytest.mark.parametrize("tunnelling", [True, False])
def test_deck_sweeps_vctrl_once_for_each_level_of_c1(tunnelling, tmp_path):
    # the deck includes the cells merged, with the DAC written for its code
    cells = tmp_path / "cells.spice"
    cells.write_text("".join((deck.ROOT / "blocks" / f"{cell}.sp").read_text()
                             for cell in ("bias", "dac", "mirror", "gm", "ring", "sscp", "lpf")))
    corner = deck.Corner("ff", 0.735, 125.0, tmp_path, Path("header.spice"), cells)
    result = fit.Fit(corner="ff", vdd=0.735, vmid=0.339, vctrl_min=0.13, vctrl_max=0.57,
                     pd_common=0.18, dco=[(0, 3e9, 2e9), (1023, 8e9, 2e9)])
    lines = leakage.leakage_deck(corner, result, tunnelling).splitlines()
    alters = [index for index, line in enumerate(lines) if line.startswith("alter Vc1")]
    assert [lines[index] for index in alters] == ["alter Vc1 dc = 0.339000",
                                                  "alter Vc1 dc = 0.130000",
                                                  "alter Vc1 dc = 0.570000"]
    # 0.022 V steps, three of them past each end of the pump's range
    for index, level in zip(alters, leakage.LEVELS):
        assert lines[index + 1] == "dc Vvctrl 0.064000 0.647000 0.022000"
        assert lines[index + 2].startswith(f"wrdata {leakage.sweep_file(level)} i(Vc1)")
    assert any(line.startswith("altermod") for line in lines) != tunnelling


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


def peaked(peaks):
    """A slowness with a sharp peak a key, its height a key above its own floor."""
    def slowness(key, phase):
        peak, height = peaks[key]
        distance = abs((phase - peak + 0.5) % 1.0 - 0.5)
        return height - np.log(distance + 1e-12)
    return slowness


def test_search_over_keys_refines_only_the_slowest_key():
    found = worst_phase_over(peaked({"low": (0.21, 0.0), "high": (0.7634, 5.0)}), ["low", "high"])
    assert len(found["low"]) == 32
    assert len(found["high"]) > 32
    phase = max(found["high"], key=lambda item: item[1])[0]
    assert abs((phase - 0.7634 + 0.5) % 1.0 - 0.5) <= 1.0 / 16384


def test_search_over_keys_refines_the_first_of_equal_keys():
    found = worst_phase_over(peaked({"a": (0.5, 0.0), "b": (0.5, 0.0)}), ["a", "b"])
    assert len(found["a"]) > 32
    assert len(found["b"]) == 32


def test_search_over_keys_runs_every_coarse_phase_of_every_key_first():
    calls = []

    def slowness(key, phase):
        calls.append(key)
        return phase if key == "b" else 0.0

    worst_phase_over(slowness, ["a", "b", "c"], coarse=4, levels=1, points=4)
    assert calls[:12] == ["a"] * 4 + ["b"] * 4 + ["c"] * 4
    assert set(calls[12:]) == {"b"}


def test_search_over_keys_needs_a_key():
    with pytest.raises(MeasureError):
        worst_phase_over(lambda key, phase: 1.0, [])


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


# slowest relock over restart phases and lock levels

def runs(*times_us):
    return [{"phase": index / len(times_us), "relock_s": time * 1e-6}
            for index, time in enumerate(times_us)]


def level_relock(level, results):
    currents = leakage.Standby(level, 0.3, 0.0, 0.0, 0.0, 0.0)
    return relock.LevelRelock(currents, results, 0.0, 0.0, 246, 5, 61)


def test_slowest_restart_is_the_longest_relock():
    assert relock.slowest_restart(runs(0.05, 0.24, 0.11))["phase"] == pytest.approx(1 / 3)


def test_slowest_restart_keeps_the_first_of_equal_times():
    assert relock.slowest_restart(runs(0.3, 0.1, 0.3))["phase"] == 0.0


@pytest.mark.parametrize("results", [[], runs(0.1, np.nan, 0.2)])
def test_slowest_restart_refuses_bad_input(results):
    with pytest.raises(deck.BenchError):
        relock.slowest_restart(results)


def test_slowest_level_is_the_level_with_the_longest_relock():
    # the end level's coarse grid is faster but its slowest restart is the longest
    relocks = [level_relock("vmid", runs(0.11, 0.24, 0.05)),
               level_relock("vctrl_min", runs(0.02, 0.31, 0.03)),
               level_relock("vctrl_max", runs(0.20, 0.22, 0.21))]
    worst = relock.slowest_level(relocks)
    assert worst.currents.level == "vctrl_min"
    assert worst.slowest()["relock_s"] == pytest.approx(0.31e-6)


def test_slowest_level_does_not_follow_the_list_order():
    relocks = [level_relock("vmid", runs(0.1)), level_relock("vctrl_min", runs(0.2)),
               level_relock("vctrl_max", runs(0.9))]
    assert relock.slowest_level(relocks).currents.level == "vctrl_max"
    assert relock.slowest_level(relocks[::-1]).currents.level == "vctrl_max"


def test_slowest_level_keeps_the_first_of_equal_times():
    relocks = [level_relock("vmid", runs(0.4)), level_relock("vctrl_min", runs(0.4)),
               level_relock("vctrl_max", runs(0.1))]
    assert relock.slowest_level(relocks).currents.level == "vmid"


def test_slowest_level_fails_when_a_level_has_no_runs():
    relocks = [level_relock("vmid", runs(0.4)), level_relock("vctrl_min", [])]
    with pytest.raises(deck.BenchError):
        relock.slowest_level(relocks)


def test_slowest_level_fails_without_levels():
    with pytest.raises(deck.BenchError):
        relock.slowest_level([])


def test_a_move_outward_from_an_end_stays_in_the_widened_sweep():
    # a node at the top end charged further up by 1 nA on 2 pF for 100 us moves +50 mV
    vctrl = np.arange(0.064, 0.6471, 0.022)
    table = {"vctrl": vctrl, "vctrl_total": np.full(len(vctrl), -1e-9)}
    effective, move = leakage.effective_leak(table, 0.57, 2e-12)
    assert move == pytest.approx(0.05, rel=1e-3)
    assert effective == pytest.approx(-1e-9, rel=1e-3)


def test_worst_vctrl_figure_leaves_out_the_margin():
    levels = {"vmid": 0.35, "vctrl_min": 0.13, "vctrl_max": 0.57}
    vctrl = np.array([0.064, 0.086, 0.108, 0.13, 0.35, 0.57, 0.592, 0.614])
    inside = leakage.pump_range(vctrl, levels)
    assert list(vctrl[inside]) == [0.13, 0.35, 0.57]


def test_a_sweep_without_the_pump_range_fails():
    levels = {"vmid": 0.35, "vctrl_min": 0.13, "vctrl_max": 0.57}
    with pytest.raises(MeasureError, match="inside the pump's range"):
        leakage.pump_range(np.array([0.6, 0.7]), levels)


# settings held after the wake-ups

def test_runs_that_ended_at_another_code_are_counted():
    results = [{"relock_code": code} for code in (246, 246, 247, 246, 245)]
    assert relock.moved_runs(results, "relock_code") == 2
    assert relock.moved_runs(results[:2], "relock_code") == 0


def test_a_level_takes_the_settings_of_its_slowest_run(tmp_path):
    runs = [{"phase": 0.1, "relock_s": 1e-6, "relock_code": 246, "relock_trim": 5,
             "relock_gain_counts": 59, "c1_droop_v": -1e-3, "vctrl_move_v": 2e-3},
            {"phase": 0.2, "relock_s": 3e-6, "relock_code": 247, "relock_trim": 6,
             "relock_gain_counts": 60, "c1_droop_v": -1e-3, "vctrl_move_v": 2e-3}]
    currents = leakage.Standby(level="vctrl_min", volts=0.12, c1_a=-1e-3 * 64e-12 / relock.STANDBY_S,
                               vctrl_a=0.0, vctrl_effective_a=0.0, vctrl_move_v=2e-3)
    fitted = fit.Fit(corner="ff", vdd=0.735, lpf_c1=64e-12, lpf_c2=1.2e-12)
    level = relock.relock_at_level(currents, runs, fitted)
    assert (level.code, level.trim, level.gain) == (247, 6, 60)
