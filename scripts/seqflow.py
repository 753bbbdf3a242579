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
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "visnel_seq"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATES = {"early": 0.95, "late": 1.05}
FLOW_FOLDERS = {"logs", "objects", "reports", "results"}
OWN_LOGS = {"flow.log", "drc.log"}

# The corner report prints four decimals, so it meets the flow's own worst
# slack to within 1 ps.
SLACK_TOLERANCE_NS = 0.001


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


# ROUTING DRC
# detailed_route writes one block a violation left after its last iteration:
# a 'violation type:' line, then tab-indented srcs and bbox lines.
def route_drc_count(path):
    count = boxes = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif re.match(r"\s+srcs:", line):
            continue
        elif re.match(r"\s+bbox = \(.*\) - \(.*\) on Layer \S+$", line):
            boxes += 1
        else:
            raise FlowError(f"{path}:{number}: unexpected line in the routing DRC report: {line.strip()!r}")
    if boxes != count:
        raise FlowError(f"{path}: {count} violations but {boxes} boxes, so the report is cut short")
    return count


# ANTENNAS
# Each antenna check in the routing log ends with a count of violating nets
# and one of violating pins. Repair runs its own check first, so the last pair
# is the final check_antennas. Its report file lists only violating nets and
# is empty on a clean design, so the counts come from the log. Each pin is
# counted as a violation.
ANTENNA_COUNT = re.compile(r"\[INFO ANT-000([12])\] Found (\d+) (pin|net) violations\b")


def antenna_count(path):
    found = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if "ANT-0001" not in line and "ANT-0002" not in line:
            continue
        match = ANTENNA_COUNT.search(line)
        if not match or {"1": "pin", "2": "net"}[match[1]] != match[3]:
            raise FlowError(f"{path}:{number}: unreadable antenna count: {line.strip()!r}")
        found[match[3]] = int(match[2])
    for kind in ("net", "pin"):
        if kind not in found:
            raise FlowError(f"{path}: no count of antenna {kind} violations")
    if found["net"] and not found["pin"]:
        raise FlowError(f"{path}: {found['net']} violating nets but no violating pin")
    return found["pin"]


# KLAYOUT DRC
# The flow's drc target counts the items of its KLayout report into one number.
def klayout_drc_count(path):
    text = read_text(path).strip()
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{path}: expected one count of KLayout DRC items, found {text[:80]!r}")
    return int(text)


