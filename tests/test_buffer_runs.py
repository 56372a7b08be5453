"""The buffer runs' retries and operating points, with ngspice replaced by stand-ins."""

import numpy as np
import pytest

from sim import buffer_runs, deck


def test_a_failed_operating_point_is_tried_again_with_the_larger_shunt(monkeypatch):
    tried = []

    def free_run(corner, name, controls, stop, start, saves, settle, rshunt, control, nodeset,
                 after):
        assert control == [buffer_runs.NO_TRANSIENT_OP]
        tried.append((rshunt, nodeset))
        if rshunt == "1e9":
            raise deck.BenchError("operating point could not be simulated")

    monkeypatch.setattr(buffer_runs, "free_run", free_run)
    monkeypatch.setattr(buffer_runs, "SHUNTED", [])
    buffer_runs.shunted_run(None, "duty_preset_seed7", 0, np.array([0.160, 0.158]), 1e-9, 0.3e-9)
    assert tried == [("1e9", None), ("1e8", None)]
    assert buffer_runs.SHUNTED == ["duty_preset_seed7"]

    tried.clear()
    buffer_runs.shunted_run(None, "duty_seed7", 0, np.array([0.160, 0.158]), 1e-9, 0.3e-9,
                            nodeset="op.spice")
    assert tried == [("1e9", "op.spice"), ("1e9", None), ("1e8", None)]

    def never(*args, **kwargs):
        raise deck.BenchError("no")

    monkeypatch.setattr(buffer_runs, "free_run", never)
    with pytest.raises(deck.BenchError, match="no operating point"):
        buffer_runs.shunted_run(None, "duty_seed7", 0, np.array([0.160, 0.158]), 1e-9, 0.3e-9)


def test_a_judged_run_starts_from_its_own_short_runs_operating_point(monkeypatch, tmp_path):
    kept = []

    def free_run(corner, name, controls, stop, start, saves, settle, rshunt, control, nodeset,
                 after):
        kept.append((name, nodeset, list(after)))

    def nodeset_from_raw(raw, path):
        return path

    corner = type("Corner", (), {"directory": tmp_path})()
    monkeypatch.setattr(buffer_runs, "free_run", free_run)
    monkeypatch.setattr(deck, "nodeset_from_raw", nodeset_from_raw)
    path = buffer_runs.shunted_run(corner, "duty_preset_seed3", 0, np.array([0.16, 0.16]), 1e-9,
                                   0.3e-9, keep_op=True)
    assert path == tmp_path / "duty_preset_seed3_nodeset.spice"
    assert kept[0][2] == deck.write_operating_point("duty_preset_seed3_op.raw")
    assert buffer_runs.shunted_run(corner, "duty_seed3", 0, np.array([0.16, 0.16]), 1e-9, 0.3e-9,
                                   nodeset=path) is None
    assert kept[1] == ("duty_seed3", path, [])


def test_a_short_run_falls_back_on_the_dies_solved_before_it_the_latest_first(monkeypatch):
    tried = []

    def free_run(corner, name, controls, stop, start, saves, settle, rshunt, control, nodeset,
                 after):
        tried.append((rshunt, nodeset))
        if nodeset != "seed2_op.spice":
            raise deck.BenchError("operating point could not be simulated")

    monkeypatch.setattr(buffer_runs, "free_run", free_run)
    monkeypatch.setattr(buffer_runs, "SHUNTED", [])
    buffer_runs.shunted_run(None, "duty_preset_seed3", 0, np.array([0.16, 0.16]), 1e-9, 0.3e-9,
                            neighbours=["nominal_op.spice", "seed1_op.spice", "seed2_op.spice"])
    assert tried == [("1e9", None), ("1e9", "seed2_op.spice")]
    assert buffer_runs.SHUNTED == []

    tried.clear()
    with pytest.raises(deck.BenchError, match="from seed1_op.spice"):
        buffer_runs.shunted_run(None, "duty_preset_seed3", 0, np.array([0.16, 0.16]), 1e-9,
                                0.3e-9, neighbours=["nominal_op.spice", "seed1_op.spice"])
    assert tried == [("1e9", None), ("1e9", "seed1_op.spice"), ("1e9", "nominal_op.spice"),
                     ("1e8", None)]
