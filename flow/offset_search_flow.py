#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

FLOW = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(FLOW)
PLATFORM = "ihp-sg13g2"
DESIGN = "offset_search"
CORNERS = ("slow", "fast")
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
ROUTE_METRIC = "detailedroute__route__drc_errors"


class ReportError(Exception):
    pass


# REPORT PARSING

def route_violations(metrics_text):
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise ReportError(f"route metrics have no {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{ROUTE_METRIC} is not a count: {count!r}")
    return count


def _slack(text):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"slack is not a number: {text!r}") from None
    # OpenSTA gives a huge slack where no path ends, which is no pass.
    if not math.isfinite(value) or abs(value) > 1e6:
        raise ReportError(f"no path was timed (slack {text})")
    return value


def worst_slacks(report_text):
    """Worst of setup and hold slack for each corner section of the report."""
    sections = {}
    corner = None
    for line in report_text.splitlines():
        match = re.match(r"corner: (\S+)\s*$", line)
        if match:
            corner = match.group(1)
            if corner in sections:
                raise ReportError(f"corner {corner} appears twice")
            sections[corner] = {}
            continue
        match = re.match(r"(setup|hold)_slack_ns: (.*)$", line)
        if match:
            if corner is None:
                raise ReportError(f"slack before any corner: {line!r}")
            check = match.group(1)
            if check in sections[corner]:
                raise ReportError(f"{check} slack twice at corner {corner}")
            sections[corner][check] = _slack(match.group(2).strip())

    worst = {}
    for name in CORNERS:
        if name not in sections:
            raise ReportError(f"no {name} corner in the timing report")
        for check in ("setup", "hold"):
            if check not in sections[name]:
                raise ReportError(f"no {check} slack at corner {name}")
        worst[name] = min(sections[name]["setup"], sections[name]["hold"])
    return worst


# The strobe is a generated clock at its port, so it alone goes without an
# output delay.
CLOCK_OUTPUTS = {"strobe"}


def unconstrained_outputs(report_text):
    """Output ports that check_setup lists as missing set_output_delay."""
    names = set()
    lines = report_text.splitlines()
    for index, line in enumerate(lines):
        match = re.match(r"Warning: There (?:is|are) (\d+) output ports? missing set_output_delay\.$", line)
        if not match:
            continue
        listed = []
        for following in lines[index + 1:]:
            if not following.startswith("  ") or not following.strip():
                break
            listed.append(following.strip())
        if len(listed) != int(match.group(1)):
            raise ReportError(f"check_setup names {len(listed)} of {match.group(1)} output ports "
                              f"missing set_output_delay")
        names.update(listed)
    return names


# FLOW RUN

def run(command, log_path, environment, cwd, timeout):
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                    env=environment, cwd=cwd, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise ReportError(f"{command[0]} timed out after {timeout} s, see {log_path}") from None
        except OSError as error:
            raise ReportError(f"{command[0]} did not start: {error}") from None
    if result.returncode != 0:
        raise ReportError(f"{command[0]} exited with {result.returncode}, see {log_path}")


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def flow(work, cores, timeout):
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    makefile = os.path.join(flow_home, "Makefile")
    if not os.path.isfile(makefile):
        raise ReportError(f"no ORFS Makefile at {makefile}")

    # ORFS keeps every product under WORK_HOME, and make runs in the work
    # folder so that the flow's stray files (the RCX .totCap) land there too.
    for folder in ("objects", "logs", "reports", "results"):
        shutil.rmtree(os.path.join(work, folder), ignore_errors=True)

    environment = dict(os.environ, FLOW_HOME=flow_home, WORK_HOME=work,
                       NUM_CORES=str(cores))
    config = os.path.join(FLOW, "config.mk")
    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    report_log = os.path.join(logs, "6_report.log")
    run(["make", "-f", makefile, f"DESIGN_CONFIG={config}", f"WORK_HOME={work}",
         f"NUM_CORES={cores}", report_log],
        os.path.join(work, "make.log"), environment, work, timeout)

    violations = route_violations(read(os.path.join(logs, "5_2_route.json")))

    # STATIC TIMING
    # One Liberty at a time, so no corner's latency leaks into the other.
    timing_report = os.path.join(work, "timing.rpt")
    sections = []
    for corner in CORNERS:
        corner_log = os.path.join(work, f"timing_{corner}.log")
        corner_env = dict(environment,
                          TIMING_CORNER=corner,
                          TIMING_LIB=os.path.join(flow_home, "platforms", PLATFORM, "lib",
                                                  LIBRARIES[corner]),
                          TIMING_ODB=os.path.join(results, "6_final.odb"),
                          TIMING_SPEF=os.path.join(results, "6_final.spef"),
                          OFFSET_SEARCH_SDC=os.path.join(FLOW, "offset_search.sdc"))
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
             os.path.join(FLOW, "corner_timing.tcl")],
            corner_log, corner_env, work, timeout)
        sections.append(read(corner_log))
    with open(timing_report, "w") as handle:
        handle.write("\n".join(sections))

    report = read(timing_report)
    loose = sorted(unconstrained_outputs(report) - CLOCK_OUTPUTS)
    if loose:
        raise ReportError(f"outputs without an output delay: {', '.join(loose)}")
    return violations, worst_slacks(report)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", help="work folder (default $SIGNOFF_DIR/flow or build/flow)")
    parser.add_argument("--cores", type=int, default=1, choices=range(1, 5))
    parser.add_argument("--timeout", type=int, default=1200, help="seconds for each tool run")
    arguments = parser.parse_args()

    if arguments.work:
        work = arguments.work
    elif os.environ.get("SIGNOFF_DIR"):
        work = os.path.join(os.environ["SIGNOFF_DIR"], "flow")
    else:
        work = os.path.join(ROOT, "build", "flow")
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)

    start = time.monotonic()
    try:
        violations, worst = flow(work, arguments.cores, arguments.timeout)
    except ReportError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"worst_slack_slow_ns = {worst['slow']:.4f}")
    print(f"worst_slack_fast_ns = {worst['fast']:.4f}")
    print(f"flow run took {time.monotonic() - start:.0f} s in {work}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
