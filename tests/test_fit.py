"""Tests of the block fit's measurements and of the parameter file, on signals with known answers."""

from dataclasses import astuple
from pathlib import Path

import numpy as np
import pytest

from model import fit
from model.measure import MeasureError

CASES = Path(__file__).parent / "cases"


# DCO table

def test_band_codes_follow_a_known_quadratic():
    def tuning(code):
        return 2e9 + 12e6 * code - 4e3 * code ** 2

    codes = fit.band_codes([(code, tuning(code)) for code in (0, 512, 1023)],
                           low=3e9, high=6e9, count=5)
    low_code = (12e6 - np.sqrt(12e6 ** 2 - 4 * 4e3 * 1e9)) / (2 * 4e3)
    high_code = (12e6 - np.sqrt(12e6 ** 2 - 4 * 4e3 * 4e9)) / (2 * 4e3)
    assert codes[0] == pytest.approx(low_code, abs=1.5)
    assert codes[-1] == pytest.approx(high_code, abs=1.5)
    assert len(codes) == 5 and codes == sorted(codes)


def test_band_codes_refuse_a_falling_curve():
    with pytest.raises(MeasureError):
        fit.band_codes([(0, 5e9), (512, 4e9), (1023, 6e9)])


def test_code_at_interpolates_code_and_gain():
    table = [(0, 2e9, 4e9), (400, 6e9, 2e9), (1023, 9e9, 1e9)]
    code, gain = fit.code_at(table, 6.25e9)
    assert code == pytest.approx(400 + 623 * 0.25 / 3)
    assert gain == pytest.approx(2e9 - 1e9 * 0.25 / 3)
    with pytest.raises(MeasureError):
        fit.code_at(table, 9.5e9)


# detector

def clipped(phase, slope, swing_high, swing_low, zero):
    return np.clip(slope * (phase - zero), -swing_low, swing_high)


def test_detector_fit_of_a_clipped_line():
    phase = np.linspace(-2.4, 1.4, 40)
    slope, swing, zero = fit.detector_fit(phase, clipped(phase, 0.6, 0.38, 0.38, -0.5))
    assert slope == pytest.approx(0.6, rel=1e-6)
    assert swing == pytest.approx(0.38, rel=1e-6)
    assert zero == pytest.approx(-0.5, abs=1e-6)


def test_detector_swing_is_the_mean_of_unequal_plateaus():
    phase = np.linspace(-2.4, 1.4, 40)
    for high, low in ((0.30, 0.40), (0.40, 0.30)):
        assert fit.detector_fit(phase, clipped(phase, 0.6, high, low, 0.1))[1] == pytest.approx(0.35)


def test_detector_fit_takes_the_local_slope_of_a_sine():
    phase = np.linspace(-1.5, 1.5, 61)
    slope, swing, zero = fit.detector_fit(phase, 0.4 * np.sin(phase + 0.2))
    assert slope == pytest.approx(0.4, rel=0.02)
    assert zero == pytest.approx(-0.2, abs=0.01)


def test_detector_fit_refuses_a_reversed_or_flat_detector():
    phase = np.linspace(-2.4, 1.4, 40)
    with pytest.raises(MeasureError):
        fit.detector_fit(phase, -clipped(phase, 0.6, 0.38, 0.38, 0.0))
    with pytest.raises(MeasureError):
        fit.detector_fit(phase, np.full(phase.size, 0.2))
    with pytest.raises(MeasureError):
        fit.detector_fit(phase[:5], clipped(phase[:5], 0.6, 0.38, 0.38, -2.0))


def test_wrap_phase():
    period = 160e-12
    np.testing.assert_allclose(fit.wrap_phase([10e-12, -30e-12, 150e-12], period),
                               2 * np.pi * np.array([10, -30, -10]) / 160)


# pump

def test_small_signal_slope():
    vin = np.array([-0.02, 0.0, 0.02])
    assert fit.small_signal_slope(vin, 0.4e-6 + 8.7e-6 * vin) == pytest.approx(8.7e-6)


def test_output_range_ends_where_half_the_current_is_lost():
    vout = np.round(np.arange(0, 0.7001, 0.01), 6)
    current = 2e-6 * np.clip((0.625 - vout) / 0.1, 0, 1) * np.clip((vout - 0.025) / 0.2, 0, 1)
    low, high = fit.output_range(vout, current, 0.32, fraction=0.5)
    assert (low, high) == pytest.approx((0.13, 0.57))
    low, high = fit.output_range(vout, -current, 0.32, fraction=0.5)
    assert (low, high) == pytest.approx((0.13, 0.57))
    assert fit.output_range(vout, current, 0.32, fraction=0.9) == pytest.approx((0.21, 0.53))


