#!/usr/bin/env python3
"""Mismatch summary of the trim bench at tt, ss_cold and ff_hot: sigma of the untrimmed VREF over the
offset gain K, and the worst trimmed VREF and box TC over the seeds."""
import argparse
import importlib.util
import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from storb import measure, spice  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURES = ("vref_meas_v", "vref_v", "tc_ppm")
RUN = re.compile(r"^(?P<corner>.+)_temp_(?P<temp>-?\d+)(?:_sample_(?P<seed>\d+))?$")
TARGET_V = 1.200


def budget_module():
    spec = importlib.util.spec_from_file_location("offset_budget", ROOT / "tools" / "offset_budget.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def simulate(samples, seed, out, jobs):
    command = ["signoff", "sim", "signoff/storb.toml", "trim", "--corner", ",".join(CORNERS),
               "--samples", str(samples), "-j", str(jobs), "--out", str(out)]
    if seed is not None:
        command += ["--seed", str(seed)]
    print("running: " + " ".join(command), flush=True)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise spice.SimulationError(f"signoff not found: {error}") from None
    text = done.stdout + done.stderr
    (Path(out).parent / f"{Path(out).name}.log").write_text(text)
    return run_status(done.returncode, text)


def run_status(returncode, text):
    """0 when signoff sim ran every bench: it also exits 1 when a row is missed, which the rows
    print, so a nonzero status counts only when a bench was not measured or the summary line of a
    finished run is missing."""
    if returncode == 0:
        return 0
    lines = text.splitlines()
    finished = any(line.startswith("Not a sign-off") for line in lines)
    if finished and not any("not measured" in line for line in lines):
        return 0
    return returncode


def collect(folder):
    """Figures of every trim run, keyed by corner, with the nominal run under seed None, and the
    runs that gave no figures."""
    runs, failed = {}, []
    for log in sorted((Path(folder) / "spec" / "trim").glob("*/command.log")):
        match = RUN.match(log.parent.name)
        if not match:
            raise spice.SimulationError(f"unexpected run folder {log.parent.name}")
        seed = int(match["seed"]) if match["seed"] else None
        try:
            found = spice.figures(log.read_text(), FIGURES)
        except spice.SimulationError:
            failed.append(log.parent.name)
            continue
        runs.setdefault(match["corner"], {})[seed] = found
    if not runs:
        raise spice.SimulationError(f"no trim runs in {folder}")
    return runs, failed


def summarise(corner, runs, gain):
    samples = {seed: found for seed, found in runs.items() if seed is not None}
    if len(samples) < 3:
        raise spice.SimulationError(f"{corner}: {len(samples)} mismatch samples, at least 3 needed")
    meas = [found["vref_meas_v"] for found in samples.values()]
    errors = {seed: found["vref_v"] - TARGET_V for seed, found in samples.items()}
    worst_vref_seed, _ = measure.worst({seed: abs(error) for seed, error in errors.items()}, "max")
    worst_tc_seed, worst_tc = measure.worst({seed: found["tc_ppm"] for seed, found in samples.items()}, "max")
    sigma = statistics.stdev(meas)
    return {
        "samples": len(samples),
        "gain": gain,
        "sigma_vref_mv": sigma * 1e3,
        "sigma_over_k_mv": sigma / gain * 1e3,
        "worst_vref_v": samples[worst_vref_seed]["vref_v"],
        "worst_vref_seed": worst_vref_seed,
        "worst_tc_ppm": worst_tc,
        "worst_tc_seed": worst_tc_seed,
        "over_100": sum(1 for found in samples.values() if found["tc_ppm"] > 100),
        "over_80": sum(1 for found in samples.values() if found["tc_ppm"] > 80),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--seed", type=int, help="draw of seeds; without it, the seeds that CI uses")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "mc")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--reuse", action="store_true", help="summarise an earlier run in --out")
    args = parser.parse_args()

    args.out = args.out.resolve()
    status = 0 if args.reuse else simulate(args.samples, args.seed, args.out, args.jobs)
    runs, failed = collect(args.out)
    budget = budget_module()
    texts = budget.sources()
    owner = budget.membership(texts)

    print(f"{'corner':8s} {'seeds':>5s} {'K':>7s} {'sigma VREF mV':>14s} {'sigma/K mV':>11s} "
          f"{'worst trimmed V':>16s} {'worst box ppm/C':>16s} {'>80':>4s} {'>100':>5s}")
    results = {}
    for corner in CORNERS:
        if corner not in runs or None not in runs[corner]:
            raise spice.SimulationError(f"no nominal trim run at {corner} in {args.out}")
        header = Path(args.out) / "spec" / "trim" / f"{corner}_temp_27" / "header.spice"
        if not header.is_file():
            raise spice.SimulationError(f"missing {header}")
        lines = [f".include {header}"]
        gain = budget.offset_gain(texts, owner, Path(args.out) / "gain" / corner, lines)
        if not math.isfinite(gain) or gain <= 1:
            raise spice.SimulationError(f"{corner}: offset gain {gain} is not plausible")
        result = results[corner] = summarise(corner, runs[corner], gain)
        print(f"{corner:8s} {result['samples']:5d} {gain:7.3f} {result['sigma_vref_mv']:14.3f} "
              f"{result['sigma_over_k_mv']:11.4f} {result['worst_vref_v']:10.5f} ({result['worst_vref_seed']}) "
              f"{result['worst_tc_ppm']:9.2f} ({result['worst_tc_seed']}) {result['over_80']:4d} {result['over_100']:5d}")
    for corner, result in results.items():
        print(f"mc_{corner}_sigma_over_k_mv = {result['sigma_over_k_mv']:.4f}")
        print(f"mc_{corner}_worst_vref_v = {result['worst_vref_v']:.6f}")
        print(f"mc_{corner}_worst_tc_ppm = {result['worst_tc_ppm']:.3f}")
    for name in failed:
        print(f"no figures: {name}")
    print(f"mc_failed_runs = {len(failed)}")
    if failed or status:
        raise spice.SimulationError(f"{len(failed)} runs gave no figures (signoff sim exit status {status})")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"mc_summary: {error}", file=sys.stderr)
        sys.exit(1)
