#!/usr/bin/env python3
"""Routing violations and corner slack of the decoder's routed design."""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RESULTS = os.path.join(ROOT, "build/flow/results/sky130hd/decoder/base")
REPORTS = os.path.join(ROOT, "build/flow/reports/sky130hd/decoder/base")
LOGS = os.path.join(ROOT, "build/flow/logs/sky130hd/decoder/base")
KIT_LIB = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.ref/sky130_fd_sc_hd/lib")
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
CORNER_KEYS = ("setup_slack_ns", "hold_slack_ns", "antenna_nets", "unrouted_nets")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def parse_corner_report(path):
    """Figures written by flow_corner.tcl, one 'name value' a line."""
    values = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in CORNER_KEYS or words[0] in values:
            raise ReportError(f"{path}:{number}: unexpected line '{line}'")
        try:
            value = float(words[1])
        except ValueError:
            raise ReportError(f"{path}:{number}: '{words[1]}' is not a number")
        # OpenSTA gives about 1e30 where no path is constrained
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ReportError(f"{path}:{number}: {words[0]} has no constrained path")
        values[words[0]] = value
    missing = [key for key in CORNER_KEYS if key not in values]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    return values


def count_route_violations(report_path, log_path):
    """Violations in the detailed router's DRC report, checked against its log."""
    count = 0
    for number, line in enumerate(read_text(report_path).splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise ReportError(f"{report_path}:{number}: unexpected line '{line}'")
    counts = ROUTE_COUNT.findall(read_text(log_path))
    if not counts:
        raise ReportError(f"{log_path}: no final violation count of the detailed router")
    if int(counts[-1]) != count:
        raise ReportError(f"{report_path} lists {count} violations, {log_path} ends on {counts[-1]}")
    return count


def figures(corners, drc):
    """The bench's figures from each corner's report and the routing DRC count."""
    antenna = max(values["antenna_nets"] for values in corners.values())
    unrouted = max(values["unrouted_nets"] for values in corners.values())
    result = {"violations": drc + antenna + unrouted}
    for corner, values in corners.items():
        result[f"slack_{corner}_ns"] = min(values["setup_slack_ns"], values["hold_slack_ns"])
    return result


def run_corner(corner, work):
    report = os.path.join(work, f"flow_{corner}.txt")
    if os.path.exists(report):
        os.remove(report)
    env = dict(os.environ)
    env.update(
        FLOW_LIBERTY=os.path.join(KIT_LIB, CORNERS[corner]),
        FLOW_RESULTS=RESULTS,
        FLOW_SDC=os.path.join(ROOT, "flow/constraint.sdc"),
        FLOW_REPORT=report,
    )
    log = os.path.join(work, f"flow_{corner}.log")
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", os.path.join(ROOT, "scripts/flow_corner.tcl")]
    print(f"flow: timing the routed decoder at the {corner} corner", flush=True)
    with open(log, "w") as handle:
        status = subprocess.run(command, env=env, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise ReportError(f"openroad failed at the {corner} corner (exit {status}), see {log}")
    return parse_corner_report(report)


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build/flow/figures")
    os.makedirs(work, exist_ok=True)
    try:
        for path in (os.path.join(RESULTS, "6_final.odb"), os.path.join(RESULTS, "6_final.spef")):
            if not os.path.isfile(path):
                raise ReportError(f"{path} is missing; run make build first")
        corners = {corner: run_corner(corner, work) for corner in CORNERS}
        drc = count_route_violations(os.path.join(REPORTS, "5_route_drc.rpt"), os.path.join(LOGS, "5_2_route.log"))
    except ReportError as error:
        sys.exit(f"error: {error}")

    # print the figures
    for corner, values in corners.items():
        print(f"flow: {corner} setup {values['setup_slack_ns']:.3f} ns, hold {values['hold_slack_ns']:.3f} ns, "
              f"{values['antenna_nets']:.0f} antenna and {values['unrouted_nets']:.0f} unrouted nets")
    print(f"flow: {drc} routing DRC violations")
    result = figures(corners, drc)
    print(f"violations = {result['violations']:.0f}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {result[f'slack_{corner}_ns']:.4f}")


if __name__ == "__main__":
    main()
