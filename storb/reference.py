"""The whole reference trimmed as a tester trims it."""
import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

from storb import live, spice, trim, vectors

TRIM_TEMP_C = 27
# 5 C steps: the bow of a trimmed part is a few mV over 165 C, so the box misses at most a few uV
SWEEP = (-40, 125, 5)
LOOPS = "xdut.xloops"
NODES = " ".join(live.node_names(LOOPS).values())

# the reading is taken at code 128 and the trimmed part is aimed at 1.200 V, so both windows sit there
TARGET_V = 1.200

# nodes of the guided start, by the name of their seed; benches/drive.spice holds each guide_NAME value
# and the node set v(NODE) = {seed_NAME}, which a sweep's control lines refresh from each point
GUIDES = {
    "pg": "xdut.pg",
    "gate": f"{LOOPS}.gate",
    "vref": "vref",
    "sense": f"{LOOPS}.sense",
    "e1": f"{LOOPS}.e1",
    "e2": f"{LOOPS}.e2",
    "tail": f"{LOOPS}.tail",
    "rtop": f"{LOOPS}.rtop",
}


def seeded_sweep(temps, start_c, write_start, write_point, neighbour=True):
    """Control lines for an operating point at start_c and at every temperature of temps, each seeded from
    its neighbour on the way out from start_c: a guided start, the points above, then a guided start again
    and the points below. A DC sweep over temperature restarts every point from the fixed node sets and
    can land on a railed solution while the circuit is live. With neighbour false every point starts from
    the fixed node sets."""
    guide = ["foreach node " + " ".join(GUIDES), "alterparam seed_$node = {guide_$node}", "end", "reset"]
    refresh = []
    for name, node in GUIDES.items():
        refresh += [f"let seed = v({node})", f"alterparam seed_{name} = $&seed"]
    above = [temp for temp in temps if temp > start_c]
    below = [temp for temp in reversed(temps) if temp < start_c]
    lines = ["unset appendwrite"]
    for leg, first in ((above, True), (below, False)):
        lines += guide
        lines += [f"foreach t {start_c} {' '.join(str(temp) for temp in leg)}", "set temp = $t", "op"]
        if first:
            lines += [f"if $t = {start_c}", write_start, "else", write_point, "set appendwrite", "end"]
        else:
            lines += [f"if $t <> {start_c}", write_point, "set appendwrite", "end"]
        lines += (refresh if neighbour else []) + ["destroy all", "reset", "end"]
    return "\n".join(lines)


def read_points(path, names, temps):
    """Operating points written as one plot each, in any order, as vectors over temperature (v(tk))
    sorted by it. Every temperature of temps must appear exactly once."""
    names = list(dict.fromkeys([*names, "v(tk)"]))
    rows = []
    for index, plot in enumerate(vectors.read_raw(path), 1):
        missing = [name for name in names if name not in plot]
        if missing:
            raise vectors.VectorError(f"{path}, plot {index}: no vector {', '.join(missing)}")
        if any(len(plot[name]) != 1 for name in names):
            raise vectors.VectorError(f"{path}, plot {index}: not a single operating point")
        rows.append([float(np.real(plot[name][0])) for name in names])
    temp_column = names.index("v(tk)")
    rows.sort(key=lambda row: row[temp_column])
    found = [row[temp_column] for row in rows]
    wanted = sorted(float(temp) for temp in temps)
    if len(found) != len(wanted) or any(not math.isclose(a, b, abs_tol=1e-6) for a, b in zip(found, wanted)):
        raise vectors.VectorError(f"{path}: points at {found}, expected one at each of {wanted}")
    table = np.array(rows)
    return {name: table[:, column] for column, name in enumerate(names)}


def write_table(path, columns):
    """Vectors of equal length as a table in the layout of ngspice's wrdata with vector names."""
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    lines = [" ".join(names)] + [" ".join(f"{float(value): .10e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


class TrimmedPart(NamedTuple):
    reading_v: float
    result: trim.TrimResult
    temps_c: list
    volts: list
    vref_trim_v: float
    checks: list


def deck(title, body, code, env):
    return "\n".join([
        title,
        spice.netlist_lines(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]),
        spice.bench_text("benches/drive.spice"),
        # the tight tolerances of drive.spice need more Newton steps than the default 100 at some points
        ".option itl1=500",
        ".control",
        "set filetype=ascii",
        "set wr_singlescale",
        "set wr_vecnames",
        f"alterparam code = {code}",
        "reset",
        body,
        ".endc",
        ".end",
        "",
    ])


def trimmed_part(env, folder, prefix="trim"):
    """Reading, code, trimmed VREF over temperature (with 27 C added) and the live checks passed."""
    folder = Path(folder)
    checks = []

    # tester reading at code 128
    body = f"set temp = {TRIM_TEMP_C}\nop\nwrite {prefix}_reading.raw {NODES}\n"
    spice.run(deck("STORB trim reading at code 128", body, 128, env), folder, f"{prefix}_reading")
    point = vectors.read_raw_plot(folder / f"{prefix}_reading.raw")
    checks.append(("reading", live.check_vectors(point, LOOPS, TARGET_V)))
    reading = float(point["v(vref)"][0])

    # product procedure, with the committed typical table only
    table = trim.load_table(trim.DEFAULT_TABLE)
    constants = trim.load_constants(trim.DEFAULT_CONSTANTS)
    result = trim.choose_code(reading, table, constants)

    # the trim temperature is off the sweep's grid, so its point is written apart
    start, stop, step = SWEEP
    temps = list(range(start, stop + 1, step))
    # a point whose seed from its neighbour fails to converge falls back to a transient operating point;
    # the sweep is then run again with every point started from the fixed node sets
    try:
        body = seeded_sweep(temps, TRIM_TEMP_C, f"write {prefix}_point.raw {NODES}",
                            f"write {prefix}_sweep.raw {NODES}")
        spice.run(deck("STORB trimmed VREF over temperature", body, result.code, env), folder, f"{prefix}_sweep")
    except spice.OperatingPointError as first:
        body = seeded_sweep(temps, TRIM_TEMP_C, f"write {prefix}_point.raw {NODES}",
                            f"write {prefix}_sweep.raw {NODES}", neighbour=False)
        try:
            spice.run(deck("STORB trimmed VREF over temperature", body, result.code, env), folder,
                      f"{prefix}_sweep_guided")
        except spice.OperatingPointError as second:
            raise spice.OperatingPointError(f"{first}; from the fixed node sets: {second}") from None
        checks.append(("seeds", "every point from the fixed node sets, because a neighbour's seed failed"))
    sweep = read_points(folder / f"{prefix}_sweep.raw", live.node_names(LOOPS).values(), temps)
    checks.append(("trimmed part over temperature", live.check_vectors(sweep, LOOPS, TARGET_V)))
    # the datasheet's plot reads the sweep as a table
    write_table(folder / f"{prefix}_sweep.txt", sweep)
    point = vectors.read_raw_plot(folder / f"{prefix}_point.raw")
    checks.append((f"trimmed part at {TRIM_TEMP_C} C", live.check_vectors(point, LOOPS, TARGET_V)))
    at_trim = float(point["v(vref)"][0])
    return TrimmedPart(reading, result, [round(float(temp), 6) for temp in sweep["v(tk)"]] + [float(TRIM_TEMP_C)],
                       [float(volt) for volt in sweep["v(vref)"]] + [at_trim], at_trim, checks)
