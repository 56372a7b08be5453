"""Tests of the crossing runs' measures and their judging, on deck output with known answers."""

import math

import pytest

from sim.blocks import crossings


def tuning_lines(codes=(0, 512, 1023), vmid=0.32, vcal=0.42, drop=None):
    """dco_tuning output where f = 2 + 7 code/1023 GHz at VMID and the fine path adds
    (1 + code/1023) GHz/V around VMID, so the span over 0.2 to 0.45 V is narrowest at code 0."""
    lines = [f"vmid={vmid} vcal={vcal}"]
    for code in codes:
        for vctrl in (vmid, 0.2, vcal, 0.45):
            if (code, vctrl) == drop:
                continue
            f = 2 + 7 * code / 1023 + (1 + code / 1023) * (vctrl - vmid)
            vring = 0.25 + 0.2 * (f - 1.5) / 8
            lines.append(f"code={code} vctrl={vctrl} f_ghz={f:.6f} vring={vring:.6f} idd_ma=1")
    return lines


def test_dco_measures_of_a_known_curve():
    found = crossings.dco_measures(tuning_lines())
    assert found["f_code_min_ghz"] == pytest.approx(2.0)
    assert found["f_code_max_ghz"] == pytest.approx(9.0)
    assert found["fine_span_min_code"] == 0
    assert found["fine_span_min_mhz"] == pytest.approx(250, abs=0.01)
    assert found["kfine_min_ghz_v"] == pytest.approx(1.0, rel=1e-4)
    assert found["kfine_max_ghz_v"] == pytest.approx(2.0, rel=1e-4)


def test_missing_point_fails_its_row_and_leaves_the_other_codes():
    found = crossings.dco_measures(tuning_lines(drop=(0, 0.2)))
    assert found["points"] == 11
    assert found["fine_span_min_code"] == 512
    assert found["fine_span_min_mhz"] == pytest.approx(375, abs=0.5)
    assert found["f_code_min_ghz"] == pytest.approx(2.0)
    assert crossings.judge("equal", 24, found["points"]) == "FAIL"


def test_no_complete_code_leaves_no_span():
    lines = [line for line in tuning_lines() if "vctrl=0.2 " not in line]
    assert crossings.judge("min", 150, crossings.dco_measures(lines)["fine_span_min_mhz"]) == "FAIL"


def test_dco_measures_fail_without_an_end_code():
    with pytest.raises(crossings.TableError):
        crossings.dco_measures(tuning_lines(codes=(0, 512)))
    with pytest.raises(crossings.TableError, match="vmid"):
        crossings.dco_measures(tuning_lines()[1:])


def test_ring_conditions_take_the_ends_and_the_top_channel():
    ring = crossings.ring_conditions(tuning_lines())
    assert ring["low"][0] == pytest.approx(2e9 - 0.12e9, rel=1e-6)
    assert ring["high"][0] == pytest.approx(9e9 + 2 * 0.13e9, rel=1e-6)
    assert ring["top"][0] == 6.25e9
    # VRING rises with f, so 6.25 GHz lies between the ends
    assert ring["low"][1] < ring["top"][1] < ring["high"][1]
    assert ring["top"][1] == pytest.approx(0.25 + 0.2 * 4.75 / 8, abs=2e-3)


def test_garbled_tuning_row_fails():
    lines = tuning_lines()
    lines[3] = "code=512 vctrl=0.2 f_ghz=nan? vring=0.3"
    with pytest.raises(crossings.TableError, match="garbled"):
        crossings.dco_measures(lines)


def test_point_whose_transient_failed_is_missing():
    lines = tuning_lines()
    lines[3] = ("code=0 vctrl=0.42 f_ghz= vring= viin= vrpp= idd_ma= iring_ma= idac_ma= "
                "ifine_ma=")
    found = crossings.dco_measures(lines)
    assert found["points"] == 11
    assert found["f_code_min_ghz"] == pytest.approx(2.0)
    assert math.isnan(found["kfine_min_ghz_v"]) and math.isnan(found["kfine_max_ghz_v"])
    assert crossings.ring_conditions(lines)["low"][0] == pytest.approx(2e9 - 0.12e9, rel=1e-6)


