"""Tests of the duty-cycle measurement on signals with known answers."""

from pathlib import Path

import numpy as np
import pytest

from model.measure import (MeasureError, duty_cycle, high_times, output_duty,
                           output_mean_difference, window_mean, worst_duty)

CASES = Path(__file__).parent / "cases"
PERIOD = 160e-12
SWING = 0.7


def clock(t, rising, falling, edge=20e-12):
    """Clock of the given period that crosses SWING / 2 rising at rising + k PERIOD and falling
    at falling + k PERIOD, with linear edges."""
    points = []
    for k in range(-1, int(t[-1] / PERIOD) + 2):
        for at, low, high in ((rising + k * PERIOD, 0.0, SWING), (falling + k * PERIOD, SWING, 0.0)):
            points += [(at - edge / 2, low), (at + edge / 2, high)]
    points.sort()
    return np.interp(t, [p[0] for p in points], [p[1] for p in points])


T = np.arange(0, 16 * PERIOD, 0.7e-12)


# one signal

def test_forty_percent_with_finite_edges():
    # rising at 31 ps, falling 64 ps later, with unequal edges
    v = clock(T, 31e-12, 95e-12, edge=25e-12)
    assert duty_cycle(T, v, SWING / 2, 0.0, 12) == pytest.approx(40.0, abs=0.01)
    high, period = high_times(T, v, SWING / 2, 0.0, 12)
    np.testing.assert_allclose(high, 64e-12, rtol=0, atol=0.01e-12)
    np.testing.assert_allclose(period, PERIOD, rtol=0, atol=0.01e-12)


def test_inverted_signal_gives_the_complement():
    v = clock(T, 31e-12, 95e-12)
    assert duty_cycle(T, SWING - v, SWING / 2, 0.0, 12) == pytest.approx(60.0, abs=0.01)


def test_level_moves_the_crossings():
    # 20 ps edges, so a level at a quarter of the swing widens the high time by 10 ps
    v = clock(T, 31e-12, 95e-12)
    assert duty_cycle(T, v, SWING / 4, 0.0, 12) == pytest.approx(100 * 74e-12 / PERIOD, abs=0.01)


def test_only_cycles_after_start_count():
    # 30 % for the first 6 periods, then 45 %
    early = clock(T, 31e-12, 79e-12)
    late = clock(T, 31e-12, 103e-12)
    v = np.where(T < 6 * PERIOD, early, late)
    assert duty_cycle(T, v, SWING / 2, 0.0, 4) == pytest.approx(30.0, abs=0.01)
    assert duty_cycle(T, v, SWING / 2, 6 * PERIOD, 8) == pytest.approx(45.0, abs=0.01)


@pytest.mark.parametrize("cycles, message", [
    (16, "16 rising crossings .* 17 are needed"),
    (0, "whole number"),
    (2.5, "whole number"),
])
def test_duty_refuses_cycles(cycles, message):
    v = clock(T, 31e-12, 95e-12)
    with pytest.raises(MeasureError, match=message):
        duty_cycle(T, v, SWING / 2, 0.0, cycles)


def test_duty_of_a_stopped_signal():
    with pytest.raises(MeasureError, match="0 rising crossings"):
        duty_cycle(T, np.full(T.size, 0.2), SWING / 2, 0.0, 4)


def test_duty_refuses_a_glitch():
    # an extra pulse inside the third period
    v = clock(T, 31e-12, 95e-12)
    v[(T > 2 * PERIOD + 120e-12) & (T < 2 * PERIOD + 130e-12)] = SWING
    with pytest.raises(MeasureError, match="irregular"):
        duty_cycle(T, v, SWING / 2, 0.0, 6)


# both outputs from a waveform file

def test_output_duty_good_case():
    # OUTP 40 %, OUTN 56 %, and OUTP - OUTN crosses midway between them, 42 %
    duties, drifts, frequency = output_duty(CASES / "duty_good.txt", SWING, 0.0, 4)
    assert duties == pytest.approx({"OUTP": 40.0, "OUTN": 56.0, "OUTP-OUTN": 42.0}, abs=1e-6)
    assert drifts == pytest.approx({"OUTP": 0.0, "OUTN": 0.0, "OUTP-OUTN": 0.0}, abs=1e-6)
    assert frequency == pytest.approx(1 / PERIOD, rel=1e-9)


def test_output_duty_drift(tmp_path):
    # OUTP steps from 40 % to 46 % after 8 periods
    t = np.arange(0, 18 * PERIOD, 0.7e-12)
    positive = np.where(t < 8 * PERIOD + 31e-12, clock(t, 31e-12, 95e-12), clock(t, 31e-12, 104.6e-12))
    negative = SWING - positive
    path = tmp_path / "drift.txt"
    np.savetxt(path, np.column_stack([t, positive, negative]), fmt="% .15e",
               header="time v(OUTP) v(OUTN)", comments=" ")
    duties, drifts, _ = output_duty(path, SWING, 0.0, 16)
    assert duties["OUTP"] == pytest.approx(43.0, abs=0.01)
    assert drifts["OUTP"] == pytest.approx(6.0, abs=0.01)
    # OUTN's periods start at OUTP's falling edges, so the one that holds the step is 9.6 ps longer
    assert drifts["OUTN"] == pytest.approx(100 * (86.4 / 160 - 8 * 96 / (8 * 160 + 9.6)), abs=0.01)
    assert drifts["OUTP-OUTN"] == pytest.approx(6.0, abs=0.01)


