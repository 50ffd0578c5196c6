import argparse
import math
import numbers
import re
import sys
import tomllib
from collections.abc import Mapping
from pathlib import Path

CODES = 256
MEAS_CODE = 128
READING_MIN_V = 1.000
READING_MAX_V = 1.400

PROJECT_DIR = Path(__file__).resolve().parent.parent
DEFAULT_TABLE = PROJECT_DIR / "trim" / "ladder_tt.csv"
DEFAULT_CONSTANTS = PROJECT_DIR / "trim" / "constants.toml"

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
        raise ValueError("no reading given (--meas is empty)")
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
    for key in ("vb1_v", "rs_ohm", "target_v"):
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

    # vb1_v at or above the lowest live reading would flip the sign of the string current
    if not 0 < values["vb1_v"] < READING_MIN_V:
        raise ValueError(f"{name}: vb1_v = {values['vb1_v']} V is not between 0 and {READING_MIN_V:.3f} V")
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
    vb1 = constants["vb1_v"]
    rs = constants["rs_ohm"]
    return vb1 + (vmeas - vb1) * (rs + table[code]) / (rs + table[MEAS_CODE])


def predict(vmeas, code, table, constants):
    vmeas = check_reading(vmeas)
    table = check_table(table)
    constants = check_constants(constants)
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code < CODES:
        raise ValueError(f"code {code!r} is not an integer from 0 to {CODES - 1}")
    return _predict(vmeas, int(code), table, constants)


def choose_code(vmeas, table, constants):
    vmeas = check_reading(vmeas)
    table = check_table(table)
    constants = check_constants(constants)
    target = constants["target_v"]

    predictions = [_predict(vmeas, code, table, constants) for code in range(CODES)]
    # min() keeps the first of equal misses, which is the lower code
    code = min(range(CODES), key=lambda candidate: abs(predictions[candidate] - target))
    miss = abs(predictions[code] - target)

    # code at a rail
    if code == 0:
        step = predictions[1] - predictions[0]
    elif code == CODES - 1:
        step = predictions[-1] - predictions[-2]
    else:
        step = math.inf
    if miss > step:
        raise ValueError(
            f"reading {vmeas} V cannot be trimmed: code {code} still misses {target} V "
            f"by {miss * 1e3:.3f} mV, more than its step of {step * 1e3:.3f} mV"
        )
    return code, predictions[code]


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def main(argv=None):
    parser = _Parser(
        prog="storb.trim",
        allow_abbrev=False,
        description="Choose the STORB trim code from one VREF reading taken at code 128 and 27 C.",
    )
    parser.add_argument("--meas", required=True, help="VREF reading in volts")
    parser.add_argument("--table", type=Path, default=DEFAULT_TABLE, help="ladder table (default: trim/ladder_tt.csv)")
    parser.add_argument(
        "--constants", type=Path, default=DEFAULT_CONSTANTS, help="fitted constants (default: trim/constants.toml)"
    )
    args = parser.parse_args(argv)

    try:
        vmeas = parse_reading(args.meas)
        table = load_table(args.table)
        constants = load_constants(args.constants)
        code, vpred = choose_code(vmeas, table, constants)
    except ValueError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"vref_pred_v = {vpred:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
