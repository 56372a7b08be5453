"""Tests of the handover bench's deck and figures on decks and waveforms with known answers."""

from pathlib import Path

import numpy as np
import pytest

from benches import handover, loop
from model.measure import MeasureError
from sim import deck
from sim.preset import RING_START

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.665
VMID = 0.30525
GATE = 0.536679


@pytest.fixture
def corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "blocks" / "dac.sp").read_text())
    return deck.Corner(name="ss", vdd=VDD, temp=125, directory=tmp_path,
                       header=tmp_path / "header.spice", netlist=netlist)


def preset(first_crossing=2.2e-9, delay=45e-12):
    falling = first_crossing + np.arange(40) / loop.F_TARGET
    return {"code": 697, "delay": delay, "initial": {**RING_START, "xpll.vctrl": 0.31},
            "at_mid": {"vmid": VMID, "falling": falling}}


# the deck

def plain_deck(corner, **keywords):
    return deck.top_deck(corner, "test", deck.Controls(code=697), ref_first_edge=2e-9,
                         stop=10e-9, saves=["v(xpll.p0)"], **keywords)


def test_the_handover_deck(corner):
    text, first_edge, fall = handover.handover_deck(corner, preset(), 12, GATE, "1p")
    lines = text.splitlines()

    # the sample 20 ps ahead of the first falling crossing after 2 ns, BOOST falling 37.5
    # periods after that edge
    assert first_edge == pytest.approx(2.2e-9 - 20e-12 - 45e-12, abs=1e-15)
    assert fall == pytest.approx(first_edge + 37.5 * deck.T_REF, abs=1e-15)
    assert f"Vref REFSRC 0 PULSE(0 {{vdd}} {first_edge - 10e-12:.6e} 20p 20p 1.98n 4n)" in lines
    assert f"Vd_BOOST BOOST_B 0 PWL(0 0 {fall:.6e} 0 {fall + 20e-12:.6e} {{vdd}})" in lines
    assert handover.HELD_BOOST not in lines
    assert f"Xd_BOOST 0 VDDB BOOST_B BOOST {deck.KIT_INVERTER}" in lines

    # the gate line, C1 and VCTRL preset, the ring started as the probes start it
    (ic,) = [line for line in lines if line.startswith(".ic ")]
    values = dict(word.split("=") for word in ic.split()[1:])
    assert float(values["v(xpll.xdac.gate)"]) == pytest.approx(GATE, abs=1e-6)
    assert float(values["v(xpll.vctrl)"]) == pytest.approx(VMID, abs=1e-6)
    assert float(values["v(xpll.xlpf.c1t)"]) == pytest.approx(VMID, abs=1e-6)
    assert float(values["v(xpll.p0)"]) == RING_START["xpll.p0"]

    # gate tunnelling on, the weak shunt and the bench's own step
    assert "altermod" not in text
    assert ".options method=trap rshunt=1e12" in lines
    stop = first_edge + (handover.BOOST_CYCLES + handover.AFTER_CYCLES) * deck.T_REF + 0.2e-9
    assert f"tran 1p {stop:.6e} 0 1p" in lines
    assert "v(xpll.xdac.gate)" in [line for line in lines if line.startswith("wrdata")][0]


def test_the_other_controls_stay_as_the_loop_bench_has_them(corner):
    text, _, _ = handover.handover_deck(corner, preset(), 12, GATE, "1p")
    held = {line.split()[0]: line.split()[-1] for line in text.splitlines()
            if line.startswith("Vd_") and "PWL" not in line}
    # an inverter drives each line, so a line that is low has its input at vdd
    assert held["Vd_FAST"] == "{vdd}" and held["Vd_PRESET"] == "{vdd}"
    assert held["Vd_EN"] == "0"
    # TRIM 12 is 1100
    assert [held[f"Vd_TRIM{k}"] for k in range(4)] == ["{vdd}", "{vdd}", "0", "0"]


def test_a_deck_without_boost_held_high_is_refused(corner):
    low = plain_deck(corner)
    with pytest.raises(deck.BenchError, match="BOOST"):
        handover.boost_falling(low, 150e-9)
    high = deck.top_deck(corner, "test", deck.Controls(code=697, boost=1), ref_first_edge=2e-9,
                         stop=10e-9, saves=["v(xpll.p0)"])
    with pytest.raises(deck.BenchError, match="BOOST"):
        handover.boost_falling(high + high, 150e-9)


