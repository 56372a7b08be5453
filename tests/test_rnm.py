"""The real-number models' own checks and the runner, on faults with a known outcome."""

from pathlib import Path

import numpy as np
import pytest

from benches import rnm_sim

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


def test_missing_parameter_is_fatal(executable, tmp_path):
    lines = parameters().read_text(encoding="ascii").splitlines()
    broken = tmp_path / "params.txt"
    broken.write_text("\n".join(line for line in lines if not line.startswith("lpf_c1_f")) + "\n",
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
