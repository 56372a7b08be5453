"""Tests of the duty detector's flip-point deck, log reader and bisection checks."""

import shutil

import pytest

from sim import deck, duty_detector
from sim.blocks.header import write_header

BLOCK = deck.ROOT / "blocks" / "dutydet.sp"


def bisection(flip, swap, reach=duty_detector.REACH, steps=duty_detector.STEPS):
    """The runs that the deck's control loop makes for a comparator flipping at flip."""
    def level(x):
        return float((x > flip) if swap == 0 else (x < flip))

    high, low = (reach, -reach) if swap == 0 else (-reach, reach)
    points = [(high, level(high)), (low, level(low))]
    for _ in range(steps):
        middle = (high + low) / 2
        points.append((middle, level(middle)))
        if level(middle) > 0.5:
            high = middle
        else:
            low = middle
    return points


def log_of(points_by_swap):
    lines = ["Circuit: dutydet flip points", "No. of Data Rows : 531"]
    for swap, points in points_by_swap.items():
        lines += [f"flip {swap} {x:.6g} {level:.6g}" for x, level in points]
    return "\n".join(lines + ["VIOCLK_RUN_COMPLETE"]) + "\n"


# deck

def test_deck_bisects_both_swap_levels():
    text = duty_detector.flip_deck("corner.sp", "cells_merged.spice")
    assert "Xdet VDD 0 CLK SWAP SWAPB OUTP OUTN DEC dutydet" in text
    assert text.count(f"repeat {duty_detector.STEPS}") == 2
    assert "alter Vsw dc=$&vsup" in text and "alter Vswb dc=0" in text
    assert text.count("tran 2p") == 6
    assert all(line in text for line in deck.GATE_TUNNELLING_OFF)
    assert text.rstrip().endswith(".end")


def test_bracket_resolves_past_the_required_resolution():
    span = 2 * duty_detector.REACH / 2 ** duty_detector.STEPS
    assert span < duty_detector.RESOLUTION


# log

def test_read_points_keeps_run_order():
    points = duty_detector.read_points(
        "flip 0 0.025 0.999977\nflip 0 -0.025 1.36885E-06\nnoise\nflip 1 -6.10355E-06 0.999977\n")
    assert points[0] == [(0.025, 0.999977), (-0.025, 1.36885e-06)]
    assert points[1] == [(-6.10355e-06, 0.999977)]


def test_read_points_refuses_an_unknown_swap_level():
    with pytest.raises(deck.BenchError, match="SWAP = 2"):
        duty_detector.read_points("flip 2 0.01 1\n")


def test_read_points_refuses_an_unreadable_number():
    with pytest.raises(deck.BenchError, match="unreadable"):
        duty_detector.read_points("flip 0 0.01 nan?\n")


# flip points

@pytest.mark.parametrize("swap", [0, 1])
@pytest.mark.parametrize("flip", [0.0031, -0.00042, 0.0])
def test_flip_point_of_a_clean_bisection(swap, flip):
    points = duty_detector.read_points(log_of({swap: bisection(flip, swap)}))[swap]
    assert duty_detector.flip_point(points, swap) == pytest.approx(flip, abs=1e-5)


def test_flip_point_refuses_a_comparator_that_never_flips():
    points = [(x, 1.0) for x, _ in bisection(0.0, 0)]
    with pytest.raises(deck.BenchError, match="never flips"):
        duty_detector.flip_point(points, 0)


def test_flip_point_refuses_a_flip_outside_the_bracket():
    points = bisection(0.04, 0)
    with pytest.raises(deck.BenchError, match="never flips"):
        duty_detector.flip_point(points, 0)


def test_flip_point_refuses_an_undecided_run():
    points = bisection(0.001, 1)
    points[5] = (points[5][0], 0.48)
    with pytest.raises(deck.BenchError, match="did not decide"):
        duty_detector.flip_point(points, 1)


def test_flip_point_refuses_decisions_that_cross_over():
    points = bisection(0.001, 0) + [(0.002, 0.0)]
    with pytest.raises(deck.BenchError, match="not monotonic"):
        duty_detector.flip_point(points, 0)


def test_flip_point_refuses_a_coarse_bracket():
    points = bisection(0.001, 0, steps=4)
    with pytest.raises(deck.BenchError, match="only known to"):
        duty_detector.flip_point(points, 0)


def test_flip_point_refuses_a_missing_run():
    with pytest.raises(deck.BenchError, match="2 runs"):
        duty_detector.flip_point(bisection(0.001, 0)[:2], 0)


def test_flip_points_refuses_a_log_without_runs(tmp_path, monkeypatch):
    corner = deck.Corner("tt", 0.7, 25, tmp_path, tmp_path / "corner.sp", BLOCK)
    monkeypatch.setattr(deck, "run_ngspice", lambda *args: ("VIOCLK_RUN_COMPLETE\n", 0.1))
    with pytest.raises(deck.BenchError, match="0 runs"):
        duty_detector.flip_points(corner, BLOCK)


def test_flip_points_passes_on_a_failed_run(tmp_path, monkeypatch):
    corner = deck.Corner("tt", 0.7, 25, tmp_path, tmp_path / "corner.sp", BLOCK)

    def failed(*args):
        raise deck.BenchError("dutydet_dutydet: the run did not reach its end")

    monkeypatch.setattr(deck, "run_ngspice", failed)
    with pytest.raises(deck.BenchError, match="did not reach its end"):
        duty_detector.flip_points(corner, BLOCK)


def test_flip_points_reads_both_levels(tmp_path, monkeypatch):
    corner = deck.Corner("tt", 0.7, 25, tmp_path, tmp_path / "corner.sp", BLOCK)
    log = log_of({0: bisection(0.0021, 0), 1: bisection(-0.0019, 1)})
    monkeypatch.setattr(deck, "run_ngspice", lambda *args: (log, 0.1))
    f0, f1 = duty_detector.flip_points(corner, BLOCK)
    assert f0 == pytest.approx(0.0021, abs=1e-5)
    assert f1 == pytest.approx(-0.0019, abs=1e-5)


# the nominal detector on transistors

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_nominal_detector_at_tt(tmp_path):
    write_header("tt", tmp_path)
    corner = deck.Corner("tt", 0.7, 25, tmp_path, tmp_path / "corner.sp", BLOCK)
    f0, f1 = duty_detector.flip_points(corner, BLOCK)
    assert abs(f0) < 0.05e-3 and abs(f1) < 0.05e-3
