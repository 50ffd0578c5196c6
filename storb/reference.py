"""The whole reference trimmed as a tester trims it."""
from pathlib import Path
from typing import NamedTuple

from storb import live, spice, trim, vectors

TRIM_TEMP_C = 27
# 5 C steps: the bow of a trimmed part is a few mV over 165 C, so the box misses at most a few uV
SWEEP = (-40, 125, 5)
LOOPS = "xdut.xloops"
NODES = " ".join(live.node_names(LOOPS).values())

# the reading is taken at code 128 and the trimmed part is aimed at 1.200 V, so both windows sit there
TARGET_V = 1.200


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

    # the trim temperature is off the sweep's grid, so its point comes from its own operating point
    start, stop, step = SWEEP
    body = (f"dc temp {start} {stop} {step}\nwrdata {prefix}_sweep.txt {NODES}\n"
            f"set temp = {TRIM_TEMP_C}\nop\nwrite {prefix}_point.raw {NODES}\n")
    spice.run(deck("STORB trimmed VREF over temperature", body, result.code, env), folder, f"{prefix}_sweep")
    sweep = vectors.read_wrdata(folder / f"{prefix}_sweep.txt")
    checks.append(("trimmed part over temperature", live.check_vectors(sweep, LOOPS, TARGET_V)))
    point = vectors.read_raw_plot(folder / f"{prefix}_point.raw")
    checks.append((f"trimmed part at {TRIM_TEMP_C} C", live.check_vectors(point, LOOPS, TARGET_V)))
    temps, volts = sweep["v(tk)"], sweep["v(vref)"]
    if len(temps) != (stop - start) // step + 1:
        raise spice.SimulationError(f"temperature sweep has {len(temps)} points")
    at_trim = float(point["v(vref)"][0])
    return TrimmedPart(reading, result, [round(float(temp), 6) for temp in temps] + [float(TRIM_TEMP_C)],
                       [float(volt) for volt in volts] + [at_trim], at_trim, checks)
