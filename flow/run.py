#!/usr/bin/env python3
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
CONFIG = FLOW / "config.mk"


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def worst_slack(text):
    """Worst of the setup and hold slack in an OpenSTA log, in ns."""
    slacks = {}
    for kind, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", text, re.M):
        if kind in slacks:
            raise ReportError(f"worst {kind} slack given twice")
        try:
            slacks[kind] = float(value)
        except ValueError:
            raise ReportError(f"worst {kind} slack unreadable: {value}") from None
    for kind in ("max", "min"):
        if kind not in slacks:
            raise ReportError(f"no worst {kind} slack")
        if not math.isfinite(slacks[kind]):
            raise ReportError(f"worst {kind} slack is {slacks[kind]}: nothing constrained")
    return min(slacks.values())


def route_drc_violations(report, log):
    """Violations in the detailed router's final DRC report, checked against its log."""
    entries = len(re.findall(r"^violation type:", report, re.M))
    if report.strip() and not entries:
        raise ReportError("DRC report has text but no violation entries")
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise ReportError("route log gives no violation count")
    if int(counts[-1]) != entries:
        raise ReportError(f"DRC report lists {entries} violations, route log says {counts[-1]}")
    return entries


def antenna_violations(text):
    """Nets that check_antennas finds in violation."""
    counts = re.findall(r"ANT-0002\] Found (\d+) net violations", text)
    if len(counts) != 1:
        raise ReportError(f"expected one check_antennas result, found {len(counts)}")
    return int(counts[0])


def unrouted_nets(text):
    counts = re.findall(r"^unrouted nets = (\d+)\s*$", text, re.M)
    if len(counts) != 1:
        raise ReportError(f"expected one unrouted net count, found {len(counts)}")
    return int(counts[0])


def run(command, log, env):
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    if status:
        raise ReportError(f"{' '.join(map(str, command))} exited {status} (see {log})")


def make_variables(run_dir, names, env):
    command = ["make", "-s", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={run_dir}"] + [f"print-{name}" for name in names]
    text = subprocess.run(command, capture_output=True, text=True, env=env, check=True).stdout
    values = dict(re.findall(r"^(\w+): (.*)$", text, re.M))
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise ReportError(f"flow variables not set: {missing}")
    return values


def flow(run_dir):
    run_dir = Path(run_dir).resolve()
    build = ROOT / "build"
    if run_dir.is_relative_to(ROOT) and not run_dir.is_relative_to(build):
        raise ReportError(f"{run_dir}: inside the source tree")
    run_dir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp")

    # Yosys's abc can hang where TERM is unset
    env.setdefault("TERM", "dumb")

    # a fresh run each time
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(run_dir / name, ignore_errors=True)

    run(["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={run_dir}",
         "NUM_CORES=1", "finish"], run_dir / "flow.log", env)
    where = make_variables(run_dir, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR",
                                     "SLOW_LIB_FILES", "FAST_LIB_FILES"], env)

    # static timing of the routed database, one Liberty a session
    slacks = {}
    for corner in ("slow", "fast"):
        libraries = where[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise ReportError(f"{corner}: expected one Liberty file, got {libraries}")
        sta_env = dict(env, STA_LIBERTY=libraries[0], STA_RESULTS=where["RESULTS_DIR"])
        if corner == "slow":
            sta_env["STA_ROUTE_CHECKS"] = "1"
        log = run_dir / f"sta_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", FLOW / "sta.tcl"],
            log, sta_env)
        slacks[corner] = worst_slack(read(log))

    checks = read(run_dir / "sta_slow.log")
    parts = {
        "route_drc_violations": route_drc_violations(
            read(Path(where["REPORTS_DIR"]) / "5_route_drc.rpt"),
            read(Path(where["LOG_DIR"]) / "5_2_route.log")),
        "antenna_violations": antenna_violations(checks),
        "unrouted_nets": unrouted_nets(checks),
    }
    return slacks, parts


def main(argv):
    if len(argv) > 2:
        print("usage: flow/run.py [RUN_DIR]", file=sys.stderr)
        return 2
    run_dir = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("flow/run.py: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        slacks, parts = flow(run_dir)
    except (ReportError, subprocess.CalledProcessError, KeyError) as error:
        print(f"flow/run.py: {error}", file=sys.stderr)
        return 1

    for name, count in parts.items():
        print(f"{name} = {count}")
    print(f"violations = {sum(parts.values())}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow CPU time: {usage.ru_utime + usage.ru_stime:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
