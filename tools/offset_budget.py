#!/usr/bin/env python3
"""Offset budget of the whole reference by contributor, at tt, 27 C and code 128.

For each group of devices the cells are copied with mult=1e12 on every other kit device, which in
the kit's models scales mismatch only, and VREF is simulated over a fixed set of mismatch seeds.
sigma(VREF) of a group divided by the offset gain K is that group's input-referred offset."""
import argparse
import math
import re
import statistics
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from storb import live, spice, vectors  # noqa: E402

LEAVES = ("storb_core", "storb_amp", "storb_follower", "storb_mirror", "storb_startup", "storb_trim_bit")
CELL_FILES = [f"cells/{leaf}.spice" for leaf in LEAVES] + list(spice.PARENTS)

# kit devices whose mismatch acts at DC; MIM capacitors are left alone
MISMATCHED = re.compile(r"^sky130_fd_pr__(pfet_|nfet_|pnp_|res_high_po)")
SUPPRESS = "mult=1e12"

# label, subcircuits, instance names
GROUPS = (
    ("input pair M1, M2", "storb_core", r"xm[12].*"),
    ("loads M3, M4", "storb_amp", r"xm[34].*"),
    ("second stage M5", "storb_amp", r"xm5"),
    ("E1, E2 sources and cascodes", "storb_mirror", r"xm[ec][12]"),
    ("tail", "storb_mirror", r"xmt"),
    ("PNPs Q1, Q2", "storb_core", r"xq[12].*"),
    ("PNP Q3", "storb_core", r"xq3"),
    ("R1", "storb_core", r"xr1.*"),
    ("R2", "storb_core", r"xr2.*"),
    ("R3", "storb_core", r"xr3.*"),
    ("R4", "storb_core", r"xr4.*"),
    ("RB", "storb_core", r"xrb.*"),
    ("ladder", r"storb_trim.*", r".*"),
    ("follower", "storb_follower", r".*"),
)
REST = "rest"
ALL = "all devices"

TEMP_C = 27
VDDA_V = 3.3
VDDD_V = 1.8
OFFSET_STEP_V = 1e-3
WORKERS = 2


def header(seed):
    lines = []
    for line in spice.kit_lines("tt"):
        if re.match(r"\.param\s+MC_MM_SWITCH\s*=", line, re.I):
            line = f".param MC_MM_SWITCH={1 if seed is not None else 0}"
        lines.append(line)
    if not any(line.startswith(".param MC_MM_SWITCH") for line in lines):
        raise spice.SimulationError("the kit's tt section sets no MC_MM_SWITCH")
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines + [f".temp {TEMP_C}", f".param vdd={VDDA_V} vddd={VDDD_V}"]


def cell_name(text, path):
    match = re.search(r"^\.subckt\s+(\S+)", text, re.M | re.I)
    if not match:
        raise spice.SimulationError(f"{path} holds no subcircuit")
    return match[1]


def kit_instances(text):
    """Instance name and line index of every kit device with mismatch, per subcircuit."""
    found = []
    subckt = None
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            subckt = words[1]
        elif words[0].lower() == ".ends":
            subckt = None
        elif words[0][0].lower() == "x" and any(MISMATCHED.match(word) for word in words):
            found.append((subckt, words[0].lower(), index))
    return found


def sources():
    texts = {}
    for name in CELL_FILES:
        path = ROOT / name
        if not path.is_file():
            raise spice.SimulationError(f"missing cell netlist {path}")
        text = path.read_text()
        if re.search(r"^\+", text, re.M):
            raise spice.SimulationError(f"{path} has continuation lines, which this script does not edit")
        texts[name] = text
    return texts


def membership(texts):
    """Group label of every kit instance, keyed by (file, line index)."""
    owner = {}
    used = {index: 0 for index in range(len(GROUPS))}
    for name, text in texts.items():
        for subckt, instance, line in kit_instances(text):
            label = REST
            for index, (group, cell, pattern) in enumerate(GROUPS):
                if subckt and re.fullmatch(cell, subckt) and re.fullmatch(pattern, instance):
                    label = group
                    used[index] += 1
                    break
            owner[(name, line)] = label
    unused = [f"{GROUPS[index][0]} ({GROUPS[index][1]})" for index, count in used.items() if count == 0]
    if unused:
        raise spice.SimulationError("groups that match no device: " + ", ".join(unused))
    return owner


def suppress(line):
    body, mark, comment = line.partition(" $")
    return f"{body.rstrip()} {SUPPRESS}" + (f" {mark.strip()}{comment}" if mark else "")


def write_cells(texts, owner, keep, folder, offset=False):
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in texts.items():
        lines = text.splitlines()
        for (file, index), label in owner.items():
            if file == name and keep is not None and label != keep:
                lines[index] = suppress(lines[index])
        if offset and name == "cells/storb_core.spice":
            lines = insert_offset(lines)
        path = folder / Path(name).name
        path.write_text("\n".join(lines) + "\n")
        paths.append(path)
    return paths


