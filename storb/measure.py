import bisect
import cmath
import math
import numbers
import re
from collections.abc import Mapping
from pathlib import Path

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


def _is_real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def _finite_reals(values, name):
    try:
        values = list(values)
    except TypeError:
        raise ValueError(f"{name} is not a sequence") from None
    if not values:
        raise ValueError(f"{name} is empty")
    for index, value in enumerate(values):
        if not _is_real(value) or not math.isfinite(value):
            raise ValueError(f"{name}[{index}] = {value!r} is not a finite number")
    return [float(value) for value in values]


def box_tc_ppm(temps_c, volts):
    temps = _finite_reals(temps_c, "temperatures")
    volts = _finite_reals(volts, "voltages")
    if len(temps) != len(volts):
        raise ValueError(f"{len(temps)} temperatures against {len(volts)} voltages")
    span = max(temps) - min(temps)
    if span <= 0:
        raise ValueError("temperatures cover no range")
    mean = math.fsum(volts) / len(volts)
    if mean <= 0:
        raise ValueError(f"mean voltage {mean} V is not positive")
    return (max(volts) - min(volts)) / (mean * span) * 1e6


def worst(values, limit):
    if limit not in ("max", "min"):
        raise ValueError(f"limit {limit!r} is neither 'max' nor 'min'")
    if not isinstance(values, Mapping) or not values:
        raise ValueError("no values to pick the worst from")
    for name, value in values.items():
        if not _is_real(value) or not math.isfinite(value):
            raise ValueError(f"{name} = {value!r} is not a finite number")
    pick = max if limit == "max" else min
    name = pick(values, key=lambda key: values[key])
    return name, float(values[name])


def psrr_db(freqs_hz, h, at_hz):
    freqs = _finite_reals(freqs_hz, "frequencies")
    try:
        gains = list(h)
    except TypeError:
        raise ValueError("transfer is not a sequence") from None
    if len(freqs) != len(gains):
        raise ValueError(f"{len(freqs)} frequencies against {len(gains)} transfer points")
    if len(freqs) < 2:
        raise ValueError("at least two frequency points are needed")
    if freqs[0] <= 0:
        raise ValueError(f"frequency {freqs[0]} Hz is not positive")
    for index in range(1, len(freqs)):
        if freqs[index] <= freqs[index - 1]:
            raise ValueError(f"frequencies do not increase at index {index} ({freqs[index]} Hz)")

    magnitudes_db = []
    for freq, gain in zip(freqs, gains):
        if isinstance(gain, bool) or not isinstance(gain, numbers.Complex) or not cmath.isfinite(gain):
            raise ValueError(f"transfer {gain!r} at {freq} Hz is not a finite number")
        if gain == 0:
            raise ValueError(f"transfer is zero at {freq} Hz")
        magnitudes_db.append(20 * math.log10(abs(gain)))

    if not _is_real(at_hz) or not math.isfinite(at_hz):
        raise ValueError(f"frequency {at_hz!r} is not a finite number")
    if not freqs[0] <= at_hz <= freqs[-1]:
        raise ValueError(f"{at_hz} Hz is outside the data ({freqs[0]} to {freqs[-1]} Hz)")

    # interpolation in dB against log frequency
    high = bisect.bisect_left(freqs, at_hz)
    if freqs[high] == at_hz:
        return -magnitudes_db[high]
    low = high - 1
    fraction = math.log(at_hz / freqs[low]) / math.log(freqs[high] / freqs[low])
    return -(magnitudes_db[low] + fraction * (magnitudes_db[high] - magnitudes_db[low]))


def read_table(path):
    """Columns of an ngspice wrdata file, each a list of floats."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}") from None

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        row = []
        for field in fields:
            bare = field.lower().lstrip("+-")
            if bare == "nan":
                raise ValueError(f"{path}, line {number}: NaN")
            if not NUMBER.fullmatch(field) and bare not in ("inf", "infinity"):
                raise ValueError(f"{path}, line {number}: cannot parse {field!r}")
            value = float(field)
            if not math.isfinite(value):
                raise ValueError(f"{path}, line {number}: {field!r} is not finite")
            row.append(value)
        if rows and len(row) != len(rows[0]):
            raise ValueError(f"{path}, line {number}: {len(row)} columns, earlier lines have {len(rows[0])}")
        rows.append(row)

    if not rows:
        raise ValueError(f"{path}: no data")
    return [list(column) for column in zip(*rows)]
