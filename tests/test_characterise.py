"""Tests of the block characterisation's decks and runs, with ngspice replaced by known answers."""

import numpy as np
import pytest

from model import fit
from sim import characterise


def test_ring_harmonics_rebuild_the_waveform():
    t = np.linspace(0, 2e-9, 4001)
    period = 160e-12
    positive = 0.19 - 0.19 * np.sin(2 * np.pi * t / period) - 0.02 * np.sin(6 * np.pi * t / period)
    negative = 0.38 - positive
    wave = {"time": t, "v(xpll.p0)": positive, "v(xpll.n0)": negative}
    measured, spectrum, _ = fit.ring_harmonics(wave)
    assert measured == pytest.approx(period, rel=1e-4)

    # the B-source expression, evaluated here, starts at a falling zero crossing
    expression = characterise.harmonic_expression(spectrum, "x")
    angle = np.linspace(0, 2 * np.pi, 9)
    values = eval(expression, {"cos": np.cos, "sin": np.sin, "x": angle})  # noqa: S307
    expected = 0.19 - 0.19 * np.sin(angle) - 0.02 * np.sin(3 * angle)
    np.testing.assert_allclose(values, expected, atol=2e-3)


def test_counted_stop_gives_four_periods_after_settling_at_most_the_full_run():
    full = characterise.DCO_STOP
    assert characterise.counted_stop(5e9, full) == pytest.approx(fit.SETTLE + 0.8e-9)
    assert characterise.counted_stop(1e9, full) == full


# DCO runs side by side

def fake_dco(monkeypatch, failing=None, delay=None):
    """mid_run and cal_run on a known tuning curve, VMID at 0.30 V and CAL 0.10 V above it; each
    call is logged, and the run at code failing raises."""
    import threading
    import time

    calls, lock = [], threading.Lock()

    def tuning(code):
        return 2e9 + 5e6 * code

    def mid_run(corner, code):
        with lock:
            calls.append(("mid", code))
        if code == failing:
            raise characterise.deck.BenchError(f"dco_mid_{code}: failed")
        if delay:
            time.sleep(delay(code))
        return {"f": tuning(code), "vctrl": 0.30, "vmid": 0.30, "vcal": 0.40, "vring": 0.1}, code

    def cal_run(corner, code, frequency):
        with lock:
            calls.append(("cal", code))
        assert frequency == tuning(code)
        return {"f": tuning(code) + 0.2e9, "vctrl": 0.40, "vmid": 0.30, "vcal": 0.40, "vring": 0.1}

    monkeypatch.setattr(characterise, "mid_run", mid_run)
    monkeypatch.setattr(characterise, "cal_run", cal_run)
    monkeypatch.setattr(characterise, "ring_slope", lambda wave, frequency: 0.5)
    # an idle machine, so that the runs go side by side
    monkeypatch.setattr(characterise.deck, "idle_cores", lambda: 8)
    return calls


def test_dco_runs_side_by_side_give_the_table_in_code_order(monkeypatch):
    # the anchors end in reverse order, so the results come back out of order
    calls = fake_dco(monkeypatch, delay=lambda code: {0: 0.06, 512: 0.03}.get(code, 0))
    result = fit.Fit(corner="tt", vdd=0.7)
    top, points, _ = characterise.measure_dco(None, result)
    codes = [code for code, _, _ in result.dco]
    assert codes == sorted(codes) and set(characterise.ANCHOR_CODES) <= set(codes)
    assert len(codes) == len(characterise.ANCHOR_CODES) + fit.BAND_CODES
    assert all(gain == pytest.approx(2e9) for _, _, gain in result.dco)
    assert sorted(code for kind, code in calls if kind == "cal") == codes
    assert sorted(code for kind, code in calls if kind == "mid") == codes
    # every band code comes from the anchors, so no band run starts before the anchors end
    first_band = min(index for index, (kind, code) in enumerate(calls)
                     if kind == "mid" and code not in characterise.ANCHOR_CODES)
    anchors = {code for kind, code in calls[:first_band] if kind == "mid"}
    assert anchors == set(characterise.ANCHOR_CODES)
    assert points[top]["f"] == min((point["f"] for point in points.values()),
                                   key=lambda f: abs(f - fit.F_TOP))
    assert result.vmid == pytest.approx(0.30)


def test_dco_runs_at_given_codes_alone(monkeypatch):
    calls = fake_dco(monkeypatch)
    result = fit.Fit(corner="tt", vdd=0.7)
    characterise.measure_dco(None, result, codes=[600])
    assert calls == [("mid", 600), ("cal", 600)]
    assert [code for code, _, _ in result.dco] == [600]


def test_a_failed_dco_run_fails_the_fit_and_starts_no_cal_run(monkeypatch):
    calls = fake_dco(monkeypatch, failing=512)
    with pytest.raises(characterise.deck.BenchError, match="dco_mid_512"):
        characterise.measure_dco(None, fit.Fit(corner="tt", vdd=0.7))
    assert not [call for call in calls if call[0] == "cal"]
