#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_bench.py: the logic's OpenROAD flow, slack and violations
# ----------------------------------------------------------------------------
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "sscg_ctrl.tcl"
WORK = ROOT / "build" / "flow"
PART = Path("ihp-sg13g2") / "sscg_ctrl" / "base"

CORNERS = ("slow", "fast")
POWER_CORNER = "fast"
RUN = "ORFS flow of sscg_ctrl, slow and fast corners, 5 % derate, routed"
RUN_POWER = (f"ORFS flow of sscg_ctrl, routed and extracted, {POWER_CORNER} corner "
             "(1.32 V, -40 C), OpenSTA's default input activity of 0.1")

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise ReportError(f"{what}: '{text}' is not a number")
    return float(text)


# ----------------------------------------------------------------------------
# Report readers
# ----------------------------------------------------------------------------
def corner_slacks(text):
    """Worst setup (max) and hold (min) slack of each corner in 6_corners.rpt,
    the least over its path groups."""
    groups = {}
    section = None
    for line in text.splitlines():
        line = line.strip()
        if not line or re.fullmatch(r"Group\s+Slack|-+", line):
            continue
        match = re.fullmatch(r"corner (\S+) (max|min)", line)
        if match:
            section = (match.group(1), match.group(2))
            groups[section] = []
            continue
        match = re.fullmatch(r"(\S+)\s+(\S+)", line)
        if match is None or section is None:
            raise ReportError(f"corner report: unparsed line '{line}'")
        groups[section].append(number(match.group(2), f"{section[0]} {section[1]} slack"))
    slacks = {}
    for name in CORNERS:
        slacks[name] = {}
        for kind in ("max", "min"):
            if not groups.get((name, kind)):
                raise ReportError(f"corner report: no {kind} slack at corner {name}")
            slacks[name][kind] = min(groups[(name, kind)])
    return slacks


def worst_slack(slacks, kind):
    """The worst of the corners' slacks, with the corner it comes from."""
    corner = min(slacks, key=lambda name: slacks[name][kind])
    return slacks[corner][kind], corner


def finish_worst_setup(text):
    """Worst setup slack over every corner in 6_finish.rpt."""
    match = re.search(r"finish report_worst_slack\n-+\nworst slack max (\S+)", text)
    if match is None:
        raise ReportError("finish report: no report_worst_slack section")
    return number(match.group(1), "finish worst slack")


def route_drc_count(text):
    """Violations left by the last pass of detailed routing."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", text, re.M)
    if not counts:
        raise ReportError("route log: no violation count of detailed routing")
    return int(number(counts[-1], "route violations"))


def antenna_count(text):
    """Net and pin antenna violations of the last check after routing."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\S+) net violations\.", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\S+) pin violations\.", text)
    if not nets or not pins:
        raise ReportError("route log: no antenna check")
    return int(number(nets[-1], "antenna nets")), int(number(pins[-1], "antenna pins"))


def power_mw(text, corner):
    """Total power of one corner from the finish report's report_power."""
    match = re.search(rf"^Corner: {corner}\n((?:(?!^Corner:).)*?)^Total +(\S+) +(\S+) +(\S+) +(\S+)",
                      text, re.M | re.S)
    if match is None:
        raise ReportError(f"finish report: no power table at corner {corner}")
    return number(match.group(5), f"power at {corner}") * 1e3


def metric(metrics, key):
    if key not in metrics:
        raise ReportError(f"metrics: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"metrics: {key} is '{value}'")
    return value


def read_file(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


# ----------------------------------------------------------------------------
# Flow run
# ----------------------------------------------------------------------------
def emit(name, value, run):
    print(f"{name} = {value}")
    print(f"  made by: {run}")
    sys.stdout.flush()


def run_flow(log_path):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log_path, "w") as log:
        done = subprocess.run(["tclsh", str(SCRIPT)], cwd=ROOT, stdout=log,
                              stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if done.returncode != 0:
        raise SystemExit(f"flow failed with exit code {done.returncode}; see {log_path}")
    return wall, cpu


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "dev" / "flow_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    wall, cpu = run_flow(folder / "flow.log")

    reports = WORK / "reports" / PART
    logs = WORK / "logs" / PART
    try:
        slacks = corner_slacks(read_file(reports / "6_corners.rpt"))
        finish = read_file(reports / "6_finish.rpt")
        route_log = read_file(logs / "5_2_route.log")
        read_file(reports / "5_route_drc.rpt")
        metrics = json.loads(read_file(logs / "6_report.json"))

        setup, setup_corner = worst_slack(slacks, "max")
        hold, hold_corner = worst_slack(slacks, "min")
        overall = finish_worst_setup(finish)
        drc = route_drc_count(route_log)
        antenna_nets, antenna_pins = antenna_count(route_log)
        power = power_mw(finish, POWER_CORNER)
        area = metric(metrics, "finish__design__instance__area__stdcell")
        cells = metric(metrics, "finish__design__instance__count__stdcell")
    except ReportError as error:
        raise SystemExit(f"flow bench: {error}")

    # the corners' own worst must be the finish report's, to its two decimals
    if abs(overall - setup) > 0.006:
        raise SystemExit(f"flow bench: corner report's worst setup slack {setup:.4f} ns "
                         f"disagrees with the finish report's {overall:.2f} ns")

    for name in CORNERS:
        emit(f"setup_slack_{name}_ns", f"{slacks[name]['max']:.4f}", f"{RUN}, {name} corner")
        emit(f"hold_slack_{name}_ns", f"{slacks[name]['min']:.4f}", f"{RUN}, {name} corner")
    emit("setup_slack_ns", f"{setup:.4f}", f"{RUN}, worst at the {setup_corner} corner")
    emit("hold_slack_ns", f"{hold:.4f}", f"{RUN}, worst at the {hold_corner} corner")
    emit("route_drc_violations", drc, f"{RUN}, last pass of detailed routing")
    emit("antenna_violations", antenna_nets + antenna_pins,
         f"{RUN}, antenna check after detailed routing, nets and pins")
    emit("route_violations", drc + antenna_nets + antenna_pins,
         f"{RUN}, detailed-route and antenna violations")
    emit("logic_area_um2", f"{area:.0f}", f"{RUN}, standard cells without fill")
    emit("logic_cells", int(cells), f"{RUN}, standard cells without fill")
    emit("logic_power_mw", f"{power:.3f}", RUN_POWER)
    emit("flow_wall_min", f"{wall / 60:.2f}", f"{RUN}, three cores")
    emit("flow_cpu_min", f"{cpu / 60:.2f}", f"{RUN}, user and system time of every tool")


if __name__ == "__main__":
    main()
