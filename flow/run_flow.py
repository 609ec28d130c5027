#!/usr/bin/env python3
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN_DIR = os.path.join(ROOT, "flow", "puf_seq")
DESIGN = "puf_seq"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")

# Power is read at the typical Liberty, whose supply is 1.80 V.
TYPICAL_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"
TYPICAL_VDD = 1.80
FAST_PERIOD_NS = 1000.0
LP_PERIOD_NS = 1e9 / 32768


class FlowError(Exception):
    pass


# REPORT PARSING
def read_text(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing report {path}")
    with open(path) as handle:
        return handle.read()


def last_count(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"no {what} in the report")
    return int(found[-1])


def route_drc_count(route_log):
    """Violations left after the last iteration of detailed routing."""
    return last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "detailed-route violation count")


def antenna_count(route_log):
    """Nets that break the antenna rule in the check after routing and repair."""
    return last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna check")


def electrical_counts(finish_report):
    counts = {}
    for key, label in (("slew", "max slew"), ("cap", "max cap"), ("fanout", "max fanout")):
        counts[key] = last_count(finish_report, rf"^{label} violation count (\d+)\s*$", f"{label} violation count")
    return counts


def corner_slacks(text):
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in ("setup", "hold"):
            raise FlowError(f"unreadable slack line: {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise FlowError(f"unreadable slack line: {line!r}") from None
        slacks[(fields[0], fields[1])] = value
    return slacks


def worst_slack(slacks, check, corners=CORNERS):
    """Smallest slack of one check over the corners; every corner must be present."""
    missing = [corner for corner in corners if (check, corner) not in slacks]
    if missing:
        raise FlowError(f"no {check} slack at corner {', '.join(missing)}")
    return min(slacks[(check, corner)] for corner in corners)


def total_power(report):
    """Total power in watts from the Total row of report_power."""
    number = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
    found = re.findall(rf"^Total\s+{number}\s+{number}\s+{number}\s+{number}\s+[\d.]+%\s*$", report, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("report_power has no single Total row")
    internal, switching, leakage, total = (float(value) for value in found[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise FlowError("report_power's Total row does not add up")
    return total


def design_metrics(metrics_text):
    try:
        metrics = json.loads(metrics_text)
        cells = int(metrics["finish__design__instance__count__stdcell"])
        area = float(metrics["finish__design__instance__area__stdcell"])
        die = float(metrics["finish__design__die__area"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"unreadable flow metrics: {error}") from None
    return {"cells": cells, "area_um2": area, "die_area_um2": die}


def figures(work):
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")

    route_log = read_text(os.path.join(logs, "5_2_route.log"))
    electrical = electrical_counts(read_text(os.path.join(reports, "6_finish.rpt")))
    drc = route_drc_count(route_log)
    antennas = antenna_count(route_log)

    slacks = corner_slacks(read_text(os.path.join(reports, "6_corner_slack.rpt")))
    metrics = design_metrics(read_text(os.path.join(logs, "6_report.json")))
    fast = total_power(read_text(os.path.join(reports, "power_fast.rpt")))
    low_power = total_power(read_text(os.path.join(reports, "power_lp.rpt")))

    result = {
        "route_drc": drc,
        "antenna_nets": antennas,
        "max_slew_violations": electrical["slew"],
        "max_cap_violations": electrical["cap"],
        "max_fanout_violations": electrical["fanout"],
        # detailed-route DRC, antenna nets, and max slew, cap and fanout at the end
        "violations": drc + antennas + electrical["slew"] + electrical["cap"] + electrical["fanout"],
        # The slow corner binds setup and the fast one hold. Both are taken, so a
        # corner that inverts can never hide a miss.
        "setup_slack_ns": worst_slack(slacks, "setup"),
        "hold_slack_ns": worst_slack(slacks, "hold"),
        "setup_slack_slow_ns": slacks.get(("setup", "slow")),
        "hold_slack_fast_ns": slacks.get(("hold", "fast")),
    }
    result.update(metrics)
    result["seq_current_fast_ua"] = fast / TYPICAL_VDD * 1e6
    result["seq_current_lp_ua"] = low_power / TYPICAL_VDD * 1e6
    return result


# FLOW
def environment(name):
    value = os.environ.get(name)
    if not value or not os.path.isdir(value):
        raise FlowError(f"{name} is not set to a folder")
    return value


def run_logged(command, log_path, env):
    with open(log_path, "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        with open(log_path) as log:
            tail = log.readlines()[-30:]
        sys.stderr.write("".join(tail))
        raise FlowError(f"{command[0]} failed with exit code {done.returncode}, see {log_path}")


def run_flow(out):
    flow_home = environment("FLOW_HOME")
    pdk_root = environment("PDK_ROOT")
    work = os.path.join(out, "orfs")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    env = dict(os.environ)
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={os.path.join(DESIGN_DIR, 'config.mk')}",
            f"WORK_HOME={work}", f"FLOW_HOME={flow_home}",
            os.path.join(work, "logs", PLATFORM, DESIGN, "base", "6_report.log"),
            os.path.join(work, "results", PLATFORM, DESIGN, "base", "6_final.sdc")]
    run_logged(make, os.path.join(out, "flow.log"), env)

    # Each clock gets a session of its own, because report_power keeps the
    # activities of its first call after the clock is redefined.
    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
    env["RESULTS_DIR"] = results
    env["TYPICAL_LIB"] = os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib", TYPICAL_LIB)
    for name, period in (("fast", FAST_PERIOD_NS), ("lp", LP_PERIOD_NS)):
        env["PERIOD_NS"] = repr(period)
        env["POWER_REPORT"] = os.path.join(reports, f"power_{name}.rpt")
        run_logged(["openroad", "-no_init", "-exit", "-threads", "1", os.path.join(DESIGN_DIR, "power.tcl")],
                   os.path.join(out, f"power_{name}.log"), env)
    return work


def main():
    out = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow")
    out = os.path.abspath(out)
    os.makedirs(out, exist_ok=True)
    start = time.monotonic()
    try:
        work = run_flow(out)
        result = figures(work)
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# flow wall {time.monotonic() - start:.0f} s, cpu {usage.ru_utime + usage.ru_stime:.0f} s")
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
