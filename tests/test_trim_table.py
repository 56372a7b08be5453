"""Tests of the trim table's generator on a synthetic fit."""

import numpy as np
import pytest

from model import loop as lp
from model import trim_table

CODES = [0, 128, 256, 384, 512, 640, 768, 896, 1023]


def params(kpd_of_code):
    vin = np.linspace(-0.5, 0.5, 31)
    return {"dco": [[c, 3e9 + 5e6 * c, 3.5e9 - 2e6 * c] for c in CODES],
            "kpd": [[c, kpd_of_code(c)] for c in CODES],
            "cp": np.column_stack([vin, 0.5e-6 * vin]).tolist(),
            "cp_scale": [[t, 1.0 + 0.1 * t] for t in range(16)], "cp_boost": 4.0,
            "kpd_v_per_rad": 0.8, "cp_window_s": 3.9e-9, "cp_delay_s": 2e-11,
            "fine_local_ratio": 1.0, "lpf_r_ohm": 5e3, "lpf_c1_f": 8e-11, "lpf_c2_f": 1.5e-12,
            "vcal_v": 0.42, "vmid_v": 0.32}


def test_entry_puts_the_crossover_at_its_aim():
    fitted = params(lambda c: 0.8)
    for band in (0, 3, 7):
        code = 128 * band + 64
        kfine, kpd = lp.at_code(fitted, code)
        counts = trim_table.gain_counts(kfine, 0.42, 0.32)
        loop = lp.from_params(fitted, kfine, 0, kpd=kpd).scaled(trim_table.entry(fitted, band) / counts)
        assert lp.phase_margin(loop)[0] == pytest.approx(trim_table.CROSSOVER, rel=0.02)


def test_entry_carries_the_detector_gain_only():
    flat = trim_table.entries(params(lambda c: 0.8))
    # the count carries K_fine, so equal detector gains give nearly equal entries
    assert max(flat) - min(flat) <= 0.03 * max(flat)
    halved = trim_table.entries(params(lambda c: 0.4 if c < 512 else 0.8))
    assert halved[0] == pytest.approx(2 * flat[0], rel=0.03)
    assert halved[7] == pytest.approx(flat[7], rel=0.03)


def test_package_line_puts_band_0_lowest():
    line = trim_table.package_line([1, 2, 3, 4, 5, 6, 7, 8], "params.txt")
    assert "{8'd8, 8'd7, 8'd6, 8'd5, 8'd4, 8'd3, 8'd2, 8'd1}" in line


def test_entries_beyond_eight_bits_raise():
    with pytest.raises(ValueError):
        trim_table.entries(params(lambda c: 0.01))


def test_counts_from_fine_gain():
    assert trim_table.gain_counts(2.231e9, 0.42214, 0.32394) == 56
