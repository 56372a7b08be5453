"""The real-number models' own checks and the runner, on faults with a known outcome."""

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
    time_s, error_s, en_time, finals = rnm_sim.cold_lock(parameters(), 25, executable.parent)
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
