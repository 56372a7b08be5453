"""The real-number models' own checks and the runner, on faults with a known outcome."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sim import rnm_sim

ROOT = Path(__file__).resolve().parent.parent


def parameters():
    return ROOT / "rnm" / "params_tt.txt"


@pytest.fixture(scope="module")
def executable(tmp_path_factory):
    return rnm_sim.compile(tmp_path_factory.mktemp("rnm"))


@pytest.mark.parametrize("case", ["check_code_change", "check_unknown_line", "check_vctrl_range"])
def test_model_check_fires(executable, case):
    completed = rnm_sim.run(executable, executable.parent, parameters(), [f"+case={case}"])
    assert f"case {case}: pass" in completed.stdout
    assert "ERROR:" in completed.stdout + completed.stderr


@pytest.mark.parametrize("name", ["lpf_c1_f", "dco_tc_per_k"])
def test_missing_parameter_is_fatal(executable, tmp_path, name):
    lines = parameters().read_text(encoding="ascii").splitlines()
    assert any(line.startswith(name + " ") for line in lines)
    broken = tmp_path / "params.txt"
    broken.write_text("\n".join(line for line in lines if not line.startswith(name + " ")) + "\n",
                      encoding="ascii")
    with pytest.raises(rnm_sim.SimulationError):
        rnm_sim.run(executable, tmp_path, broken, ["+case=check_code_change"])


def test_garbled_parameter_is_fatal(executable, tmp_path):
    text = parameters().read_text(encoding="ascii").replace("lpf_r_ohm ", "lpf_r_ohm five ")
    broken = tmp_path / "params.txt"
    broken.write_text(text, encoding="ascii")
    with pytest.raises(rnm_sim.SimulationError):
        rnm_sim.run(executable, tmp_path, broken, ["+case=check_code_change"])


def test_missing_parameter_file_fails(executable, tmp_path):
    with pytest.raises(rnm_sim.SimulationError):
        rnm_sim.run(executable, tmp_path, tmp_path / "none.txt", ["+case=check_code_change"])


def test_cold_lock_returns_the_trace(executable):
    run = rnm_sim.cold_lock(parameters(), 25, executable.parent)
    time_s, error_s, en_time, finals = run.time_s, run.phase_error_s, run.en_time_s, run.finals
    assert en_time == pytest.approx(50e-9, abs=8e-9)
    assert time_s.size > 7000
    assert np.all(np.diff(time_s) > 3.9e-9)
    # wrapped to half a DCO period, once the DAC has settled above 2 GHz
    settled = time_s > en_time + 2e-6
    assert np.all(np.abs(error_s[settled]) <= 0.5 / 2.0e9)
    assert abs(error_s[-1]) <= 0.5 / 6.25e9
    assert 0 < finals["final_code"] < 1024
    assert finals["final_gain_counts"] > 0
    assert 0 <= finals["final_trim"] <= 15
    assert run.history.search_entries >= 1 and run.history.end_s == pytest.approx(30e-6, abs=10e-9)


def test_cold_lock_with_an_offset_keeps_a_static_phase(executable):
    # the detector's slope at N = 13 is about 0.7 V/rad, so 0.2 V leaves about 14 ps
    runs = {offset: rnm_sim.cold_lock(parameters(), 13, executable.parent, offset_v=offset)
            for offset in (0.2, -0.2)}
    late = {offset: np.mean(run.phase_error_s[run.time_s > 29e-6]) for offset, run in runs.items()}
    assert late[0.2] * late[-0.2] < 0
    assert 8e-12 < abs(late[0.2]) < 25e-12 and 8e-12 < abs(late[-0.2]) < 25e-12
    assert (executable.parent / "cold_lock_13_offset_+0.200000.txt").is_file()


def test_cold_lock_refuses_a_channel_outside_the_range(tmp_path):
    with pytest.raises(rnm_sim.SimulationError):
        rnm_sim.cold_lock(parameters(), 26, tmp_path)


# DCO away from the fit's temperature

def dco_at_offset(tmp_path, coefficient, offset_k):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    params = tmp_path / "params.txt"
    params.write_text(re.sub(r"(?m)^dco_tc_per_k .*$", f"dco_tc_per_k {coefficient:.6e}",
                             parameters().read_text(encoding="ascii")), encoding="ascii")
    executable = tmp_path / "dco_temperature.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "dco_temperature_tb", "-o", str(executable),
                    str(ROOT / "rnm" / "params.sv"), str(ROOT / "rnm" / "dco.sv"),
                    str(ROOT / "tests" / "cases" / "dco_temperature_tb.sv")],
                   check=True, capture_output=True, text=True)
    log = subprocess.run(["vvp", "-n", str(executable), f"+params={params}", f"+offset_k={offset_k}"],
                         check=True, capture_output=True, text=True).stdout
    return {name: float(value) for name, value in re.findall(r"^(\w+) (\S+)$", log, re.M)}


@pytest.mark.parametrize("coefficient, offset_k", [(1.5e-3, -20.0), (1.5e-3, 20.0), (-4e-4, 65.0)])
def test_dco_frequency_follows_the_temperature_coefficient(tmp_path, coefficient, offset_k):
    result = dco_at_offset(tmp_path, coefficient, offset_k)
    assert result["dco_tc_per_k"] == pytest.approx(coefficient)
    assert 6.0e9 < result["at_fit_hz"] < 6.5e9
    expected = result["at_fit_hz"] * (1 + coefficient * offset_k)
    assert result["offset_hz"] == pytest.approx(expected, rel=1e-6)
    assert result["offset_phase_hz"] == pytest.approx(expected, rel=1e-6)


# DCO with the gate line's drift after FAST falls

DRIFT_TAU_S = 2e-6


def known_drift(code):
    return 4e-3 + 30e-3 * math.sqrt(code / 1023)


def drift_parameters(tmp_path, drift=known_drift, tau_s=DRIFT_TAU_S):
    lines = [line for line in parameters().read_text(encoding="ascii").splitlines()
             if not line.startswith("dac_drift")]
    codes = [int(line.split()[1]) for line in lines if line.startswith("dco ")]
    lines += [f"dac_drift {code} {drift(code):.6e}" for code in codes]
    lines += [f"dac_drift_tau_s {tau_s:.6e}"]
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n", encoding="ascii")
    return path


def dco_through_fast_edges(tmp_path, params):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    executable = tmp_path / "dco_drift.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "dco_drift_tb", "-o", str(executable),
                    str(ROOT / "rnm" / "params.sv"), str(ROOT / "rnm" / "dco.sv"),
                    str(ROOT / "tests" / "cases" / "dco_drift_tb.sv")],
                   check=True, capture_output=True, text=True)
    log = subprocess.run(["vvp", "-n", str(executable), f"+params={params}"],
                         capture_output=True, text=True)
    assert log.returncode == 0 and "FATAL" not in log.stdout, log.stdout[-2000:]
    samples = {name: tuple(float(value) for value in values.split())
               for name, values in re.findall(r"^sample (\w+) (.+)$", log.stdout, re.M)}
    edges = {name: float(value) for name, value in re.findall(r"^edge (\w+) (\S+)$", log.stdout, re.M)}
    return samples, edges


def table_at(params, name, column, code):
    rows = [line.split() for line in params.read_text(encoding="ascii").splitlines()
            if line.startswith(name + " ")]
    return float(np.interp(code, [float(row[1]) for row in rows], [float(row[column]) for row in rows]))


def test_dco_frequency_after_fast_falls_follows_the_drift_and_its_time_constant(tmp_path):
    params = drift_parameters(tmp_path)
    samples, edges = dco_through_fast_edges(tmp_path, params)
    full_hz = table_at(params, "dco", 3, 444) * table_at(params, "dac_drift", 2, 444)
    free_hz = samples["fast_high"][1]
    assert free_hz == pytest.approx(table_at(params, "dco", 2, 444), rel=1e-9)

    def deficit(name, fall):
        time_s, frequency, _ = samples[name]
        return free_hz - frequency, 1 - math.exp(-(time_s - edges[fall]) / DRIFT_TAU_S)

    for name in ("first_0u5", "first_2u0", "first_6u0"):
        lost_hz, share = deficit(name, "first_fall")
        assert lost_hz == pytest.approx(full_hz * share, rel=1e-6)
    # one time constant in: 1 - 1/e of the drift, and most of it after three
    assert deficit("first_2u0", "first_fall")[1] == pytest.approx(1 - 1 / math.e, abs=1e-3)
    assert deficit("first_6u0", "first_fall")[1] > 0.95

    # FAST high ties the line back to its bias, and the next fall starts the drift again
    assert samples["risen"][1] == pytest.approx(free_hz, rel=1e-12)
    lost_hz, share = deficit("second_2u0", "second_fall")
    assert lost_hz == pytest.approx(full_hz * share, rel=1e-6)


def test_dco_phase_after_fast_falls_is_the_integral_of_the_drift(tmp_path):
    samples, edges = dco_through_fast_edges(tmp_path, drift_parameters(tmp_path))
    params = tmp_path / "params.txt"
    full_hz = table_at(params, "dco", 3, 444) * table_at(params, "dac_drift", 2, 444)
    free_hz = samples["fast_high"][1]
    (t0, _, phase0), (t1, _, phase1) = samples["first_0u5"], samples["first_6u0"]
    start, end = (t - edges["first_fall"] for t in (t0, t1))
    share = 1 - DRIFT_TAU_S * (math.exp(-start / DRIFT_TAU_S) - math.exp(-end / DRIFT_TAU_S)) / (end - start)
    mean_hz = (phase1 - phase0) / (t1 - t0)
    assert free_hz - mean_hz == pytest.approx(full_hz * share, rel=1e-5)


@pytest.mark.parametrize("edit", [
    lambda lines, code: [line for line in lines if not line.startswith("dac_drift_tau_s")],
    lambda lines, code: [line for line in lines if not line.startswith("dac_drift ")],
    lambda lines, code: [line for line in lines if not line.startswith(f"dac_drift {code} ")],
    lambda lines, code: [line.replace(f"dac_drift {code} ", f"dac_drift {code + 1} ")
                         for line in lines],
    lambda lines, code: [line.replace("dac_drift_tau_s ", "dac_drift_tau_s -") for line in lines],
])
def test_a_missing_or_mismatched_drift_is_fatal(executable, tmp_path, edit):
    params = drift_parameters(tmp_path)
    lines = params.read_text(encoding="ascii").splitlines()
    second_code = [int(line.split()[1]) for line in lines if line.startswith("dco ")][1]
    broken = tmp_path / "broken.txt"
    broken.write_text("\n".join(edit(lines, second_code)) + "\n", encoding="ascii")
    assert broken.read_text(encoding="ascii") != params.read_text(encoding="ascii")
    with pytest.raises(rnm_sim.SimulationError):
        rnm_sim.run(executable, tmp_path, broken, ["+case=check_code_change"])