def pump_lines(leak_rows=6, drop=None):
    """sscp_dc output of a pump with 0.1 uS at TRIM 0, linear over the whole 0.5 V, trim steps of
    2.2, 2.5 and 5.5, a sixfold BOOST and 1 nA at zero input."""
    rows = [f"{index}\t{-0.5 + 0.05 * index:.6e}\t{1e-7 * (-0.5 + 0.05 * index):.6e}"
            for index in range(21)]
    lines = ["Index   v-sweep         i0", "-" * 20] + rows
    values = {"g0[10]": 1e-7, "g7[10]": 2.2e-7, "g8": 2.5e-7, "g15[10]": 5.5e-7,
              "gb0": 6e-7, "gb8[10]": 1.5e-6, "izero": 1e-9}
    lines += [f"{name} = {value:e}" for name, value in values.items() if name != drop]
    leaks = [-2e-12, 1e-12, 3e-12, -4e-12, 1e-12, 2e-12][:leak_rows]
    lines += [f"closed_leak {0.2 + 0.05 * k:g} {leak:e}" for k, leak in enumerate(leaks)]
    return lines


def test_pump_table_of_a_known_transfer():
    found = crossings.sscp_measures(pump_lines())
    assert found["g_cp_us"] == pytest.approx(0.1)
    assert found["linear_range_v"] == pytest.approx(0.5)
    assert found["trim7_ratio"] == pytest.approx(2.2)
    assert found["trim8_ratio"] == pytest.approx(2.5)
    assert found["trim15_ratio"] == pytest.approx(5.5)
    assert found["boost_ratio"] == pytest.approx(6)
    assert found["boost8_ratio"] == pytest.approx(6)
    # 1 nA out at zero input on 0.1 uS is 10 mV of input the other way
    assert found["offset_mv"] == pytest.approx(-10)
    assert found["closed_leak_max_na"] == pytest.approx(0.004)


def test_pump_table_fails_on_missing_output():
    with pytest.raises(crossings.TableError, match="21-point"):
        crossings.sscp_measures(pump_lines()[:10])
    with pytest.raises(crossings.TableError, match="izero"):
        crossings.sscp_measures(pump_lines(drop="izero"))
    with pytest.raises(crossings.TableError, match="5 of 6"):
        crossings.sscp_measures(pump_lines(leak_rows=5))
    lines = pump_lines()
    lines[-1] = "closed_leak 0.45 2e-12 7"
    with pytest.raises(crossings.TableError, match="garbled"):
        crossings.sscp_measures(lines)


def charge_lines(crossing=87.2e-12, held_slope=-0.04e12, charge_slope=-0.03e-15 / 1e-12,
                 delays=(95e-12, 91e-12, 87e-12, 83e-12, 79e-12)):
    """sscp_tran output where the held difference and the charge fall linearly with the edge's
    delay through the crossing, and the outer cases are clipped as on the flat of the edge."""
    lines = ["case td vpa vna vpb vnb q i1 i2 i3"]
    for delay in delays:
        held = max(-0.2, min(0.2, held_slope * (delay - crossing)))
        charge = max(-0.2e-15, min(0.2e-15, charge_slope * (delay - crossing)))
        vpb, vnb = 0.25 + held / 2, 0.25 - held / 2
        # the first reading is 1 mV higher, before the droop
        lines.append(f"case {delay:e} {vpb + 0.0005:.6f} {vnb - 0.0005:.6f} {vpb:.6f} {vnb:.6f} "
                     f"{charge:e} -2e-06 -1.5e-07 -7.5e-06")
    return lines


