#!/usr/bin/env python3
"""Place and route the trim decoder in the stock OpenROAD flow, and print its slack and violations."""

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

from sim.ngspice import ROOT

FLOW_FOLDER = ROOT / "decoder" / "orfs"
PLATFORM = "ihp-sg13g2"
DESIGN = "divot_decoder"
CORNERS = ("slow", "fast")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
# decoder input and output bits
PORTS = (10, 58)
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
CORES = "2"
FLOW_MINUTES = 20


class FlowError(RuntimeError):
    pass


def last_lines(path, count=15):
    return "\n".join(Path(path).read_text(errors="replace").splitlines()[-count:])


def parse_slack(text):
    """Worst setup and hold slack over both corners, from report_slack.tcl's output."""
    ports = timed = None
    slack = {}
    untimed = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("ports", "timed", "untimed", "slack"):
            continue
        try:
            if words[0] == "untimed":
                untimed.append(words[1])
            elif words[0] in ("ports", "timed"):
                if len(words) != 5 or words[1] != "inputs" or words[3] != "outputs":
                    raise ValueError
                counts = (int(words[2]), int(words[4]))
                if words[0] == "ports":
                    ports = counts
                else:
                    timed = counts
            else:
                corner, check, value = words[1:]
                if corner not in CORNERS or check not in ("setup", "hold") or (corner, check) in slack:
                    raise ValueError
                slack[corner, check] = float(value)
        except (ValueError, IndexError):
            raise FlowError(f"cannot read the slack report line {line!r}") from None


    # every port timed, both corners
    if ports is None or timed is None:
        raise FlowError("the slack report has no port counts")
    if ports != PORTS:
        raise FlowError(f"the routed decoder has {ports[0]} inputs and {ports[1]} outputs, "
                        f"not {PORTS[0]} and {PORTS[1]}")
    if untimed or timed != ports or 0 in ports:
        names = ", ".join(untimed) or "none named"
        raise FlowError(f"{ports[0]} inputs and {ports[1]} outputs, of which {timed[0]} and {timed[1]} "
                        f"are timed (untimed: {names})")
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slack]
    if missing:
        raise FlowError(f"the slack report has no {', '.join(missing)} slack")
    for (corner, check), value in slack.items():
        # OpenSTA gives a check with no timed path a slack of 1e30 or more
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{corner} {check} slack {value} is not that of a timed path")
    return {check: min(slack[corner, check] for corner in CORNERS) for check in ("setup", "hold")}


def count_drc_report(text):
    return sum(1 for line in text.splitlines() if "violation type:" in line)


def count_violations(metrics, drc_report):
    """Router DRC violations and antenna violations after detailed routing."""
    total = 0
    for name in ROUTE_METRICS:
        value = metrics.get(name)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"the route metrics give no count for {name}")
        total += value


    # router report against its metrics
    listed = count_drc_report(drc_report)
    if listed != metrics["detailedroute__route__drc_errors"]:
        raise FlowError(f"the router's DRC report lists {listed} violations and its metrics "
                        f"{metrics['detailedroute__route__drc_errors']}")
    return total


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FlowError(f"cannot read {path}: {error}") from None


def tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} is not on PATH")
    return path


def run(command, log, **options):
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=FLOW_MINUTES * 60, **options)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} ran past {FLOW_MINUTES} minutes, see {log}") from None
    if result.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} failed with exit code {result.returncode}, "
                        f"see {log}\n{last_lines(log)}")


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME is not set to the OpenROAD flow scripts")
    platform = Path(flow_home) / "platforms" / PLATFORM
    for name in ("make", "openroad", "yosys", "klayout"):
        tool(name)

    # empty work folder
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # The flow stops at finish and takes no LVS, because its `make lvs` fails as installed.
    environment = dict(os.environ, DIVOT_ROOT=str(ROOT))
    run([tool("make"), "-C", flow_home, f"DESIGN_CONFIG={FLOW_FOLDER / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish"],
        work / "flow.log", env=environment)


    # slack at both corners
    results = work / "results" / PLATFORM / DESIGN / "base"
    environment.update(RESULTS=str(results), DECODER_SDC=str(FLOW_FOLDER / "constraint.sdc"),
                       SLOW_LIBERTY=str(platform / "lib" / LIBERTY["slow"]),
                       FAST_LIBERTY=str(platform / "lib" / LIBERTY["fast"]))
    slack_log = work / "slack.log"
    run([tool("openroad"), "-no_init", "-exit", "-threads", "1", str(FLOW_FOLDER / "report_slack.tcl")],
        slack_log, env=environment)
    slack = parse_slack(slack_log.read_text())


    # route violations
    metrics = read_json(work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json")
    drc_report = work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"
    if not drc_report.is_file():
        raise FlowError(f"the router wrote no {drc_report.name}")
    violations = count_violations(metrics, drc_report.read_text())
    return slack, violations


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow")
    args = parser.parse_args(argv)

    try:
        slack, violations = run_flow(args.work.resolve())
    except FlowError as error:
        print(f"decoder flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {slack['setup']:.4f}")
    print(f"hold_slack_ns = {slack['hold']:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