def test_output_range_refuses_a_dead_pump():
    vout = np.linspace(0, 0.7, 71)
    with pytest.raises(MeasureError):
        fit.output_range(vout, np.zeros(71), 0.32)


# filter

def network(frequency, resistance, c1, c2):
    omega = 2 * np.pi * frequency
    return 1 / (1j * omega * c2 + 1 / (resistance + 1 / (1j * omega * c1)))


def test_filter_fit_recovers_the_network():
    frequency = np.logspace(4, 8.3, 44)
    result = fit.filter_fit(frequency, network(frequency, 5e3, 80e-12, 1.5e-12))
    assert result == pytest.approx((5e3, 80e-12, 1.5e-12), rel=1e-6)
    result = fit.filter_fit(frequency, network(frequency, 2.5e3, 40e-12, 3e-12))
    assert result == pytest.approx((2.5e3, 40e-12, 3e-12), rel=1e-6)


def test_filter_fit_refuses_another_network():
    frequency = np.logspace(4, 8.3, 44)
    omega = 2 * np.pi * frequency
    with pytest.raises(MeasureError):
        fit.filter_fit(frequency, 5e3 + 1j * omega * 1e-6)
    noise = np.random.default_rng(7).normal(size=(2, frequency.size))
    with pytest.raises(MeasureError):
        fit.filter_fit(frequency, 5e3 * (noise[0] + 1j * noise[1]))
    with pytest.raises(MeasureError):
        fit.filter_fit(frequency[:3], network(frequency[:3], 5e3, 80e-12, 1.5e-12))


def test_ac_table_drops_the_imaginary_frequency_column(tmp_path):
    table = tmp_path / "filter.txt"
    table.write_text("frequency frequency zre zim\n1e4 0 5e3 -2e5\n2e4 0 5e3 -1e5\n"
                     "4e4 0 5e3 -5e4\n8e4 0 5e3 -2.5e4\n")
    data = fit.read_ac_table(table)
    assert data.shape == (4, 3) and data[0, 2] == -2e5
    table.write_text("frequency zre\n1e4 5e3\n2e4 5e3\n")
    with pytest.raises(MeasureError):
        fit.read_ac_table(table)


# divider, ring restart, DAC

def test_trigger_delay_walks_the_ripple_back():
    clock = np.arange(0, 2e-9, 160e-12)
    first = clock + 30e-12
    second = first[::2] + 25e-12
    end = second[3] + 20e-12
    assert fit.trigger_delay(end, [second, first, clock]) == pytest.approx(75e-12)
    with pytest.raises(MeasureError):
        fit.trigger_delay(10e-12, [second, first, clock])


def test_restart_time_of_a_ramped_sine():
    t = np.linspace(0, 4e-9, 40001)
    start = 0.3e-9

    # A cycle's swing follows the envelope half a period (0.1 ns) after it starts, so it holds
    # 90 % from 0.89 ns (1.1 ns ramp) and 1.88 ns (2.2 ns ramp), and cycles start every 0.2 ns.
    for ramp, expected in ((1.1e-9, 1.0e-9), (2.2e-9, 2.0e-9)):
        envelope = np.clip((t - start) / ramp, 0, 1)
        v = 0.4 * envelope * np.sin(2 * np.pi * 5e9 * (t - start))
        assert fit.restart_time(t, v, start) == pytest.approx(expected, abs=0.05e-9)


def test_restart_time_refuses_a_dead_ring():
    t = np.linspace(0, 4e-9, 4001)
    with pytest.raises(MeasureError):
        fit.restart_time(t, np.zeros_like(t), 0.3e-9)


def test_settle_time_of_an_exponential():
    t = np.linspace(0, 2e-6, 20001)
    start, tau = 20e-9, 0.13e-6
    current = 1.1e-3 * (1 - np.exp(-np.clip(t - start, 0, None) / tau))
    assert fit.settle_time(t, current, start) == pytest.approx(tau * np.log(1000), rel=0.01)
    assert fit.settle_time(t, -current, start) == pytest.approx(tau * np.log(1000), rel=0.01)


