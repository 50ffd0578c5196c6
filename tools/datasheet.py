#!/usr/bin/env python3
"""Writes doc/datasheet.md and its plots from the latest signoff run and the model."""
import argparse
import csv
import datetime
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_WORDS = {
    "tt": "tt, 3.3 V, 27 C",
    "ss_cold": "ss, 3.0 V, -40 C, high resistors and capacitors",
    "ff_hot": "ff, 3.6 V, 125 C, low resistors and capacitors",
}
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")

# conditions of the startup bench's code step
BENCH_STEP = "code step 128 to 127, 19 µs after the end of the ramp, drivers' supply still rising"

# rows of the datasheet: (label, config, row, unit scale, digits); the order is the table's
ROWS = (
    ("VREF, code 128, untrimmed", "storb", "vref_function", 1, 4),
    ("VREF at 27 C after trim", "storb", "vref_trimmed", 1, 4),
    ("VREF at 27 C after trim, mismatch", "storb", "vref_trimmed_mismatch", 1, 4),
    ("box TC after trim, -40 to 125 C", "storb", "tc_box", 1, 1),
    ("box TC after trim, mismatch", "storb", "tc_box_mismatch", 1, 1),
    ("line regulation, 3.0 to 3.6 V", "storb", "line_regulation", 1, 3),
    ("PSRR at 10 Hz", "storb", "psrr_10hz", 1, 1),
    ("PSRR at 100 kHz", "storb", "psrr_100khz", 1, 1),
    ("PSRR at 100 kHz, core alone", "storb_core", "psrr_100khz_extracted", 1, 1),
    ("start-up to 1%, from the end of the 10 µs VDDA ramp", "storb", "startup_time", 1, 1),
    ("start-up, VDDD 4 µs late", "storb", "startup_vddd_late", 1, 1),
    (f"dip after a {BENCH_STEP}", "storb", "code_step_dip", 1, 1),
    (f"rise after a {BENCH_STEP}", "storb", "code_step_rise", 1, 1),
    ("settling after a code step, to 1%", "storb", "code_step_settling", 1, 1),
    ("phase margin, local loop", "storb", "pm_local", 1, 1),
    ("phase margin, global loop", "storb", "pm_global", 1, 1),
    ("supply current", "storb", "supply_current", 1, 1),
    ("noise density at 1 kHz", "storb", "noise_1khz", 1, 0),
    ("model against transistors, trimmed VREF, -40 to 125 C", "storb", "model_agreement", 1, 2),
    ("whole circuit with the register, VREF against the model", "storb", "load_model_agreement", 1, 2),
)


# rows of the register's table, from its own benches at one corner
REGISTER_ROWS = (
    ("testbench failures (Icarus, two chained registers)", "logic_bench", 0),
    ("testbench checks", "logic_checks", 0),
    ("routing violations, OpenROAD on sky130hd", "flow_routing", 0),
    ("worst slack, slow corner, 5% derate", "flow_slack_slow", 3),
    ("worst slack, fast corner, 5% derate", "flow_slack_fast", 3),
)


# rows whose figure compares the model with the transistors
MODEL_ROWS = ("model_agreement", "load_model_agreement")


class DatasheetError(ValueError):
    pass