# the figures on a waveform with a known walk

FIRST = 2.1e-9
EDGE = 20e-12


def ramps(times, edges):
    """A rail-to-rail wave falling at each of times and rising at each of edges, 20 ps edges."""
    points = sorted([(t - EDGE / 2, VDD) for t in times] + [(t + EDGE / 2, 0.0) for t in times]
                    + [(t - EDGE / 2, 0.0) for t in edges] + [(t + EDGE / 2, VDD) for t in edges])
    return np.array([p[0] for p in points]), np.array([p[1] for p in points])


def walking_wave(slow_ppm=500.0, lead=10e-12, cycles=100, fall_cycles=37.5):
    """SMP falling at each sampling instant; the ring on target with its falling crossing lead
    after each instant until fall, then slow by slow_ppm; VCTRL rising 1 mV/us, then 0.2."""
    t = np.arange(0, FIRST + cycles * deck.T_REF + 0.2e-9, 1e-12)
    samples = FIRST + deck.T_REF * np.arange(cycles + 1)
    knots, levels = ramps(samples, samples - deck.T_REF / 2)
    smp = np.interp(t, knots, levels, left=0.0)
    fall = FIRST + fall_cycles * deck.T_REF
    f_slow = loop.F_TARGET * (1 - slow_ppm * 1e-6)
    cycles_done = np.where(t < fall, (t - FIRST - lead) * loop.F_TARGET,
                           (fall - FIRST - lead) * loop.F_TARGET + (t - fall) * f_slow)
    # falling crossings of sin where the ring's phase is a whole cycle
    differential = -0.3 * np.sin(2 * np.pi * cycles_done)
    vctrl = np.where(t < fall, 0.305 + 1e3 * t, 0.305 + 1e3 * fall + 200.0 * (t - fall))
    boost = np.interp(t, [0.0, fall - EDGE / 2, fall + EDGE / 2], [VDD, VDD, 0.0])
    wave = {"time": t, "v(xpll.smp)": smp, "v(xpll.p0)": 0.35 + differential / 2,
            "v(xpll.n0)": 0.35 - differential / 2, "v(xpll.vctrl)": vctrl,
            "i(vdd)": np.full(t.size, -5e-3), "v(boost)": boost}
    return wave, samples, fall, f_slow


def true_errors(samples, fall, f_slow, lead=10e-12):
    """Each instant's error, from the ring's slowed phase after fall."""
    late = samples > fall
    errors = np.full(samples.size, lead)
    behind = (samples[late] + lead - fall) * (loop.F_TARGET / f_slow - 1)
    errors[late] += behind
    return errors


def walking_corner():
    return deck.Corner(name="ss", vdd=VDD, temp=125, directory=Path("."), header=Path("h"),
                       netlist=Path("n"))


@pytest.mark.parametrize("slow_ppm", [500.0, -600.0])
def test_the_figures_of_a_walk_past_half_a_period(slow_ppm):
    wave, samples, fall, f_slow = walking_wave(slow_ppm)
    result = handover.handover_figures(wave, walking_corner(), fall)
    expected = true_errors(samples, fall, f_slow)

    np.testing.assert_allclose(result["edges"], samples, rtol=0, atol=1e-15)
    # past the wrap an error is taken to the next crossing, one slowed period away, and put back
    # by the nominal period, which leaves 0.08 ps at 500 ppm
    np.testing.assert_allclose(result["errors"], expected, rtol=0, atol=0.1e-12)
    # the walk passes half a DCO period, so only the continuous history gives it
    assert abs(result["walk"]) > 80e-12
    assert result["walk"] == pytest.approx(expected[-1] - expected[37], abs=0.1e-12)
    assert result["boosted_wander"] < 0.05e-12
    # a slow ring's crossings come later at each instant
    rate = loop.F_TARGET / f_slow - 1
    assert result["slope"] == pytest.approx(rate, rel=5e-3)
    assert np.sign(result["slope"]) == np.sign(slow_ppm)
    assert result["f_end"] == pytest.approx(f_slow, rel=2e-6)
    assert result["vctrl_rise"] == pytest.approx(200.0, rel=1e-3)
    assert result["vctrl_rise_boosted"] == pytest.approx(1000.0, rel=1e-3)
    # the last ten cycles wander by half the slope times their span
    assert result["lock"]["wander_ps"] == pytest.approx(abs(rate) * 20e-9 * 1e12, rel=0.01)