@pytest.mark.parametrize("name, message", [
    ("duty_absent.txt", "cannot read"),
    ("duty_garbled.txt", "duty_garbled.txt:5: not a number"),
    ("duty_no_outn.txt", "no column v\\(outn\\)"),
])
def test_output_duty_bad_case(name, message):
    with pytest.raises(MeasureError, match=message):
        output_duty(CASES / name, SWING, 0.0, 4)


def test_output_duty_needs_its_cycles():
    with pytest.raises(MeasureError, match="5 are needed"):
        output_duty(CASES / "duty_good.txt", SWING, 30e-12, 4)
    with pytest.raises(MeasureError, match="2 whole cycles"):
        output_duty(CASES / "duty_good.txt", SWING, 0.0, 1)


# worst over seeds and outputs

@pytest.mark.parametrize("duties, key, duty", [
    ({"a": 47.0, "b": 52.5}, "a", 47.0),
    ({"b": 52.5, "a": 47.0}, "a", 47.0),
    ({"a": 48.5, "b": 53.0}, "b", 53.0),
    ({"b": 53.0, "a": 48.5}, "b", 53.0),
])
def test_worst_duty(duties, key, duty):
    found = worst_duty(duties)
    assert found[:2] == (key, duty)
    assert found[2] == pytest.approx(abs(duty - 50))


@pytest.mark.parametrize("duties", [{}, {"a": 50.0, "b": float("nan")}])
def test_worst_duty_bad_input(duties):
    with pytest.raises(MeasureError):
        worst_duty(duties)


# time average

def test_window_mean_over_whole_periods():
    t = np.linspace(0, 10e-9, 7001)
    v = 0.19 + 0.2 * np.sin(2 * np.pi * 1e9 * t + 0.3)
    assert window_mean(t, v, 1.5e-9, 7.5e-9) == pytest.approx(0.19, abs=1e-6)


def test_window_mean_interpolates_the_ends():
    # uneven samples of a ramp; the window ends fall between samples
    t = np.array([0.0, 1.0, 1.5, 4.0, 6.0])
    assert window_mean(t, 2 * t, 0.4, 5.3) == pytest.approx(5.7)


@pytest.mark.parametrize("start, stop", [(2.0, 2.0), (3.0, 1.0), (-1.0, 2.0), (1.0, 7.0)])
def test_window_mean_refuses_windows(start, stop):
    t = np.array([0.0, 1.0, 1.5, 4.0, 6.0])
    with pytest.raises(MeasureError, match="window"):
        window_mean(t, t, start, stop)


def test_nodeset_from_raw_takes_the_first_point_and_leaves_out_internal_nodes(tmp_path):
    import numpy as np

    from sim import deck

    names = ["time", "v(a)", "v(n.x.m1#d)", "i(vdd)", "v(xpll.vring)"]
    header = ("Title: t\nDate: d\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: {len(names)}\nNo. Points: 2\nVariables:\n"
              + "".join(f"\t{k}\t{name}\tvoltage\n" for k, name in enumerate(names))
              + "Binary:\n")
    data = np.array([[0.0, 0.1, 0.2, -1e-3, 0.36], [1e-12, 0.5, 0.6, -2e-3, 0.37]], dtype="<f8")
    raw = tmp_path / "op.raw"
    raw.write_bytes(header.encode("ascii") + data.tobytes())
    path = deck.nodeset_from_raw(raw, tmp_path / "op.spice")
    assert path.read_text() == ".nodeset\n+ v(a)=0.1\n+ v(xpll.vring)=0.36\n"
    assert not raw.exists()


def test_nodeset_from_raw_refuses_a_short_file(tmp_path):
    from sim import deck

    raw = tmp_path / "op.raw"
    raw.write_bytes(b"Title: t\nFlags: real\nNo. Variables: 2\nVariables:\n"
                    b"\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n\x00\x00")
    with pytest.raises(deck.BenchError, match="first point"):
        deck.nodeset_from_raw(raw, tmp_path / "op.spice")


# mean difference of the two outputs

def test_mean_difference_is_vdd_times_the_duty_difference(tmp_path):
    positive = clock(T, 10e-12, 10e-12 + 0.52 * PERIOD)
    negative = clock(T, 10e-12 + 0.52 * PERIOD, 10e-12 + 0.52 * PERIOD + 0.49 * PERIOD)
    path = tmp_path / "wave.txt"
    with open(path, "w", encoding="ascii") as handle:
        handle.write("time v(outp) v(outn)\n")
        for row in zip(T, positive, negative):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    assert output_mean_difference(path, 0.0, 8) == pytest.approx(SWING * 0.03, abs=2e-4)


def test_mean_difference_needs_whole_cycles(tmp_path):
    with pytest.raises(MeasureError):
        output_mean_difference(tmp_path / "none.txt", 0.0, 0)