def read_values(path):
    """Rows of a values.csv as {row: [(where, value, unit, netlist)]}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; run signoff run first")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames) != VALUE_COLUMNS:
            raise DatasheetError(f"{path}: header {reader.fieldnames} is not {VALUE_COLUMNS}")
        rows = {}
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: value {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value {value} is not finite")
            rows.setdefault(record["row"], []).append((record["where"], value, record["unit"], record["netlist"]))
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def corner_of(where):
    return where.split()[0]


def limit_words(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        words = f"{low:g} to {high:g}" if low != high else f"{low:g}"
    elif low is not None:
        words = f"≥ {low:g}"
    elif high is not None:
        words = f"≤ {high:g}" if high != 0 else "0"
    else:
        words = ""
    return words + (" (stretch)" if spec.get("stretch") else "")


def limits(paths):
    """Limit words of every row, from the configurations and the files they include."""
    found = {}
    for path in paths:
        data = tomllib.loads(Path(path).read_text())
        for spec in data.get("spec", []):
            found[spec["name"]] = limit_words(spec)
    return found


def spread(entries):
    """Least, typical (tt, or the mean of tt's samples) and greatest value of one row."""
    values = [value for _, value, _, _ in entries]
    typical = [value for where, value, _, _ in entries if corner_of(where) == "tt"]
    if not typical:
        raise DatasheetError("no typical value")
    return min(values), sum(typical) / len(typical), max(values)


# runs behind the table, by key
SOURCES = {
    "A": "{storb}; `storb_core` extracted from its layout, the other blocks from their netlists",
    "B": "{storb_core}; the extracted core alone",
    "M": "the model fitted at each corner by the model bench of run A, against the transistors of run A",
}


def source(config, row, entries):
    corners = {corner_of(where) for where, *_ in entries}
    key = "B" if config == "storb_core" else "M" if row in MODEL_ROWS else "A"
    if len(entries) > len(corners):
        return f"{key}, {len(entries)} seeds at {', '.join(sorted(corners))}"
    if corners != set(CORNERS):
        return f"{key}, {', '.join(name for name in CORNERS if name in corners)} only"
    return key


def legend(run):
    return "\n".join(f"- {key}: {text.format(**{name: f'`{words}`' for name, words in run.items()})}"
                      for key, text in SOURCES.items())


def characteristics(values, limit_words, run):
    lines = ["| parameter | limit | min | typ | max | unit | source |", "|---|---|---|---|---|---|---|"]
    missing = []
    for label, config, row, scale, digits in ROWS:
        entries = values[config].get(row)
        if not entries:
            missing.append(row)
            continue
        low, typical, high = (value * scale for value in spread(entries))
        unit = entries[0][2]
        cells = [f"{value:.{digits}f}" for value in (low, typical, high)]
        lines.append(f"| {label} | {limit_words.get(row, '')} | {' | '.join(cells)} | {unit} | "
                     f"{source(config, row, entries)} |")
    return "\n".join(lines) + "\n\nSources:\n\n" + legend(run), missing


def register(values, limit_words):
    lines = ["| figure | limit | value | unit | source |", "|---|---|---|---|---|"]
    for label, row, digits in REGISTER_ROWS:
        entries = values.get(row)
        if not entries or len(entries) != 1:
            raise DatasheetError(f"row {row} has {len(entries or [])} figures, one expected")
        _, value, unit, _ = entries[0]
        lines.append(f"| {label} | {limit_words.get(row, '')} | {value:.{digits}f} | {unit} | A, at one corner |")
    return "\n".join(lines)


TRIM_DRAWS = 1000
TRIM_SEED = 4711


def trim_windows(run_folder):
    """Readings at code 128 that the procedure trims into each row, from the model at each corner,
    over offsets that span readings of 1.12 to 1.28 V."""
    from storb import model, trim

    table = trim.load_table(trim.DEFAULT_TABLE)
    constants = trim.load_constants(trim.DEFAULT_CONSTANTS)
    lines = ["| corner | readings trimmed to 1.200 V ± 3 mV | box ≤ 100 ppm/C | box ≤ 50 ppm/C |",
             "|---|---|---|---|"]
    for corner in CORNERS:
        path = Path(run_folder) / "spec" / "model" / f"{corner}_temp_27" / "model_parameters.json"
        fitted = model.Model(model.load_parameters(path))
        results = model.trim_yield(fitted, table, constants, TRIM_DRAWS, TRIM_SEED)
        trimmed = [row for row in results if row[2] is not None and abs(row[3] - 1.2) <= 0.003]
        cells = []
        for limit in (None, 100.0, 50.0):
            readings = [row[1] for row in trimmed if limit is None or row[4] <= limit]
            if not readings:
                raise DatasheetError(f"no reading at {corner} meets box {limit}")
            cells.append(f"{min(readings):.4f} to {max(readings):.4f} V")
        lines.append(f"| {corner} | {' | '.join(cells)} |")
    return "\n".join(lines)


def render(template, parts):
    text = template
    for name, body in parts.items():
        key = "{" + name + "}"
        if key not in text:
            raise DatasheetError(f"template has no {key}")
        text = text.replace(key, body)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/storb", help="folder of signoff run signoff/storb.toml")
    parser.add_argument("--core-run", default="build/signoff/storb_core",
                        help="folder of signoff run signoff/storb_core.toml")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--date", help="date of the signoff run (default: the date of its values.csv)")
    args = parser.parse_args(argv)

    from tools import datasheet_plots

    run_folder = ROOT / args.run
    core_folder = ROOT / args.core_run
    values = {"storb": read_values(run_folder / "spec" / "values.csv"),
              "storb_core": read_values(core_folder / "spec" / "values.csv")}
    date = args.date or datetime.date.fromtimestamp((run_folder / "spec" / "values.csv").stat().st_mtime).isoformat()
    run = {"storb": f"signoff run signoff/storb.toml, {date}",
           "storb_core": f"signoff run signoff/storb_core.toml, {date}"}
    limit_words = limits([ROOT / "signoff" / name for name in
                          ("storb.limits.toml", "storb.toml", "storb_core.limits.toml", "storb_core.toml")])
    table, missing = characteristics(values, limit_words, run)
    if missing:
        raise DatasheetError("rows without figures in the runs: " + ", ".join(missing))

    out = ROOT / args.out
    plots = datasheet_plots.draw(run_folder, core_folder, out.parent)
    parts = {
        "conditions": ("Min and max are taken over the sign-off corners "
                       + "; ".join(f"{name} ({words})" for name, words in CORNER_WORDS.items())
                       + ". Typ is tt, or the mean of its mismatch runs. Each row names the run that made it, below the "
                       "table, and whether its figure comes from the extracted core, the netlists or the model."),
        "characteristics": table,
        "curves": plots["curves"],
        "trim": ("The model bench's fit at each corner, trimmed by the procedure over "
                 f"{TRIM_DRAWS} offsets (seed {TRIM_SEED}) that span readings of 1.12 to 1.28 V, gives the readings "
                 "that each limit allows. A constant input offset leaves a slope after a one-point trim, so a "
                 "reading far from 1.194 V trims to 1.200 V with a larger box. The model's own figures; "
                 "`make model-yield` lists every miss.\n\n" + trim_windows(run_folder)),
        "register": register(values["storb"], limit_words),
        "sources": ("This datasheet is generated by `make datasheet` (`tools/datasheet.py`) from "
                    f"`{run['storb']}` and `{run['storb_core']}`; edit `doc/datasheet.in.md` and the generator, "
                    "never the output."),
    }
    template = (ROOT / "doc" / "datasheet.in.md").read_text()
    out.write_text("<!-- generated by tools/datasheet.py from doc/datasheet.in.md; do not edit -->\n"
                   + render(template, parts))
    print(f"wrote {out.relative_to(ROOT)} and {len(plots['files'])} plots")


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
