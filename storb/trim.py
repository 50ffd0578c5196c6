import argparse
import math
import numbers
import os
import re
import sys
import tomllib
from collections.abc import Mapping
from pathlib import Path
from typing import NamedTuple

CODES = 256
MEAS_CODE = 128
READING_MIN_V = 1.000
READING_MAX_V = 1.400

PROJECT_DIR = Path(__file__).resolve().parent.parent
DEFAULT_TABLE = PROJECT_DIR / "trim" / "ladder_tt.csv"
DEFAULT_CONSTANTS = PROJECT_DIR / "trim" / "constants.toml"

# exit status of a code at a rail that still misses the target by more than half a step
EXIT_RAIL_MISS = 3

DECIMAL = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
NON_FINITE = {"nan", "inf", "infinity"}


def _is_real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def _to_float(text, what):
    # float() alone would also take '1_2' and 'infinity', so the text is matched first
    if DECIMAL.fullmatch(text) or text.lower().lstrip("+-") in NON_FINITE:
        return float(text)
    raise ValueError(f"{what} {text!r} is not a decimal number")


def check_reading(vmeas):
    if not _is_real(vmeas):
        raise ValueError(f"reading {vmeas!r} is not a number")
    if not math.isfinite(vmeas):
        raise ValueError(f"reading {vmeas} V is not a finite number")
    if not READING_MIN_V <= vmeas <= READING_MAX_V:
        raise ValueError(
            f"reading {vmeas} V is outside {READING_MIN_V:.3f} to {READING_MAX_V:.3f} V "
            "and cannot come from a live reference"
        )
    return float(vmeas)


def parse_reading(text):
    if text is None or not text.strip():
        raise ValueError("no reading given")
    return check_reading(_to_float(text.strip(), "reading"))


def check_table(table, name="ladder table"):
    if len(table) != CODES:
        raise ValueError(f"{name}: {len(table)} codes instead of {CODES}")
    for code, resistance in enumerate(table):
        if not _is_real(resistance) or not math.isfinite(resistance) or resistance <= 0:
            raise ValueError(f"{name}: resistance {resistance!r} at code {code} is not finite and positive")
    for code in range(1, CODES):
        if table[code] <= table[code - 1]:
            raise ValueError(
                f"{name}: resistance does not rise from code {code - 1} to {code} "
                f"({table[code - 1]} to {table[code]} ohm)"
            )
    return tuple(float(resistance) for resistance in table)


def load_table(path):
    path = Path(path)
    name = f"ladder table {path}"
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {name}: {getattr(error, 'strerror', None) or error}") from None

    resistances = {}
    header_seen = False
    for number, line in enumerate(lines, start=1):
        where = f"{name}, line {number}"
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = [field.strip() for field in line.split(",")]

        if not header_seen:
            if fields != ["code", "r_ohm"]:
                raise ValueError(f"{where}: header is {line.strip()!r}, expected 'code,r_ohm'")
            header_seen = True
            continue

        if len(fields) != 2:
            raise ValueError(f"{where}: {len(fields)} fields, expected 2")
        code_text, resistance_text = fields
        if not code_text.isdigit() or not code_text.isascii():
            raise ValueError(f"{where}: code {code_text!r} is not an integer")
        code = int(code_text)
        if code >= CODES:
            raise ValueError(f"{where}: code {code} is outside 0 to {CODES - 1}")
        if code in resistances:
            raise ValueError(f"{where}: code {code} is repeated")
        resistance = _to_float(resistance_text, f"{where}: resistance")
        if not math.isfinite(resistance) or resistance <= 0:
            raise ValueError(f"{where}: resistance {resistance_text!r} is not finite and positive")
        resistances[code] = resistance

    if not header_seen:
        raise ValueError(f"{name}: no header and no rows")
    missing = [code for code in range(CODES) if code not in resistances]
    if missing:
        raise ValueError(f"{name}: {len(resistances)} codes instead of {CODES} (code {missing[0]} is missing)")
    return check_table([resistances[code] for code in range(CODES)], name)


def check_constants(constants, name="constants"):
    if not isinstance(constants, Mapping):
        raise ValueError(f"{name}: not a table of constants")
    values = {}
    for key in ("v0_v", "rs_ohm", "target_v"):
        if key not in constants:
            raise ValueError(f"{name}: {key} is missing")
        value = constants[key]
        if not _is_real(value) or not math.isfinite(value):
            raise ValueError(f"{name}: {key} = {value!r} is not a finite number")
        values[key] = float(value)
    source = constants.get("source")
    if not isinstance(source, str) or not source.strip():
        raise ValueError(f"{name}: source is missing or empty")
    values["source"] = source

    # v0_v at or above the lowest live reading would flip the sign of the string current
    if not 0 < values["v0_v"] < READING_MIN_V:
        raise ValueError(f"{name}: v0_v = {values['v0_v']} V is not between 0 and {READING_MIN_V:.3f} V")
    if values["rs_ohm"] < 0:
        raise ValueError(f"{name}: rs_ohm = {values['rs_ohm']} ohm is negative")
    if not READING_MIN_V <= values["target_v"] <= READING_MAX_V:
        raise ValueError(
            f"{name}: target_v = {values['target_v']} V is outside {READING_MIN_V:.3f} to {READING_MAX_V:.3f} V"
        )
    return values