def insert_offset(lines):
    """A source in series with the gate of M1, for the offset gain only; never in the cells."""
    gates = set()
    for index, line in enumerate(lines):
        words = line.split()
        if words and re.fullmatch(r"xm1[a-z]?", words[0].lower()):
            gates.add(words[2])
            words[2] = f"{words[2]}_offset"
            lines[index] = " ".join(words)
    if len(gates) != 1:
        raise spice.SimulationError(f"the units of M1 in storb_core have gates {sorted(gates)}, not one")
    gate = gates.pop()
    end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    return lines[:end] + [f"voffset {gate}_offset {gate} dc {{offset_v}}"] + lines[end:]


LOOPS = "xdut.xloops"
CODE = 128


def live_body(name):
    return f"op\nwrite {name}.raw " + " ".join(live.node_names(LOOPS).values())


def deck(title, lines, paths, body):
    return "\n".join([title, *lines, *(f".include {path}" for path in paths),
                      spice.bench_text("benches/drive.spice"),
                      ".control", "set num_threads=1", "set filetype=ascii", body, ".endc", ".end", ""])


def vref(path, what):
    """VREF of a live operating point written by live_body."""
    try:
        point = vectors.read_raw_plot(path)
        live.check_vectors(point, LOOPS, live.expected_vref(CODE))
    except ValueError as error:
        raise spice.SimulationError(f"{what}: {error}") from None
    return float(point["v(vref)"][0])


def offset_gain(texts, owner, folder, lines=None):
    paths = write_cells(texts, owner, None, folder / "gain", offset=True)
    body = "\n".join([live_body("gain_low"), f"alterparam offset_v = {OFFSET_STEP_V}", "reset", live_body("gain_high")])
    lines = header(None) if lines is None else lines
    text = deck("STORB offset gain at code 128", lines + [".param offset_v=0"], paths, body)
    spice.run(text, folder / "gain", "gain")
    low, high = (vref(folder / "gain" / f"gain_{side}.raw", "offset gain") for side in ("low", "high"))
    return abs(high - low) / OFFSET_STEP_V


def sigma_of(texts, owner, label, seeds, folder):
    keep = None if label == ALL else label
    slug = re.sub(r"[^a-z0-9]+", "_", label.lower()).strip("_")
    paths = write_cells(texts, owner, keep, folder / slug / "cells")
    values = []
    for seed in seeds:
        text = deck(f"STORB offset budget, {label}, seed {seed}", header(seed), paths, live_body(f"seed_{seed}"))
        spice.run(text, folder / slug, f"seed_{seed}")
        values.append(vref(folder / slug / f"seed_{seed}.raw", f"{label}, seed {seed}"))
    return label, values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=40, help="number of mismatch seeds")
    parser.add_argument("--first-seed", type=int, default=9001, help="first seed, outside CI's 1 to 20")
    parser.add_argument("--keep", type=Path, help="folder for the decks and logs, kept after the run")
    args = parser.parse_args()
    if args.seeds < 3:
        raise spice.SimulationError("at least 3 seeds are needed for a sigma")
    seeds = range(args.first_seed, args.first_seed + args.seeds)

    texts = sources()
    owner = membership(texts)
    labels = list(dict.fromkeys(group for group, _, _ in GROUPS)) + [REST, ALL]
    counts = {label: sum(1 for value in owner.values() if value == label) for label in labels}
    counts[ALL] = len(owner)

    with tempfile.TemporaryDirectory(prefix="storb_offset_budget_") as scratch:
        folder = args.keep or Path(scratch)
        gain = offset_gain(texts, owner, folder)
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            results = dict(pool.map(lambda label: sigma_of(texts, owner, label, seeds, folder), labels))

    sigmas = {label: statistics.stdev(values) for label, values in results.items()}
    total = sigmas[ALL]
    print(f"offset budget at tt, {TEMP_C} C, code 128, seeds {seeds.start} to {seeds.stop - 1}")
    print(f"offset gain K = {gain:.3f} (VREF per volt in series with the gate of M1)")
    print(f"{'group':32s} {'cards':>7s} {'sigma VREF mV':>14s} {'sigma/K mV':>11s} {'share %':>8s}")
    for label in labels:
        sigma = sigmas[label]
        share = 100 * sigma**2 / total**2 if label != ALL else 100.0
        print(f"{label:32s} {counts[label]:7d} {sigma * 1e3:14.3f} {sigma / gain * 1e3:11.4f} {share:8.1f}")
    root_sum = math.sqrt(sum(sigma**2 for label, sigma in sigmas.items() if label != ALL))
    print(f"{'root sum of the groups':32s} {'':7s} {root_sum * 1e3:14.3f} {root_sum / gain * 1e3:11.4f}")
    print(f"offset_gain = {gain:.4f}")
    print(f"sigma_vref_mv = {total * 1e3:.4f}")
    print(f"sigma_over_k_mv = {total / gain * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"offset_budget: {error}", file=sys.stderr)
        sys.exit(1)