def test_the_wander_before_the_fall_is_that_of_the_boosted_cycles():
    # the ring slow from the start, so the ten cycles before the fall wander as the last ten do
    wave, samples, fall, f_slow = walking_wave(400.0, fall_cycles=0.0)
    result = handover.handover_figures(wave, walking_corner(), fall + 37.5 * deck.T_REF)
    rate = loop.F_TARGET / f_slow - 1
    assert result["boosted_wander"] == pytest.approx(rate * 20e-9, rel=0.01)
    assert result["lock"]["wander_ps"] == pytest.approx(rate * 20e-9 * 1e12, rel=0.01)


def test_a_locked_ring_gives_no_walk():
    wave, samples, fall, _ = walking_wave(0.0)
    result = handover.handover_figures(wave, walking_corner(), fall)
    assert abs(result["walk"]) < 0.05e-12
    assert abs(result["slope"]) < 1e-6
    assert result["lock"]["cycles_off"] == 0
    assert result["lock"]["wander_ps"] < 0.05


@pytest.mark.parametrize("fall_cycles, message", [(70.5, "follow"), (10.5, "after 11")])
def test_too_few_instants_either_side_of_the_fall_are_refused(fall_cycles, message):
    wave, _, fall, _ = walking_wave(fall_cycles=fall_cycles)
    with pytest.raises(deck.BenchError, match=message):
        handover.handover_figures(wave, walking_corner(), fall)


def test_a_stopped_ring_is_refused():
    wave, _, fall, _ = walking_wave()
    late = wave["time"] > 300e-9
    wave["v(xpll.p0)"][late] = 0.35
    wave["v(xpll.n0)"][late] = 0.35
    with pytest.raises(MeasureError):
        handover.handover_figures(wave, walking_corner(), fall)


def test_boost_must_fall_once_at_its_planned_time():
    wave, _, fall, _ = walking_wave()
    assert handover.boost_fall_time(wave, walking_corner(), fall) == pytest.approx(fall, abs=1e-15)
    with pytest.raises(deck.BenchError, match="planned"):
        handover.boost_fall_time(wave, walking_corner(), fall + 1e-9)
    held = dict(wave, **{"v(boost)": np.full(wave["time"].size, VDD)})
    with pytest.raises(deck.BenchError, match="falls 0"):
        handover.boost_fall_time(held, walking_corner(), fall)
    twice = dict(wave, **{"v(boost)": np.where(wave["time"] > fall + 1e-9, VDD, wave["v(boost)"])})
    with pytest.raises(deck.BenchError, match="rises 1"):
        handover.boost_fall_time(twice, walking_corner(), fall)


# the unboosted pump's reach

def fake_reach(monkeypatch, rows):
    def run_fixed(corner, name, text):
        assert "Vboost BOOST 0 0" in text and "Vtrim3 TRIM3 0 {vdd}" in text
        body = "\n".join(f"{vin:.6e} {current:.6e}" for vin, current in rows)
        (corner.directory / "pump_reach.txt").write_text("v-sweep i(vout)\n" + body + "\n")
    monkeypatch.setattr(handover.characterise, "run_fixed", run_fixed)


def test_pump_reach_is_the_current_that_raises_vctrl(corner, monkeypatch):
    fake_reach(monkeypatch, [(-0.4, -150e-9), (0.0, 3e-9), (0.4, 192e-9)])
    assert handover.pump_reach(corner, 12, 0.21, 0.4, VMID) == pytest.approx(192e-9)
    # the other way round the larger end is the one below
    fake_reach(monkeypatch, [(-0.4, 180e-9), (0.0, -3e-9), (0.4, -120e-9)])
    assert handover.pump_reach(corner, 12, 0.21, 0.4, VMID) == pytest.approx(180e-9)


def test_pump_reach_refuses_a_dead_pump_or_a_wrong_sweep(corner, monkeypatch):
    fake_reach(monkeypatch, [(-0.4, 10e-9), (0.0, 20e-9), (0.4, 30e-9)])
    with pytest.raises(deck.BenchError, match="opposite signs"):
        handover.pump_reach(corner, 12, 0.21, 0.4, VMID)
    fake_reach(monkeypatch, [(-0.2, -150e-9), (0.0, 3e-9), (0.2, 192e-9)])
    with pytest.raises(deck.BenchError, match="not -0.4"):
        handover.pump_reach(corner, 12, 0.21, 0.4, VMID)
