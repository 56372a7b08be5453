#!/usr/bin/env python3
"""flow bench: the logic through the stock ORFS asap7 flow, with its routed and timed figures."""

import os
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import deck  # noqa: E402
from sim.flow_reports import (FlowReportError, constraint_stop, read, route_violations,  # noqa: E402
                               timing_figures)

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = "vioclk_logic"
TIMEOUT_S = 3600


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise FlowReportError("not started by signoff: SIGNOFF_DIR is not set")
    work = Path(directory) / "flow"
    started = time.time()
    log = Path(directory) / "flow.log"
    with log.open("w") as output:
        try:
            completed = subprocess.run(["bash", str(FLOW_SCRIPT), str(work)], cwd=ROOT,
                                       stdout=output, stderr=subprocess.STDOUT,
                                       timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowReportError(f"the flow timed out after {TIMEOUT_S} s")
    reports = work / "reports" / "asap7" / DESIGN / "base"
    if completed.returncode != 0:
        stopped = constraint_stop(reports / "2_vioclk_constraints.rpt")
        if stopped:
            # The flow stopped at its own check before placement: the count is the figure of
            # the unconstrained row, and the routed rows are left without one.
            print(f"unconstrained_endpoints = {stopped}")
            print(f"the flow stopped after the floorplan on {stopped} unconstrained endpoints, so "
                  "it gives no routed or timed figure", file=sys.stderr)
            deck.print_minutes(started)
            return
        tail = log.read_text().splitlines()[-20:]
        raise FlowReportError(f"the flow failed ({completed.returncode}):\n" + "\n".join(tail))

    logs = work / "logs" / "asap7" / DESIGN / "base"
    results = work / "results" / "asap7" / DESIGN / "base"
    if not (results / "6_final.gds").is_file():
        raise FlowReportError(f"the flow left no final GDS in {results}")
    figures = {"route_violations": route_violations(read(reports / "5_route_drc.rpt"),
                                                    read(logs / "5_2_route.json"))}
    figures.update(timing_figures(read(reports / "6_vioclk_timing.rpt")))

    for name in ("route_violations", "unconstrained_endpoints"):
        print(f"{name} = {figures.pop(name)}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        print(f"{name} = {figures.pop(name):.4f}")
    print(f"derate_pct = {figures.pop('derate_pct'):.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value:.2f}")
    deck.print_minutes(started)


if __name__ == "__main__":
    try:
        main()
    except FlowReportError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