def load_constants(path):
    path = Path(path)
    name = f"constants {path}"
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise ValueError(f"cannot read {name}: {error.strerror or error}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ValueError(f"{name}: {error}") from None
    return check_constants(data, name)


def _predict(vmeas, code, table, constants):
    v0 = constants["v0_v"]
    rs = constants["rs_ohm"]
    return v0 + (vmeas - v0) * (rs + table[code]) / (rs + table[MEAS_CODE])


def predict(vmeas, code, table, constants):
    vmeas = check_reading(vmeas)
    table = check_table(table)
    constants = check_constants(constants)
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code < CODES:
        raise ValueError(f"code {code!r} is not an integer from 0 to {CODES - 1}")
    return _predict(vmeas, int(code), table, constants)


class TrimResult(NamedTuple):
    code: int
    vref_pred_v: float
    miss_v: float
    rail_miss: bool


def choose_code(vmeas, table, constants):
    vmeas = check_reading(vmeas)
    table = check_table(table)
    constants = check_constants(constants)
    target = constants["target_v"]

    predictions = [_predict(vmeas, code, table, constants) for code in range(CODES)]
    # min() keeps the first of equal misses, which is the lower code
    code = min(range(CODES), key=lambda candidate: abs(predictions[candidate] - target))
    miss = predictions[code] - target

    if code not in (0, CODES - 1):
        return TrimResult(code, predictions[code], miss, False)

    # a rail code can miss by more than half a step: flagged up to one step, refused beyond
    step = abs(predictions[1] - predictions[0]) if code == 0 else abs(predictions[-1] - predictions[-2])
    if abs(miss) > step:
        raise ValueError(
            f"reading {vmeas} V cannot be trimmed: code {code} still misses {target} V "
            f"by {miss * 1e3:+.3f} mV, more than its step of {step * 1e3:.3f} mV"
        )
    return TrimResult(code, predictions[code], miss, abs(miss) > 0.5 * step)


def fit_constants(runs, table):
    """v0_v and rs_ohm from runs at several string currents, each a mapping of code to VREF.

    Two codes of a run give its current I and intercept A of VREF = A + I R(code); A = V0 + I Rs over the runs.
    """
    table = check_table(table)
    if len(runs) < 2:
        raise ValueError(f"{len(runs)} runs, at least two string currents are needed")
    currents, intercepts = [], []
    for index, run in enumerate(runs):
        codes = sorted(run)
        if len(codes) < 2 or codes[0] == codes[-1]:
            raise ValueError(f"run {index} has fewer than two codes")
        for code in codes:
            value = run[code]
            if not _is_real(value) or not math.isfinite(value):
                raise ValueError(f"run {index}: VREF {value!r} at code {code} is not a finite number")
        low, high = codes[0], codes[-1]
        current = (run[high] - run[low]) / (table[high] - table[low])
        if current <= 0:
            raise ValueError(f"run {index}: VREF does not rise from code {low} to {high}")
        currents.append(current)
        intercepts.append(run[low] - current * table[low])

    mean_i = math.fsum(currents) / len(currents)
    mean_a = math.fsum(intercepts) / len(intercepts)
    spread = math.fsum((i - mean_i) ** 2 for i in currents)
    if spread <= 0 or spread < (1e-3 * mean_i) ** 2:
        raise ValueError("the runs do not span the string current")
    rs = math.fsum((i - mean_i) * (a - mean_a) for i, a in zip(currents, intercepts)) / spread
    return {"v0_v": mean_a - rs * mean_i, "rs_ohm": rs}


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def main(argv=None):
    parser = _Parser(
        prog="storb.trim",
        allow_abbrev=False,
        description="Choose the STORB trim code from one VREF reading taken at code 128 and 27 C.",
    )
    reading = parser.add_mutually_exclusive_group(required=True)
    reading.add_argument("--meas", help="VREF reading in volts")
    reading.add_argument("--meas-env", metavar="NAME", help="environment variable that holds the reading")
    parser.add_argument("--table", type=Path, default=DEFAULT_TABLE, help="ladder table (default: trim/ladder_tt.csv)")
    parser.add_argument(
        "--constants", type=Path, default=DEFAULT_CONSTANTS, help="fitted constants (default: trim/constants.toml)"
    )
    args = parser.parse_args(argv)

    try:
        text = args.meas if args.meas_env is None else os.environ.get(args.meas_env)
        vmeas = parse_reading(text)
        table = load_table(args.table)
        constants = load_constants(args.constants)
        result = choose_code(vmeas, table, constants)
    except ValueError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    print(f"code = {result.code}")
    print(f"vref_pred_v = {result.vref_pred_v:.5f}")
    print(f"miss_mv = {result.miss_v * 1e3:+.3f}")
    print(f"rail_miss = {int(result.rail_miss)}")
    if result.rail_miss:
        print(
            f"{parser.prog}: RAIL MISS: code {result.code} is the end of the range and still misses "
            f"{constants['target_v']:.3f} V by {result.miss_v * 1e3:+.3f} mV, more than half a step",
            file=sys.stderr,
        )
        return EXIT_RAIL_MISS
    return 0


if __name__ == "__main__":
    sys.exit(main())