# METRICS
def metrics(path):
    try:
        values = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if not isinstance(values, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return values


def metric(values, key, path, integer=False):
    value = values.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: metric {key} is missing or not a number ({value!r})")
    if integer and value != int(value):
        raise FlowError(f"{path}: metric {key} is not a count ({value!r})")
    return int(value) if integer else float(value)


# SLACK BY CORNER
# flow/corner_slack.tcl writes one line a corner and check in the final report
# session: 'slow setup 9.0405', or 'slow hold none' where no path exists.
SLACK_LINE = re.compile(r"(\w+) (setup|hold) (-?\d+\.\d+|none)")


def corner_slacks(path):
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match or match[1] not in CORNERS:
            raise FlowError(f"{path}:{number}: unreadable slack line: {line.strip()!r}")
        key = (match[1], match[2])
        if key in slacks:
            raise FlowError(f"{path}:{number}: a second {match[2]} slack at corner {match[1]}")
        if match[3] == "none":
            raise FlowError(f"{path}:{number}: no constrained {match[2]} path at corner {match[1]}")
        slacks[key] = float(match[3])
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def by_corner(slacks, check):
    return {corner: slacks[corner, check] for corner in CORNERS}


# TIMING VIOLATIONS
# The final report counts the endpoints with negative setup or hold slack
# over both corners. Each count must agree in sign with the worst slack of
# its kind, and every violating endpoint is counted as a violation.
def timing_violations(final, path):
    counts = {}
    for check in CHECKS:
        count = metric(final, f"finish__timing__drv__{check}_violation_count", path, integer=True)
        worst = metric(final, f"finish__timing__{check}__ws", path)
        if (count > 0) != (worst < 0):
            raise FlowError(f"{path}: {count} {check} violations against a worst {check} slack of {worst:.4f} ns")
        counts[check] = count
    return counts


# DERATES
# The final report session reads the SDC that the flow wrote after filling.
def final_sdc(log_path):
    found = re.findall(r"(?m)^read_sdc (\S+)$", read_text(log_path))
    if not found:
        raise FlowError(f"{log_path}: the final report read no SDC")
    return Path(found[-1])


def check_derates(sdc_path):
    covered = {side: set() for side in DERATES}
    for number, line in enumerate(read_text(sdc_path).splitlines(), 1):
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = words[1:-1]
        kinds = {word[1:] for word in flags if word in ("-cell_delay", "-net_delay", "-cell_check")}
        sides = [word[1:] for word in flags if word in ("-early", "-late")]
        factor = words[-1]
        if len(sides) != 1 or len(kinds) + 1 != len(flags) or not re.fullmatch(r"\d+(\.\d+)?", factor):
            raise FlowError(f"{sdc_path}:{number}: unreadable or partial derate: {line.strip()!r}")
        if float(factor) != DERATES[sides[0]]:
            raise FlowError(f"{sdc_path}:{number}: {sides[0]} derate {factor}, not {DERATES[sides[0]]}")
        covered[sides[0]] |= kinds or {"cell_delay", "net_delay"}
    for side, kinds in covered.items():
        if not {"cell_delay", "net_delay"} <= kinds:
            raise FlowError(f"{sdc_path}: no {side} derate of {DERATES[side]} on both cell and net delays")


def check_constrained(path):
    text = read_text(path).strip()
    if text:
        raise FlowError(f"{path}: check_setup is not clean, so some paths carry no slack: {text.splitlines()[0]}")


# FIGURES
# Reports and logs read, all from the flow's own folders:
#   reports/5_route_drc.rpt      violations left after detailed routing
#   logs/5_2_route.json          the router's own count of the same
#   logs/5_2_route.log           check_antennas after detailed routing
#   reports/6_drc_count.rpt      KLayout DRC of the final GDS (drc target)
#   logs/6_report.json           final slew, capacitance and fanout violations,
#                                setup and hold violations and worst slacks
#                                over both corners
#   logs/6_report.log            the SDC that the final report read
#   reports/6_corner_slack.rpt   setup and hold slack at each corner
#   reports/6_check_setup.rpt    unconstrained endpoints and missing delays
def figures(work):
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    route = route_drc_count(reports / "5_route_drc.rpt")
    route_metrics = metrics(logs / "5_2_route.json")
    routed = metric(route_metrics, "detailedroute__route__drc_errors", logs / "5_2_route.json", integer=True)
    if routed != route:
        raise FlowError(f"the routing DRC report lists {route} violations but the router counted {routed}")

    antennas = antenna_count(logs / "5_2_route.log")
    klayout = klayout_drc_count(reports / "6_drc_count.rpt")

    final_path = logs / "6_report.json"
    final = metrics(final_path)
    electrical = {name: metric(final, f"finish__timing__drv__{name}", final_path, integer=True)
                  for name in ("max_slew", "max_cap", "max_fanout")}

    timing = timing_violations(final, final_path)

    check_derates(final_sdc(logs / "6_report.log"))
    check_constrained(reports / "6_check_setup.rpt")
    slacks = corner_slacks(reports / "6_corner_slack.rpt")
    for check, side in (("setup", "setup"), ("hold", "hold")):
        flow_worst = metric(final, f"finish__timing__{side}__ws", final_path)
        corner_worst = min(slacks[corner, check] for corner in CORNERS)
        if abs(flow_worst - corner_worst) > SLACK_TOLERANCE_NS:
            raise FlowError(f"worst {check} slack {corner_worst:.4f} ns by corner but {flow_worst:.4f} ns in {final_path}")

    # Each corner's slack figure is the worse of its setup and hold slack,
    # and both are printed as well. A hold violation also counts among the
    # violations.
    setup = by_corner(slacks, "setup")
    hold = by_corner(slacks, "hold")
    parts = {"routing DRC": route, "antenna pins": antennas, "KLayout DRC": klayout}
    parts |= {name.replace("_", " "): count for name, count in electrical.items()}
    parts |= {f"{check} endpoints": count for check, count in timing.items()}
    return {
        "violations": sum(parts.values()),
        "slack_slow_ns": min(setup["slow"], hold["slow"]),
        "slack_fast_ns": min(setup["fast"], hold["fast"]),
        "setup_slack_slow_ns": setup["slow"],
        "setup_slack_fast_ns": setup["fast"],
        "hold_slack_slow_ns": hold["slow"],
        "hold_slack_fast_ns": hold["fast"],
    }, parts, slacks


# FLOW
def clear_work(work):
    if not work.exists():
        return
    stray = sorted(entry.name for entry in work.iterdir() if entry.name not in FLOW_FOLDERS | OWN_LOGS)
    if stray:
        raise FlowError(f"{work} holds {', '.join(stray[:3])}, which no flow run wrote, so it is not cleared")
    shutil.rmtree(work)


def make(command, log, label, cpus=None):
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                              preexec_fn=(lambda: os.sched_setaffinity(0, cpus)) if cpus else None)
    if done.returncode:
        tail = read_text(log).splitlines()[-15:]
        raise FlowError(f"{label} stopped with exit code {done.returncode}; see {log}:\n" + "\n".join(tail))


def run_flow(work):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not installed on this machine")
    clear_work(work)
    work.mkdir(parents=True)
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    make(command, work / "flow.log", "the flow")

    # The flow's KLayout deck asks for four threads, so its DRC is held to one CPU.
    make(command + ["drc"], work / "drc.log", "the flow's KLayout DRC", cpus={max(os.sched_getaffinity(0))})


def main():
    parser = argparse.ArgumentParser(description="Sequencer through the stock OpenROAD flow, with its violations and slack.")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "seqflow" / "work", help="the flow's WORK_HOME")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run in --work")
    arguments = parser.parse_args()
    work = arguments.work.resolve()

    try:
        start = time.monotonic()
        if not arguments.reports_only:
            run_flow(work)
            print(f"flow run of {time.monotonic() - start:.0f} s in {work}")
        values, parts, slacks = figures(work)
    except FlowError as error:
        print(f"seqflow: {error}", file=sys.stderr)
        return 1

    print("violations by source: " + ", ".join(f"{name} {count}" for name, count in parts.items()))
    for corner in CORNERS:
        print(f"{corner} corner: setup {slacks[corner, 'setup']:.4f} ns, hold {slacks[corner, 'hold']:.4f} ns")
    print(f"violations = {values['violations']}")
    for name in ("slack_slow_ns", "slack_fast_ns", "setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns",
                 "hold_slack_fast_ns"):
        print(f"{name} = {values[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
