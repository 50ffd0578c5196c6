"""Flow bench: the trim register through the kit's stock OpenROAD flow on sky130hd, then OpenSTA on the
routed design with one corner loaded at a time."""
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
SDC = ROOT / "flow" / "constraint.sdc"
STA = ROOT / "flow" / "sta.tcl"
DESIGN = "storb_trim_reg"
PLATFORM = "sky130hd"
CORES = "2"
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}

# the flow takes under two minutes on two cores; a hang must not pass as a slow run
FLOW_TIMEOUT_S = 1800
STA_TIMEOUT_S = 300


class BenchError(Exception):
    pass


def run(command, log, timeout, env=None):
    try:
        result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} did not finish in {timeout} s (log {log})")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with status {result.returncode} (log {log})")
    return result.stdout


def flow_make(work, *targets):
    return ["make", "-C", os.environ.get("FLOW_HOME", "/opt/orfs/flow"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}", *targets]


def route_violations(path):
    """detailedroute__route__drc_errors from the route step's JSON log."""
    if not path.is_file():
        raise BenchError(f"no route log {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"garbled route log {path}: {error}")
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise BenchError(f"no detailedroute__route__drc_errors count in {path}")
    return value


def worst_slacks(text):
    """Worst setup (max) and hold (min) slack in ns from report_worst_slack; each must appear once, finite."""
    found = {}
    for side in ("max", "min"):
        values = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"expected one worst {side} slack, found {len(values)}")
        try:
            value = float(values[0])
        except ValueError:
            raise BenchError(f"garbled worst {side} slack: {values[0]!r}")
        if not math.isfinite(value):
            raise BenchError(f"worst {side} slack is {values[0]}, so nothing was timed")
        found[side] = value
    return found


def corner_slack(text):
    """The lesser of the worst setup and hold slack at one corner."""
    return min(worst_slacks(text).values())


def library(work, variable):
    text = run(flow_make(work, f"print-{variable}"), work / f"print-{variable}.log", 120)
    match = re.search(rf"^{variable}: (\S+)\s*$", text, re.MULTILINE)
    if not match or not Path(match.group(1)).is_file():
        raise BenchError(f"{variable} in {CONFIG} names no single Liberty file")
    return match.group(1)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build"))
    work = folder / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")

    start = time.monotonic()
    run(flow_make(work), work / "flow.log", FLOW_TIMEOUT_S)
    minutes = (time.monotonic() - start) / 60
    print(f"flow: {minutes:.1f} min on {CORES} cores", file=sys.stderr)

    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    violations = route_violations(logs / "5_2_route.json")

    slacks = {}
    for corner, variable in CORNERS.items():
        odb = results / "6_final.odb"
        spef = results / "6_final.spef"
        for path in (odb, spef):
            if not path.is_file():
                raise BenchError(f"the flow left no {path}")
        env = dict(os.environ, STORB_ODB=str(odb), STORB_SPEF=str(spef), STORB_SDC=str(SDC),
                   STORB_LIB=library(work, variable))
        text = run(["openroad", "-no_init", "-exit", str(STA)], work / f"sta_{corner}.log", STA_TIMEOUT_S, env)
        found = worst_slacks(text)
        print(f"{corner}: setup {found['max']:.3f} ns, hold {found['min']:.3f} ns", file=sys.stderr)
        slacks[corner] = corner_slack(text)

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
