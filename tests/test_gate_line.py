"""Tests of the gate line's measurement on runs with known answers."""

import math

import numpy as np
import pytest

from model.measure import MeasureError
from sim import gate_line


def response(tau, start=1e2, stop=1e8, per_decade=20):
    frequency = np.logspace(math.log10(start), math.log10(stop),
                            int(per_decade * math.log10(stop / start)) + 1)
    h = 1 / (1 + 2j * np.pi * frequency * tau)
    return frequency, h.real, h.imag


def log_text(points, swept=0.398):
    return "\n".join([f"point {name} {dac:.6g} {fine:.6g} {ib:.6g} {gate:.6g}"
                      for name, (dac, fine, ib, gate) in points.items()] + [f"swept_to {swept}"])


POINTS = {"fast_vmid": (1.1140e-3, 10e-6, 0.536967, 0.536967),
          "settled_vmid": (1.1066e-3, 10e-6, 0.536955, 0.535558),
          "settled_vcal": (1.1066e-3, 42.7e-6, 0.536955, 0.535558)}


@pytest.mark.parametrize("tau", [5.85e-6, 1.2e-6, 40e-6])
def test_time_constant_of_a_first_order_low_pass(tau):
    assert gate_line.time_constant(*response(tau)) == pytest.approx(tau, rel=1e-6)


def test_time_constant_tells_a_factor_of_two():
    frequency, real, imaginary = response(5e-6)
    assert gate_line.time_constant(frequency, real, imaginary) != pytest.approx(10e-6, rel=0.1)
    # the phase's sign decides: a lead is no low pass
    with pytest.raises(MeasureError):
        gate_line.time_constant(frequency, real, -imaginary)


def test_time_constant_refuses_a_second_pole():
    frequency = np.logspace(2, 8, 121)
    s = 2j * np.pi * frequency
    h = 1 / ((1 + s * 5e-6) * (1 + s * 2e-6))
    with pytest.raises(MeasureError, match="first order"):
        gate_line.time_constant(frequency, h.real, h.imag)


def test_time_constant_refuses_short_and_garbled_tables():
    frequency, real, imaginary = response(5e-6)
    with pytest.raises(MeasureError):
        gate_line.time_constant(frequency[:2], real[:2], imaginary[:2])
    real = real.copy()
    real[10] = np.nan
    with pytest.raises(MeasureError):
        gate_line.time_constant(frequency, real, imaginary)
    # a sweep that stops below the pole resolves nothing
    with pytest.raises(MeasureError, match="resolves no pole"):
        gate_line.time_constant(*response(5e-6, start=1e2, stop=2e3))


def test_from_run_gives_the_drop_the_loss_and_its_vctrl_step():
    line = gate_line.from_run(693, log_text(POINTS), np.column_stack(response(5.85e-6)),
                              vmid=0.305, vcal=0.398)
    assert line.drop_v == pytest.approx(1.409e-3, rel=1e-3)
    assert line.lost_a == pytest.approx(7.4e-6, rel=1e-3)
    assert line.fine_gain_a_per_v == pytest.approx(32.7e-6 / 0.093, rel=1e-4)
    assert line.drift_v == pytest.approx(7.4e-6 / (32.7e-6 / 0.093), rel=1e-3)
    assert line.tau_s == pytest.approx(5.85e-6, rel=1e-6)
    # the level this long after FAST falls, from the top of the drop toward the settled level
    assert line.gate_after(0.0) == pytest.approx(0.536967, abs=1e-9)
    assert line.gate_after(5.85e-6) == pytest.approx(0.535558 + 1.409e-3 / math.e, abs=1e-9)


def test_from_run_refuses_a_missing_twice_printed_or_garbled_point():
    table = np.column_stack(response(5.85e-6))
    for name in POINTS:
        partial = {key: value for key, value in POINTS.items() if key != name}
        with pytest.raises(MeasureError, match=name):
            gate_line.from_run(693, log_text(partial), table, 0.305, 0.398)
    with pytest.raises(MeasureError, match="twice"):
        gate_line.from_run(693, log_text(POINTS) + "\n" + log_text({"fast_vmid": POINTS["fast_vmid"]}),
                           table, 0.305, 0.398)
    with pytest.raises(MeasureError):
        gate_line.from_run(693, log_text(POINTS).replace("0.536967", "nan", 1), table, 0.305, 0.398)


def test_from_run_refuses_a_fine_path_that_does_not_rise():
    flat = dict(POINTS)
    flat["settled_vcal"] = POINTS["settled_vmid"]
    with pytest.raises(MeasureError, match="does not rise"):
        gate_line.from_run(693, log_text(flat), np.column_stack(response(5.85e-6)), 0.305, 0.398)
    with pytest.raises(MeasureError, match="above VMID"):
        gate_line.from_run(693, log_text(POINTS), np.column_stack(response(5.85e-6)), 0.398, 0.305)


def test_from_run_refuses_a_sweep_that_stops_short_of_vcal():
    table = np.column_stack(response(5.85e-6))
    assert gate_line.from_run(693, log_text(POINTS, swept=0.398001), table, 0.305, 0.398).tau_s > 0
    with pytest.raises(MeasureError, match="ended at 0.388"):
        gate_line.from_run(693, log_text(POINTS, swept=0.3887), table, 0.305, 0.398)
    for text in (log_text(POINTS).replace("swept_to 0.398", ""),
                 log_text(POINTS).replace("swept_to 0.398", "swept_to nan"),
                 log_text(POINTS).replace("swept_to 0.398", "swept_to 0,398"),
                 log_text(POINTS) + "\nswept_to 0.398"):
        with pytest.raises(MeasureError, match="sweep to VCAL"):
            gate_line.from_run(693, text, table, 0.305, 0.398)


# the deck and its retries

def fake_runs(monkeypatch, tmp_path, failing):
    """run_ngspice on a known gate line, failing at the shunts named in failing; returns the shunts
    that the runs were given."""
    from sim import deck

    given = []

    def run_ngspice(directory, name, text):
        shunt = text.split("rshunt=", 1)[1].split()[0]
        given.append(shunt)
        if shunt in failing:
            raise deck.BenchError(f"{name}: ngspice reported 'timestep too small'")
        np.savetxt(directory / f"{name}_ac.txt", np.column_stack(response(5.85e-6)),
                   header="frequency linere lineim", comments="")
        return log_text(POINTS), 0.1

    monkeypatch.setattr(deck, "run_ngspice", run_ngspice)
    monkeypatch.setattr(gate_line, "deck_text",
                        lambda corner, code, vring, vmid, vcal, rshunt: f"* rshunt={rshunt} x")
    corner = deck.Corner(name="ss", vdd=0.665, temp=125, directory=tmp_path,
                         header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")
    return corner, given


def test_a_failed_deck_runs_again_at_the_next_shunt(monkeypatch, tmp_path):
    corner, given = fake_runs(monkeypatch, tmp_path, failing={gate_line.RSHUNTS[0]})
    line = gate_line.measure_line(corner, 693, 0.38, 0.305, 0.398)
    assert given == list(gate_line.RSHUNTS[:2])
    assert line.drop_v == pytest.approx(1.409e-3, rel=1e-3)


def test_a_deck_that_fails_at_every_shunt_fails(monkeypatch, tmp_path):
    from sim import deck

    corner, given = fake_runs(monkeypatch, tmp_path, failing=set(gate_line.RSHUNTS))
    with pytest.raises(deck.BenchError, match="every shunt"):
        gate_line.measure_line(corner, 693, 0.38, 0.305, 0.398)
    assert given == list(gate_line.RSHUNTS)
