#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "sinc3.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
WORK = ROOT / "build" / "flow" / "sinc3"
VARIANT = Path("sky130hd") / "sinc3" / "base"
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
FLOW_TIMEOUT_S = 50 * 60
STA_TIMEOUT_S = 5 * 60


class FlowError(Exception):
    pass


def number(metrics, key):
    if key not in metrics:
        raise FlowError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"metric {key} is not a number: {value!r}")
    return value


def count(metrics, key):
    value = number(metrics, key)
    if value != int(value) or value < 0:
        raise FlowError(f"metric {key} is not a count: {value!r}")
    return int(value)


def read_metrics(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read metrics {path}: {error}") from error


def drc_report_count(text):
    return len(re.findall(r"(?m)^\s*violation type:", text))


def antenna_counts(log):
    # check_antennas runs after every repair pass, so the last result is the routed one
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", log)
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations", log)
    if not nets or not pins:
        raise FlowError("no antenna check result in the route log")
    return int(nets[-1]), int(pins[-1])


def route_violations(metrics, drc_report, route_log):
    drc = count(metrics, "detailedroute__route__drc_errors")
    listed = drc_report_count(drc_report)
    if listed != drc:
        raise FlowError(f"route metrics give {drc} DRC violations but the report lists {listed}")
    nets, pins = antenna_counts(route_log)
    if nets != count(metrics, "detailedroute__antenna__violating__nets"):
        raise FlowError("antenna nets in the route log and metrics disagree")
    return drc, nets, pins


def worst_slacks(text):
    found = {}
    for side, value in re.findall(r"(?m)^worst slack (max|min) (\S+)\s*$", text):
        if side in found:
            raise FlowError(f"two worst {side} slacks in one report")
        try:
            found[side] = float(value)
        except ValueError as error:
            raise FlowError(f"garbled {side} slack {value!r}") from error
        if not math.isfinite(found[side]):
            raise FlowError(f"{side} slack is {value}: no path is timed")
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"no worst {side} slack in the report")
    return found["max"], found["min"]


def worst_corner(slacks):
    if not slacks:
        raise FlowError("no corner was timed")
    corner = min(slacks, key=slacks.get)
    return corner, slacks[corner]


def run_flow(environment, log_path):
    command = [
        "make", "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "NUM_CORES=2",
    ]
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                    env=environment, timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"flow timed out after {FLOW_TIMEOUT_S} s (log {log_path})") from error
    if result.returncode != 0:
        raise FlowError(f"flow failed with exit {result.returncode} (log {log_path})")


def time_corner(environment, corner, results, log_path):
    liberty = Path(environment["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / LIBERTY[corner]
    inputs = {
        "FLOW_ODB": results / "6_final.odb",
        "FLOW_SPEF": results / "6_final.spef",
        "FLOW_LIBERTY": liberty,
        "FLOW_SDC": SDC,
    }
    for path in inputs.values():
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    session = dict(environment, **{name: str(path) for name, path in inputs.items()})
    try:
        result = subprocess.run(["openroad", "-no_splash", "-exit", str(STA_SCRIPT)],
                                capture_output=True, text=True, env=session, timeout=STA_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"timing at {corner} timed out") from error
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?m)^\[ERROR", result.stdout + result.stderr):
        raise FlowError(f"timing at {corner} failed (log {log_path})")
    return worst_slacks(result.stdout)


def main():
    environment = dict(os.environ, TMPDIR="/tmp")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not environment.get(name):
            raise FlowError(f"{name} is not set")

    # fresh run
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    start = time.monotonic()
    run_flow(environment, WORK / "flow.log")
    print(f"flow wall time {time.monotonic() - start:.0f} s")

    # routing
    logs = WORK / "logs" / VARIANT
    reports = WORK / "reports" / VARIANT
    results = WORK / "results" / VARIANT
    try:
        drc_report = (reports / "5_route_drc.rpt").read_text()
        route_log = (logs / "5_2_route.log").read_text()
    except OSError as error:
        raise FlowError(f"cannot read the route reports: {error}") from error
    drc, nets, pins = route_violations(read_metrics(logs / "5_2_route.json"), drc_report, route_log)
    print(f"detailed-route DRC {drc}, antenna nets {nets} (pins {pins})")

    # size
    final = read_metrics(logs / "6_report.json")
    print(f"cells {count(final, 'finish__design__instance__count__stdcell')}, "
          f"core area {number(final, 'finish__design__core__area'):.0f} um2")

    # slack, one corner a session
    setup, hold = {}, {}
    for corner in LIBERTY:
        setup[corner], hold[corner] = time_corner(environment, corner, results, WORK / f"sta_{corner}.log")
        print(f"{corner}: setup {setup[corner]:.4f} ns, hold {hold[corner]:.4f} ns")
    setup_corner, setup_slack = worst_corner(setup)
    hold_corner, hold_slack = worst_corner(hold)

    print(f"violations = {drc + nets}")
    print(f"setup_slack_ns = {setup_slack:.4f}")
    print(f"hold_slack_ns = {hold_slack:.4f}")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
