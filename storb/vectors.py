import math
import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
SPECIAL = {"nan", "inf", "infinity"}


class VectorError(ValueError):
    pass


def _text(path):
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise VectorError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}") from None


def _number(field, where, allow_nan):
    bare = field.lower().lstrip("+-")
    if not NUMBER.fullmatch(field) and bare not in SPECIAL:
        raise VectorError(f"{where}: cannot parse {field!r}")
    value = float(field)
    if not math.isfinite(value) and not allow_nan:
        raise VectorError(f"{where}: {field!r} is not finite")
    return value


def _required(vectors, names, path):
    missing = [name for name in names if name not in vectors]
    if missing:
        raise VectorError(f"{path}: no vector {', '.join(missing)}")
    return vectors


def read_wrdata(path, names=(), allow_nan=False):
    """Vectors of a wrdata file written with wr_vecnames and wr_singlescale, by name. A complex
    vector takes two columns under the same name."""
    text = _text(path)
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise VectorError(f"{path}: empty")
    header = lines[0]
    if any(NUMBER.fullmatch(field) or field.startswith("#") for field in header):
        raise VectorError(f"{path}: no vector names on the first line (wr_vecnames unset)")

    columns = []
    index = 0
    while index < len(header):
        name = header[index]
        pair = index + 1 < len(header) and header[index + 1] == name
        columns.append((name, index, pair))
        index += 2 if pair else 1
    seen = [name for name, _, _ in columns]
    if len(set(seen)) != len(seen):
        raise VectorError(f"{path}: a vector name repeats in {' '.join(header)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise VectorError(f"{path}, line {number}: {len(fields)} columns against {len(header)} names")
        rows.append([_number(field, f"{path}, line {number}", allow_nan) for field in fields])
    if not rows:
        raise VectorError(f"{path}: names but no data")

    table = np.array(rows)
    vectors = {}
    for name, index, pair in columns:
        vectors[name] = table[:, index] + 1j * table[:, index + 1] if pair else table[:, index]
    return _required(vectors, names, path)


def read_raw(path, allow_nan=False):
    """Plots of an ASCII raw file, each a dict of its vectors by name; appended writes give several."""
    text = _text(path)
    if not text.strip():
        raise VectorError(f"{path}: empty")
    plots = []
    blocks = re.split(r"^(?=Title:)", text, flags=re.M)
    if blocks[0].strip():
        raise VectorError(f"{path}: text before the first title")
    for block in blocks[1:]:
        plots.append(_raw_plot(block, f"{path}, plot {len(plots) + 1}", allow_nan))
    return plots


def _raw_plot(block, where, allow_nan):
    if "\nValues:\n" not in block or "\nVariables:\n" not in block:
        raise VectorError(f"{where}: not an ASCII plot with variables and values")
    head, values = block.split("\nValues:\n", 1)
    head, variables = head.split("\nVariables:\n", 1)

    fields = {}
    for line in head.splitlines():
        key, colon, value = line.partition(":")
        if colon:
            fields[key.strip().lower()] = value.strip()
    flags = fields.get("flags", "").split()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise VectorError(f"{where}: no readable variable or point count") from None
    if "complex" not in flags and "real" not in flags:
        raise VectorError(f"{where}: flags {fields.get('flags')!r} are neither real nor complex")
    complex_values = "complex" in flags

    names = []
    for index, line in enumerate(variables.strip().splitlines()):
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise VectorError(f"{where}: unreadable variable line {line.strip()!r}")
        names.append(words[1])
    if len(names) != count:
        raise VectorError(f"{where}: {len(names)} variables listed, {count} declared")

    words = values.split()
    if points < 1 or len(words) != points * (count + 1):
        raise VectorError(f"{where}: {len(words)} words for {points} points of {count} variables")
    table = np.zeros((points, count), dtype=complex if complex_values else float)
    for point in range(points):
        start = point * (count + 1)
        if words[start] != str(point):
            raise VectorError(f"{where}: point {point} is marked {words[start]!r}")
        for column, word in enumerate(words[start + 1:start + 1 + count]):
            if complex_values:
                parts = word.split(",")
                if len(parts) != 2:
                    raise VectorError(f"{where}: {word!r} is not a complex value")
                table[point, column] = complex(*(_number(part, where, allow_nan) for part in parts))
            else:
                table[point, column] = _number(word, where, allow_nan)

    vectors = {}
    for column, name in enumerate(names):
        if name in vectors and not np.array_equal(vectors[name], table[:, column], equal_nan=True):
            raise VectorError(f"{where}: vector {name} appears twice with other values")
        vectors[name] = table[:, column]
    return vectors


def read_raw_plot(path, names=(), allow_nan=False):
    plots = read_raw(path, allow_nan)
    if len(plots) != 1:
        raise VectorError(f"{path}: {len(plots)} plots, one expected")
    return _required(plots[0], names, path)
