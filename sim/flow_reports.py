"""Readers of the OpenROAD flow's reports: timing at both Liberty corners, the chain's derate,
unconstrained endpoints and routing violations."""

import json
import re

CORNERS = ("slow", "fast")
CHECKS = ("max", "min")
CHAIN_STAGES = 4
CHAIN_PROBE = 1

SECTION = re.compile(r"^#### (begin|end) (.+)$")
SLACK_ROW = re.compile(r"^(\S.*?)\s+(-?\d+(?:\.\d+)?)$")
UNCONSTRAINED = re.compile(r"^Warning: There (?:are|is) (\d+) unconstrained endpoints?\.$")
PATH_ROW = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\((\S+)\)$")
CHAIN_PIN = re.compile(r"^u_monitor\.u_delay\.g_stage\[(\d+)\]\.u_buf/([AY])$")
DCALC_ARC = re.compile(r"^A ([\^v]) -> Y ([\^v])$")
DCALC_DELAY = re.compile(r"^Delay = (-?\d+(?:\.\d+)?)$")
DRC_VIOLATION = re.compile(r"^\s*violation type: \S.*$")
DRC_DETAIL = re.compile(r"^\s+(srcs:|bbox = |comment:|type:).*$")
DRC_METRIC = "detailedroute__route__drc_errors"


class FlowReportError(RuntimeError):
    """A flow run that failed, or a report that is missing, cut short or can't be read."""


def sections(text):
    """Splits the timing report into its marked sections, by name."""
    found = {}
    name = None
    for number, line in enumerate(text.splitlines(), 1):
        match = SECTION.match(line)
        if not match:
            if name is not None:
                found[name].append(line)
            elif line.strip():
                raise FlowReportError(f"line {number} lies outside every section: {line!r}")
            continue
        kind, title = match.groups()
        if kind == "begin":
            if name is not None:
                raise FlowReportError(f"line {number}: section {title!r} begins inside {name!r}")
            if title in found:
                raise FlowReportError(f"line {number}: section {title!r} appears twice")
            name = title
            found[name] = []
        else:
            if title != name:
                raise FlowReportError(f"line {number}: end of {title!r} inside {name!r}")
            name = None
    if name is not None:
        raise FlowReportError(f"section {name!r} has no end")
    return found


def section(found, name):
    if name not in found:
        raise FlowReportError(f"the timing report has no section {name!r}")
    return found[name]


def time_unit(lines):
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0] == "time":
            if words[1] != "1ps":
                raise FlowReportError(f"the timing report's unit is {words[1]}, not 1ps")
            return
    raise FlowReportError("the units section gives no time unit")


def worst_slack_ps(lines):
    """Worst slack over the path groups of a slack_only report."""
    rows = [line for line in lines if line.strip()]
    if len(rows) < 3 or rows[0].split() != ["Group", "Slack"] or set(rows[1]) != {"-"}:
        raise FlowReportError("a slack report has no group table")
    slacks = []
    for row in rows[2:]:
        match = SLACK_ROW.match(row)
        if not match:
            raise FlowReportError(f"unreadable slack line: {row!r}")
        slacks.append(float(match.group(2)))
    return min(slacks)


def unconstrained_endpoints(lines):
    """Endpoints that check_setup lists as unconstrained; a clean check prints nothing."""
    count = None
    listed = 0
    for line in lines:
        if not line.strip():
            continue
        match = UNCONSTRAINED.match(line)
        if match:
            if count is not None:
                raise FlowReportError("two unconstrained-endpoint counts")
            count = int(match.group(1))
        elif line.startswith("  ") and count is not None and len(line.split()) == 1:
            listed += 1
        else:
            raise FlowReportError(f"unreadable line in the unconstrained check: {line!r}")
    if count is None:
        return 0
    if listed != count:
        raise FlowReportError(f"the check counts {count} unconstrained endpoints and lists {listed}")
    return count


