"""The preset search's two VCTRL steps, with the whole deck replaced by a stand-in DCO."""

import pytest

from sim import deck, preset

F_TARGET = 6.25e9
VMID, VCAL = 0.34, 0.44


def stand_in_dco(code, vctrl):
    """A DCO whose fine gain near VMID is 1.5 times its secant from VMID to VCAL."""
    x = vctrl - VMID
    return 6.248e9 + (code - 387) * 20e6 + 4.8e9 * x - 16e9 * x * x


def test_the_second_step_on_the_local_secant_brings_the_dco_onto_its_target(monkeypatch):
    names = []

    def find_code(corner, f_target, extra=()):
        return 387, {"f": stand_in_dco(387, VMID), "vctrl": VMID}, {}

    def free_run(corner, name, controls, vctrl=None, ref_edge=preset.NEVER, extra=()):
        names.append(name)
        level = VCAL if controls.cal else (VMID if vctrl is None else vctrl)
        return {"f": stand_in_dco(controls.code, level), "vctrl": level, "delay": 56e-12,
                "falling": [], "vring": 0.37}

    monkeypatch.setattr(preset, "find_code", find_code)
    monkeypatch.setattr(preset, "free_run", free_run)
    found = preset.find_preset(None, F_TARGET)
    assert names == ["probe_cal", "preset_1", "preset_2", "preset_3"]
    one_step = stand_in_dco(387, VMID + (F_TARGET - stand_in_dco(387, VMID)) / found["kfine"])
    assert abs(found["f_free"] - F_TARGET) < 0.2 * abs(one_step - F_TARGET)
    assert found["initial"]["xpll.vctrl"] == pytest.approx(found["vctrl"])
    assert found["f_free"] == pytest.approx(stand_in_dco(387, found["vctrl"]))


def test_a_secant_that_does_not_rise_falls_back_on_the_fine_gain(monkeypatch):
    def find_code(corner, f_target, extra=()):
        return 387, {"f": 6.248e9, "vctrl": VMID}, {}

    def free_run(corner, name, controls, vctrl=None, ref_edge=preset.NEVER, extra=()):
        f = 6.252e9 if controls.cal else 6.249e9
        return {"f": f, "vctrl": VCAL if controls.cal else vctrl, "delay": 56e-12,
                "falling": [], "vring": 0.37}

    monkeypatch.setattr(preset, "find_code", find_code)
    monkeypatch.setattr(preset, "free_run", free_run)
    found = preset.find_preset(None, F_TARGET)
    kfine = 4e6 / (VCAL - VMID)
    assert found["vctrl"] == pytest.approx(VMID + (2e6 + 1e6 + 1e6) / kfine)
    monkeypatch.setattr(preset, "free_run", lambda *a, **k: {"f": 6.0e9, "vctrl": VCAL,
                                                            "delay": 0, "falling": [],
                                                            "vring": 0})
    with pytest.raises(deck.BenchError, match="no positive gain"):
        preset.find_preset(None, F_TARGET)