def test_settle_time_refuses_a_run_that_is_too_short():
    t = np.linspace(0, 0.5e-6, 5001)
    with pytest.raises(MeasureError):
        fit.settle_time(t, 1 - np.exp(-t / 0.13e-6), 0.0)


def test_local_ratio_of_a_cubic_transfer():
    vmid, vcal = 0.32, 0.42
    v = np.arange(0.2, 0.5, 0.002)
    x = (v - vmid) / (vcal - vmid)
    current = 1e-3 * (1.3 * x - 0.3 * x ** 3)
    assert fit.local_ratio(v, current, vmid, vcal) == pytest.approx(1.3, rel=1e-3)
    assert fit.local_ratio(v, -current, vmid, vcal) == pytest.approx(1.3, rel=1e-3)
    with pytest.raises(MeasureError):
        fit.local_ratio(v[::-1], current[::-1], vmid, vcal)
    with pytest.raises(MeasureError):
        fit.local_ratio(v, current, vmid, 0.6)


def test_ring_slope_of_a_sine_is_its_amplitude():
    frequency, amplitude = 6.25e9, 0.4
    t = np.arange(0, 2e-9, 0.1e-12)
    wave = {"time": t, "v(xpll.p0)": amplitude / 2 * np.sin(2 * np.pi * frequency * t),
            "v(xpll.n0)": -amplitude / 2 * np.sin(2 * np.pi * frequency * t)}
    assert fit.ring_slope(wave, frequency) == pytest.approx(amplitude, rel=2e-3)
    assert fit.ring_slope(wave, 2 * frequency) == pytest.approx(amplitude / 2, rel=2e-3)


# pulser timing

def pulser_wave(edges=4, first=1e-9, stop_after=1e-9, extra_close=False):
    """REF, SMP and CPEN of the pulser at 0.7 V: a 38 ps aperture ending 78 ps after each REF edge,
    and a pump window from 93 ps after the edge to 30 ps after the next one."""
    vdd, ramp = 0.7, 10e-12
    rises = first + 4e-9 * np.arange(edges)
    stop = rises[-1] + stop_after
    t = np.arange(0.0, stop, 1e-12)

    def pulses(starts, ends, high_at_start=False):
        corners = [(0.0, vdd if high_at_start else 0.0)]
        for start, end in zip(starts, ends):
            corners += [(start, corners[-1][1]), (start + ramp, vdd), (end, vdd), (end + ramp, 0.0)]
        corners.append((stop, corners[-1][1]))
        times, levels = zip(*corners)
        return np.interp(t, times, levels)

    ref = pulses(rises, rises + 2e-9)
    smp = pulses(rises + 40e-12, rises + 78e-12)
    # the window is open from the start of the run up to the first edge
    closes = list(rises + 30e-12)
    opens = [0.0] + list(rises + 93e-12)
    if extra_close:
        closes.insert(2, rises[1] + 1e-9)
        opens.insert(3, rises[1] + 1.1e-9)
    corners = []
    for start, end in zip(opens, closes + [stop + 1]):
        corners += [(start, 0.0), (start + ramp, vdd), (end, vdd), (end + ramp, 0.0)]
    corners = corners[1:]
    corners[0] = (0.0, vdd)
    times, levels = zip(*[(time, level) for time, level in corners if time <= stop])
    cpen = np.interp(t, times, levels)
    return {"time": t, "v(ref)": ref, "v(smp)": smp, "v(cpen)": cpen}


def test_pulser_timing_drops_the_first_close_and_the_open_last_window():
    delay, width, opening, sample, window_open, window_shut = fit.pulser_timing(
        pulser_wave(), 1, 0.7)
    assert delay == pytest.approx(78e-12, abs=1e-12)
    assert opening == pytest.approx(15e-12, abs=1e-12)
    assert width == pytest.approx(4e-9 - 63e-12, abs=1e-12)
    assert sample.size == window_open.size == 4 and window_shut.size == 3


def test_pulser_timing_refuses_a_window_that_closes_twice():
    with pytest.raises(MeasureError):
        fit.pulser_timing(pulser_wave(extra_close=True), 1, 0.7)


def test_pulser_timing_needs_a_closed_window_after_the_skipped_ones():
    with pytest.raises(MeasureError, match="closed"):
        fit.pulser_timing(pulser_wave(edges=2), 1, 0.7)


# DCO against temperature