def chain_path(lines):
    """Delay of the kept chain, and the probe buffer's edge and derated delay, from one path."""
    times = {}
    probe = None
    for line in lines:
        if "data arrival time" in line:
            break
        match = PATH_ROW.match(line)
        if not match:
            continue
        increment, arrival, edge, pin, _ = match.groups()
        pin_match = CHAIN_PIN.match(pin)
        if not pin_match:
            continue
        key = (int(pin_match.group(1)), pin_match.group(2))
        if key in times:
            raise FlowReportError(f"the delay-line path passes {pin} twice")
        times[key] = float(arrival)
        if key == (CHAIN_PROBE, "Y"):
            probe = (edge, float(increment))
    wanted = {(stage, pin) for stage in range(CHAIN_STAGES) for pin in "AY"}
    if set(times) != wanted:
        missing = sorted(wanted - set(times))
        raise FlowReportError(f"the delay-line path misses the pins {missing}")
    delay = times[(CHAIN_STAGES - 1, "Y")] - times[(0, "A")]
    if delay <= 0:
        raise FlowReportError(f"the delay line takes {delay} ps")
    return delay, probe


def dcalc_delays(lines):
    """Underated delay of each arc of report_dcalc, by output edge."""
    delays = {}
    arc = None
    for line in lines:
        line = line.strip()
        match = DCALC_ARC.match(line)
        if match:
            if match.group(1) != match.group(2):
                raise FlowReportError(f"the probe buffer has an inverting arc: {line!r}")
            arc = match.group(2)
            continue
        match = DCALC_DELAY.match(line)
        if match:
            if arc is None or arc in delays:
                raise FlowReportError(f"a delay line of report_dcalc belongs to no arc: {line!r}")
            delays[arc] = float(match.group(1))
            arc = None
    if set(delays) != {"^", "v"}:
        raise FlowReportError("report_dcalc does not give both arcs of the probe buffer")
    return delays


def derate_pct(path_probe, dcalc, check):
    """The derate that the timer applied to the probe buffer, in percent away from 1."""
    edge, derated = path_probe
    factor = derated / dcalc[edge]
    return (factor - 1) * 100 if check == "max" else (1 - factor) * 100


def timing_figures(text):
    found = sections(text)
    time_unit(section(found, "units"))
    figures = {}
    setup = [worst_slack_ps(section(found, f"slack max {corner}")) for corner in CORNERS]
    hold = [worst_slack_ps(section(found, f"slack min {corner}")) for corner in CORNERS]
    figures["setup_slack_ns"] = min(setup) / 1000
    figures["hold_slack_ns"] = min(hold) / 1000
    for corner, slack in zip(CORNERS, setup):
        figures[f"setup_slack_{corner}_ns"] = slack / 1000
    for corner, slack in zip(CORNERS, hold):
        figures[f"hold_slack_{corner}_ns"] = slack / 1000
    figures["unconstrained_endpoints"] = unconstrained_endpoints(section(found, "unconstrained"))

    derates = []
    for corner in CORNERS:
        for check in CHECKS:
            delay, probe = chain_path(section(found, f"delay line path {check} {corner}"))
            dcalc = dcalc_delays(section(found, f"delay line dcalc {check} {corner}"))
            derates.append(derate_pct(probe, dcalc, check))
            figures[f"delay_line_{check}_{corner}_ps"] = delay
    figures["derate_pct"] = min(derates)
    return figures


def drc_violations(text):
    """Violations listed in the router's DRC report (empty when clean)."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if DRC_VIOLATION.match(line):
            count += 1
        elif not DRC_DETAIL.match(line):
            raise FlowReportError(f"unreadable line in the DRC report: {line!r}")
    return count


def route_violations(drc_text, metrics_text):
    """Routed violations, from the DRC report, checked against the router's own metric."""
    listed = drc_violations(drc_text)
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"the route metrics can't be read: {error}")
    if DRC_METRIC not in metrics:
        raise FlowReportError(f"the route metrics have no {DRC_METRIC}")
    counted = metrics[DRC_METRIC]
    if not isinstance(counted, int) or counted != listed:
        raise FlowReportError(f"the router counts {counted!r} violations and its report lists {listed}")
    return listed


def constraint_stop(path):
    """Unconstrained endpoints that the check after the floorplan (check_constraints.tcl) found,
    or 0 where it found none or did not run. The hook stops the flow on any line in its report,
    and this reader counts and checks those lines as it does the final report's."""
    if not path.is_file():
        return 0
    return unconstrained_endpoints(path.read_text().splitlines())


def read(path):
    if not path.is_file():
        raise FlowReportError(f"missing {path}")
    return path.read_text()
