"""Tests of the crossing runs' measures and their judging, on deck output with known answers."""

import math

import pytest

from benches.blocks import crossings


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


def test_pump_table_and_its_linear_range():
    rows = [f"{index}\t{-0.5 + 0.05 * index:.6e}\t{1e-5 * (-0.5 + 0.05 * index):.6e}"
            for index in range(21)]
    lines = (["Index   v-sweep         iout", "-" * 20] + rows + ["g5[10] = 1.0e-05",
             "g0 = 4e-06", "g15[10] = 1.6e-05", "gb[10] = 4e-05",
             "Index   v-sweep         i(vout)", "-" * 20, "0\t2e-01\t-2e-12", "1\t2.5e-01\t3e-12"])
    found = crossings.sscp_measures(lines)
    assert found["g_cp_us"] == pytest.approx(10)
    assert found["linear_range_v"] == pytest.approx(0.5)
    assert found["trim_ratio"] == pytest.approx(4)
    assert found["boost_ratio"] == pytest.approx(4)
    assert found["closed_leak_max_na"] == pytest.approx(0.003)
    with pytest.raises(crossings.TableError, match="21-point"):
        crossings.sscp_measures(lines[:10])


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