def test_second_temperature_moves_toward_the_middle_of_the_range():
    assert fit.second_temperature(25) == 45
    assert fit.second_temperature(125) == 105
    assert fit.second_temperature(-40) == -20
    assert fit.second_temperature(60) == 40
    assert fit.second_temperature(150) == 125
    assert fit.second_temperature(-70) == -40


def test_temperature_coefficient_of_known_figures():
    # code 444 at tt: 5.68, 6.25 and 6.46 GHz at -40, 25 and 125 C
    assert fit.temperature_coefficient(6.25e9, 25, 6.46e9, 125) == pytest.approx(3.36e-4)
    assert fit.temperature_coefficient(6.46e9, 125, 6.25e9, 25) == pytest.approx(0.21 / 646)
    assert fit.temperature_coefficient(6.25e9, 25, 5.68e9, -40) == pytest.approx(0.57 / 406.25)
    assert fit.temperature_coefficient(6.25e9, 25, 6.2e9, 45) == pytest.approx(-4e-4)


@pytest.mark.parametrize("f1, temp1, f2, temp2", [
    (6.25e9, 25, 6.46e9, 25), (0.0, 25, 6.46e9, 45), (6.25e9, 25, -1.0, 45),
    (6.25e9, 25, float("nan"), 45), (6.25e9, float("nan"), 6.46e9, 45)])
def test_temperature_coefficient_refuses_bad_input(f1, temp1, f2, temp2):
    with pytest.raises(MeasureError):
        fit.temperature_coefficient(f1, temp1, f2, temp2)


def test_analysis_temperature_from_the_log():
    assert fit.analysis_temperature((CASES / "ngspice_log_temp_45.txt").read_text()) == 45.0


@pytest.mark.parametrize("name", ["ngspice_log_temp_missing.txt", "ngspice_log_temp_two.txt"])
def test_analysis_temperature_refuses_a_log_without_one_temperature(name):
    with pytest.raises(MeasureError):
        fit.analysis_temperature((CASES / name).read_text())


# parameter file

def sample_fit():
    result = fit.Fit(corner="tt", vdd=0.7, vmid=0.324, vcal=0.422)
    result.dco = [(code, 2e9 + 7e6 * code, 2e9) for code in (0, 100, 200, 300, 400, 500, 600, 700, 1023)]
    result.kpd, result.pd_swing, result.sample_delay, result.cp_window = 0.57, 0.38, 75e-12, 0.3e-9
    result.kpd_table = [(code, 0.45 + 0.0002 * code) for code, _, _ in result.dco]
    result.cp_delay = 20e-12
    result.fine_local_ratio = 1.25
    result.cp = [(vin, 8.7e-6 * vin) for vin in np.linspace(-0.46, 0.46, 31)]
    result.cp_scale = [(trim, (5 + trim) / 10) for trim in range(16)]
    result.cp_boost, result.vctrl_min, result.vctrl_max = 3.6, 0.16, 0.53
    result.cp_boost_trim3 = 3.6
    result.lpf_r, result.lpf_c1, result.lpf_c2 = 5050.0, 80e-12, 1.5e-12
    result.div_delay, result.ring_restart, result.dac_settle = 141e-12, 0.2e-9, 0.97e-6
    result.dco_tc, result.dco_tc_code, result.dco_tc_temps = 1.4e-3, 600, (25.0, 45.0)
    result.dac_drift = [(code, 3.6e-3 + 16e-3 * min(code, 500) / 500) for code, _, _ in result.dco]
    result.dac_drift_tau, result.dac_drift_tau_code = 5.85e-6, 600
    return result


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    fit.write_params(path, sample_fit(), "test")
    params = fit.read_params(path)
    assert params["corner"] == "tt"
    assert params["lpf_c1_f"] == pytest.approx(80e-12)
    assert params["dco"][-1] == pytest.approx([1023, 2e9 + 7e6 * 1023, 2e9])
    assert len(params["cp"]) == 31 and params["cp_scale"][15] == pytest.approx([15, 2.0])
    assert params["dco_tc_per_k"] == pytest.approx(1.4e-3)
    assert params["dac_drift"][0] == pytest.approx([0, 3.6e-3])
    assert params["dac_drift"][6] == pytest.approx([600, 19.6e-3])
    assert [row[0] for row in params["dac_drift"]] == [row[0] for row in params["dco"]]
    assert params["dac_drift_tau_s"] == pytest.approx(5.85e-6)
    assert path.read_text().splitlines()[0].startswith("# ")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("lpf_r_ohm", "# lpf_r_ohm"), "missing"),
    (lambda text: text.replace("\ndco_tc_per_k", "\n# dco_tc_per_k"), "missing"),
    (lambda text: text.replace("kpd_v_per_rad 0.57", "kpd_v_per_rad 0.5x7"), "not a number"),
    (lambda text: text.replace("dco 1023", "dco 1022"), "1023"),
    (lambda text: text.replace("cp_boost", "cp_bost"), "unknown"),
    (lambda text: text.replace("corner tt", "vdd_v 0.7"), "corner"),
    (lambda text: text.replace("cp_scale 3 ", "cp_scale 2 "), "cp_scale"),
    (lambda text: text.replace("kpd 500 ", "kpd 501 "), "kpd"),
    (lambda text: text.replace("\ndac_drift_tau_s", "\n# dac_drift_tau_s"), "missing"),
    (lambda text: text.replace("dac_drift_tau_s 5.85", "dac_drift_tau_s -5.85"), "positive"),
    (lambda text: text.replace("\ndac_drift ", "\n# dac_drift "), "dac_drift"),
    (lambda text: text.replace("dac_drift 500 ", "# dac_drift 500 "), "dac_drift"),
    (lambda text: text.replace("dac_drift 500 ", "dac_drift 501 "), "dac_drift"),
    (lambda text: text.replace("dac_drift 0 ", "dac_drift 0 2e-3 "), "dac_drift takes 2"),
    (lambda text: text + "dac_drift 1023 1e-3\n", "dac_drift"),
])
def test_parameter_file_refuses_a_broken_file(tmp_path, edit, message):
    path = tmp_path / "params.txt"
    fit.write_params(path, sample_fit(), "test")
    path.write_text(edit(path.read_text()))
    with pytest.raises(MeasureError, match=message):
        fit.read_params(path)


