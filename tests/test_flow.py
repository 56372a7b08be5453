"""The flow bench's report readers, on OpenSTA reports of the synthesised logic and edited copies."""

from pathlib import Path

import pytest

from sim.flow_reports import FlowReportError, constraint_stop, route_violations, timing_figures

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_good_report():
    figures = timing_figures(case("flow_timing_good.rpt"))
    assert figures["setup_slack_slow_ns"] == pytest.approx(-0.343264099)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.452716919)
    assert figures["setup_slack_ns"] == pytest.approx(-0.343264099)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.003716480)
    assert figures["hold_slack_fast_ns"] == pytest.approx(-0.000680456)
    assert figures["hold_slack_ns"] == pytest.approx(-0.000680456)
    assert figures["unconstrained_endpoints"] == 0
    assert figures["derate_pct"] == pytest.approx(5.0, abs=1e-3)
    assert figures["delay_line_max_slow_ps"] == pytest.approx(71.022766)
    assert figures["delay_line_min_fast_ps"] == pytest.approx(36.283478)


def test_worst_corner_in_either_order():
    good = timing_figures(case("flow_timing_good.rpt"))
    swapped = timing_figures(case("flow_timing_corners_swapped.rpt"))
    assert swapped["setup_slack_fast_ns"] == pytest.approx(good["setup_slack_slow_ns"])
    assert swapped["hold_slack_slow_ns"] == pytest.approx(good["hold_slack_fast_ns"])
    assert swapped["setup_slack_ns"] == pytest.approx(good["setup_slack_ns"])
    assert swapped["hold_slack_ns"] == pytest.approx(good["hold_slack_ns"])
    assert swapped["setup_slack_ns"] == min(swapped["setup_slack_slow_ns"], swapped["setup_slack_fast_ns"])


def test_listed_unconstrained_endpoints_count():
    figures = timing_figures(case("flow_timing_unconstrained.rpt"))
    assert figures["unconstrained_endpoints"] == 2


def test_derate_follows_the_underated_delay():
    text = case("flow_timing_good.rpt").replace("Delay = 17.", "Delay = 18.")
    assert timing_figures(text)["derate_pct"] < 1


@pytest.mark.parametrize("name", ["flow_timing_missing_section.rpt", "flow_timing_garbled.rpt",
                                  "flow_timing_cut.rpt"])
def test_bad_report_fails(name):
    with pytest.raises(FlowReportError):
        timing_figures(case(name))


def test_missing_delay_line_pin_fails():
    text = case("flow_timing_good.rpt")
    cut = "\n".join(line for line in text.splitlines() if "g_stage[2].u_buf/Y" not in line)
    with pytest.raises(FlowReportError):
        timing_figures(cut)


def test_clean_route():
    assert route_violations("", case("flow_route_clean.json")) == 0


def test_listed_violation():
    assert route_violations(case("flow_drc_one.rpt"), case("flow_route_one.json")) == 1


@pytest.mark.parametrize("report, metrics", [
    ("flow_drc_one.rpt", "flow_route_clean.json"),
    ("flow_drc_garbled.rpt", "flow_route_one.json"),
    ("flow_drc_one.rpt", "flow_route_no_count.json"),
])
def test_bad_route_reports_fail(report, metrics):
    with pytest.raises(FlowReportError):
        route_violations(case(report), case(metrics))


def test_garbled_route_metrics_fail():
    with pytest.raises(FlowReportError):
        route_violations("", "{\"detailedroute__route__drc_errors\": ")


def test_constraint_stop_counts_the_floorplan_check():
    # the check's report from a floorplan run with the output delays of rdata, locked and fail
    # left out of the SDC
    assert constraint_stop(CASES / "flow_constraints_stop.rpt") == 18


def test_constraint_stop_without_a_report_or_a_count(tmp_path):
    assert constraint_stop(tmp_path / "none.rpt") == 0
    empty = tmp_path / "empty.rpt"
    empty.write_text("")
    assert constraint_stop(empty) == 0


def test_constraint_stop_garbled_report_fails(tmp_path):
    garbled = tmp_path / "garbled.rpt"
    garbled.write_text(case("flow_constraints_stop.rpt").replace("  rdata[3]\n", "rdata[3] x\n"))
    with pytest.raises(FlowReportError):
        constraint_stop(garbled)
