"""Tests of the pump offset bench's deck, sweep reader, zero crossing and spread."""

from pathlib import Path

import numpy as np
import pytest

from sim import deck, pump_offset

CASES = Path(__file__).parent / "cases"


# zero crossing

@pytest.mark.parametrize("offset", [0.037, -0.112])
def test_zero_input_of_a_shifted_line(offset):
    vd = np.round(np.arange(-0.8, 0.8001, 0.01), 10)
    assert pump_offset.zero_input(vd, 2e-7 * (vd - offset)) == pytest.approx(offset, abs=1e-9)


def test_zero_input_takes_the_crossing_nearest_zero():
    vd = np.round(np.arange(-0.8, 0.8001, 0.01), 10)
    current = np.sin(np.pi * (vd - 0.05) / 0.5)
    assert pump_offset.zero_input(vd, current) == pytest.approx(0.05, abs=1e-3)


def test_zero_input_refuses_a_sweep_without_a_crossing():
    vd = np.linspace(-0.8, 0.8, 17)
    with pytest.raises(deck.BenchError):
        pump_offset.zero_input(vd, np.full(vd.shape, 1e-9))


# sweep files

def test_read_sweep():
    vd, current = pump_offset.read_sweep(CASES / "pump_offset_sweep_good.txt")
    assert vd.tolist() == [-0.02, -0.01, 0.0, 0.01]
    assert pump_offset.zero_input(vd, current) == pytest.approx(-0.01 + 0.01 * 6 / 7)


@pytest.mark.parametrize("name", ["pump_offset_sweep_garbled.txt",
                                  "pump_offset_sweep_one_column.txt",
                                  "pump_offset_sweep_missing.txt"])
def test_bad_sweep_raises(name):
    with pytest.raises(deck.BenchError):
        pump_offset.read_sweep(CASES / name)


# deck

def sweeps_of(text):
    """(trim, boost, file) of each wrdata, from the alter lines before it."""
    levels = {}
    sweeps = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "alter":
            name, value = words[1], words[2].split("=")[1]
            levels[name] = value == "$&vsup"
        elif words and words[0] == "wrdata":
            trim = sum(levels[f"Vt{k}"] << k for k in range(deck.TRIM_BITS))
            sweeps.append((trim, int(levels["Vbst"]), words[1]))
    return sweeps


def test_deck_sweeps_every_trim_at_both_boost_levels():
    text = pump_offset.offset_deck(Path("/kit/corner.sp"), "sscp_seed3.sp")
    expected = [(trim, boost, pump_offset.sweep_file(trim, boost))
                for boost in (0, 1) for trim in (0, 7, 8, 15)]
    assert sweeps_of(text) == expected
    assert ".include /kit/corner.sp" in text.splitlines()
    assert ".csparam vsup={vdd}" in text.splitlines()


def test_deck_with_boost_high_alone():
    text = pump_offset.offset_deck("corner.sp", "sscp.sp", trims=(8,), boosts=(1,))
    assert sweeps_of(text) == [(8, 1, "offset_trim_8_boost_1.txt")]


# spread

def test_spread_is_the_sample_deviation_of_each_setting():
    offsets = {(0, 0): [0.1, -0.1, 0.0], (0, 1): [0.3, -0.3, 0.0, 0.0]}
    sigmas = pump_offset.spread(offsets)
    assert sigmas[0, 0] == pytest.approx(0.1)
    assert sigmas[0, 1] == pytest.approx(np.sqrt(0.18 / 3))


def test_spread_refuses_a_single_seed():
    with pytest.raises(deck.BenchError):
        pump_offset.spread({(0, 0): [0.1]})


def test_the_bias_falls_away_before_vdd():
    # an ideal source let some operating points put IB_CP far above the supply
    lines = pump_offset.offset_deck("corner.sp", "sscp.sp").splitlines()
    bias = [line for line in lines if line.split()[:3] == ["Bbias", "VDD", "IB_CP"]]
    assert len(bias) == 1 and "tanh(max(v(VDD) - v(IB_CP), 0)" in bias[0]
    assert not any(line.startswith("Ibias") for line in lines)