def test_parameter_file_must_exist(tmp_path):
    with pytest.raises(MeasureError):
        fit.read_params(tmp_path / "absent.txt")


def test_loop_params_match_the_parameter_file_where_the_loop_model_reads_them(tmp_path):
    from model import loop as loop_model

    path = tmp_path / "params.txt"
    fit.write_params(path, sample_fit(), "test")
    from_file = fit.read_params(path)
    in_memory = fit.loop_params(sample_fit())
    for code, trim in ((300, 5), (650, 12)):
        assert loop_model.at_code(in_memory, code) == pytest.approx(loop_model.at_code(from_file, code))
        kfine, kpd = loop_model.at_code(in_memory, code)
        assert astuple(loop_model.from_params(in_memory, kfine, trim, kpd=kpd)) == pytest.approx(
            astuple(loop_model.from_params(from_file, kfine, trim, kpd=kpd)), rel=1e-3)


def test_loop_params_at_one_code_give_that_code_everywhere():
    from model import loop as loop_model

    one = sample_fit()
    one.dco, one.kpd_table = [(444, 6.25e9, 2.23e9)], [(444, 0.84)]
    params = fit.loop_params(one)
    assert loop_model.at_code(params, 444) == pytest.approx((2.23e9, 0.84))
    assert loop_model.at_code(params, 460) == pytest.approx((2.23e9, 0.84))


# figures

def test_figures_give_the_drift_at_the_top_code_and_the_line_s_time_constant():
    result = sample_fit()
    figures = fit.figures(result)
    # 6.25 GHz sits at code (6.25e9 - 2e9) / 7e6 = 607.1, where the drift is flat at 19.6 mV
    assert figures["fit_code_6g25"] == pytest.approx(607.14, abs=0.01)
    assert figures["fit_dac_drift_mv_6g25"] == pytest.approx(19.6, rel=1e-9)
    assert figures["fit_gate_line_tau_us"] == pytest.approx(5.85)
    # between two rows the drift is interpolated in the code
    assert fit.drift_at(result, 250) == pytest.approx(3.6e-3 + 16e-3 * 0.5)


def test_figures_refuse_a_fit_without_its_gate_line():
    result = sample_fit()
    result.dac_drift = result.dac_drift[:-1]
    with pytest.raises(MeasureError, match="drift"):
        fit.figures(result)
    result = sample_fit()
    result.dac_drift_tau = 0.0
    with pytest.raises(MeasureError, match="time constant"):
        fit.figures(result)