def test_charge_table_of_a_known_sweep():
    found = crossings.charge_measures(charge_lines())
    assert found["charge_per_ps_fc"] == pytest.approx(0.03, rel=1e-3)
    assert found["charge_per_volt_fc"] == pytest.approx(0.75, rel=1e-3)
    # the source edge is 2 x 0.5 V in 25 ps, 0.04 V/ps
    assert found["held_over_edge"] == pytest.approx(1.0, rel=1e-3)
    assert found["crossing_ps"] == pytest.approx(87.2, abs=0.01)
    assert found["droop_mv"] == pytest.approx(1.0, abs=1e-3)
    assert found["supply_ua"] == pytest.approx(9.65)


def test_charge_table_uses_the_cases_nearest_the_crossing():
    # with the crossing moved by 4 ps the clipped cases change, and the slope must not
    found = crossings.charge_measures(charge_lines(crossing=83.5e-12))
    assert found["charge_per_ps_fc"] == pytest.approx(0.03, rel=1e-3)
    assert found["crossing_ps"] == pytest.approx(83.5, abs=0.01)


def test_charge_table_fails_off_the_crossing_or_with_the_wrong_sign():
    with pytest.raises(crossings.TableError, match="missed"):
        crossings.charge_measures(charge_lines(crossing=120e-12))
    with pytest.raises(crossings.TableError, match="later edge"):
        crossings.charge_measures(charge_lines(held_slope=0.04e12))
    with pytest.raises(crossings.TableError, match="later edge"):
        crossings.charge_measures(charge_lines(charge_slope=0.03e-3))
    with pytest.raises(crossings.TableError, match="4 of 5"):
        crossings.charge_measures(charge_lines()[:-1])
    lines = charge_lines()
    lines[2] = lines[2].replace("e-11", "e-1x", 1)
    with pytest.raises(crossings.TableError, match="garbled"):
        crossings.charge_measures(lines)


def pulser_lines(smp_standby, cp_standby):
    return ["smp_w = 3.8e-11", "ref_to_smp = 7.8e-11", "gap = 1.5e-11", "cp_w = 3.94e-09",
            "lead = 1.1e-11", f"smp_standby = {smp_standby}", f"cp_standby = {cp_standby}"]


def test_pulser_table_takes_the_higher_standby_level():
    for smp, cp in ((2e-4, 8e-4), (8e-4, 2e-4)):
        found = crossings.pulser_measures(pulser_lines(smp, cp))
        assert found["standby_mv"] == pytest.approx(0.8)
    assert found["cp_w_ps"] == pytest.approx(3940)
    assert found["lead_ps"] == pytest.approx(11)
    assert found["ref_to_smp_ps"] == pytest.approx(78)
    assert math.isnan(crossings.pulser_measures(pulser_lines(2e-4, 8e-4)[:-1])["standby_mv"])


def test_figures_against_tt_follow_rscale():
    measured = {
        "tt": ({"sscp_tran": {"charge_per_ps_fc": 0.03}, "sscp_dc": {"g_cp_us": 0.16},
                "pulser_window": {"cp_w_ps": 3936.0}}, {}, 0),
        # passives at 0.8 raise the pump's gain by 1/0.8, which the row must take out
        "ss_passives_low": ({"sscp_tran": {"charge_per_ps_fc": 0.0375},
                             "sscp_dc": {"g_cp_us": 0.2},
                             "pulser_window": {"cp_w_ps": 3900.0}}, {}, 0),
        "ff_passives_high": ({"sscp_tran": {"charge_per_ps_fc": 0.02},
                              "sscp_dc": {"g_cp_us": 0.16 / 1.2},
                              "pulser_window": {"cp_w_ps": 4100.0}}, {}, 0),
    }
    crossings.against_reference(measured)
    low = measured["ss_passives_low"][0]
    high = measured["ff_passives_high"][0]
    assert low["sscp_tran"]["charge_r"] == pytest.approx(0.0)
    assert low["sscp_dc"]["g_cp_r"] == pytest.approx(0.0)
    assert high["sscp_tran"]["charge_r"] == pytest.approx(-0.2)
    assert crossings.judge("tt", 0.15, high["sscp_tran"]["charge_r"]) == "FAIL"
    # the window is not scaled by the passives
    assert low["pulser_window"]["cp_w_r"] == pytest.approx(3900 / 3936 - 1)
    assert crossings.judge("tt", 0.02, high["pulser_window"]["cp_w_r"]) == "FAIL"
    assert crossings.judge("tt", 0.02, low["pulser_window"]["cp_w_r"]) == "pass"


def test_no_reference_leaves_the_relative_rows_missing():
    measured = {"ss_cold": ({"sscp_tran": {"charge_per_ps_fc": 0.03}}, {}, 0)}
    crossings.against_reference(measured)
    assert "charge_r" not in measured["ss_cold"][0]["sscp_tran"]


def test_filter_rows_must_all_be_there():
    lines = [f"branch {0.2 + 0.05 * k} 5000" for k in range(6)]
    lines += [f"track_leak {0.2 + 0.05 * k} 1e-12 1e-9" for k in range(6)]
    lines += [f"hold_leak {0.2 + 0.05 * k} {-3e-9 if k == 2 else 1e-12} 1e-6 0.001" for k in range(6)]
    assert crossings.lpf_measures(lines)["hold_leak_max_na"] == pytest.approx(3.0)
    with pytest.raises(crossings.TableError):
        crossings.lpf_measures(lines[:-1])


@pytest.mark.parametrize("rule, limit, value, verdict", [
    ("max", 3.25, 3.24, "pass"), ("max", 3.25, 3.26, "FAIL"),
    ("min", 6.25, 6.26, "pass"), ("min", 6.25, 6.24, "FAIL"),
    ("equal", 16, 16.1, "pass"), ("equal", 16, 8.0, "FAIL"), ("equal", 16, 32.0, "FAIL"),
    ("range", (200, 400), 190, "FAIL"), ("range", (200, 400), 438, "FAIL"),
    ("range", (200, 400), 299, "pass"),
    ("present", None, 43.0, "pass"), ("present", None, -1.0, "FAIL"),
    ("tt", 0.15, -0.2, "FAIL"), ("tt", 0.15, 0.1, "pass"),
    (None, None, 1.0, ""),
])
def test_judge(rule, limit, value, verdict):
    assert crossings.judge(rule, limit, value) == verdict


@pytest.mark.parametrize("rule", ["max", "min", "equal", "present", "tt"])
def test_missing_value_fails(rule):
    assert crossings.judge(rule, 1.0, None) == "FAIL"
    assert crossings.judge(rule, 1.0, math.nan) == "FAIL"


def test_crossings_lie_inside_the_specification():
    for base, overrides in crossings.CROSSINGS.values():
        crossings.check_ranges(overrides)
    with pytest.raises(crossings.HeaderError, match="outside"):
        crossings.check_ranges({"vdd": 0.6})
    assert crossings.CROSSINGS["ss_cold"] == ("ss", {"temp": -40})
    assert crossings.CROSSINGS["ff_hot_low"] == ("ff", {"temp": 125, "vdd": 0.665})


def test_a_crossing_that_never_ran_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "BUILD", tmp_path)
    _, rows, failures, errors = crossings.build_table(["ss_cold"])
    judged = [row for row in rows if row[2]]
    assert judged and all(row[-1].endswith("FAIL") for row in judged)
    assert len(failures) == len(judged)
    assert errors == ["ss_cold, all: not run"]


def test_named_crossings_follow_the_jobs_option(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "BUILD", tmp_path)
    assert crossings.main(["crossings.py", "table", "--jobs", "1", "ss_cold", "tt"]) == 1
    assert (tmp_path / "table.txt").read_text().split("\n")[0].split()[-2:] == ["ss_cold", "tt"]
    assert crossings.main(["crossings.py", "table", "nowhere"]) == 2
