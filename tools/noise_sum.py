#!/usr/bin/env python3
"""Output noise at one frequency from ngspice's per-device noise vectors, counting only physical
contributions. The kit gives a fully-on nfet_g5v0d10v5 a negative channel noise, which ngspice
writes as NaN and subtracts from its own total, so that total reads low."""
import math
import os
import sys
from pathlib import Path

TOTALS = ("onoise_spectrum", "inoise_spectrum")
RAW_NAME = "noise_1k.raw"
TOP = 5


class NoiseError(ValueError):
    pass


def read_raw(text):
    """Names and values of a one-point ASCII raw file."""
    if "\nVariables:\n" not in text or "\nValues:\n" not in text:
        raise NoiseError("not an ASCII raw file with variables and values")
    head, values = text.split("\nValues:\n", 1)
    names = []
    for line in head.split("\nVariables:\n", 1)[1].strip().splitlines():
        words = line.split()
        if len(words) < 3:
            raise NoiseError(f"unreadable variable line {line.strip()!r}")
        names.append(words[1])
    words = values.split()
    if len(words) != len(names) + 1:
        raise NoiseError(f"{len(names)} variables against {len(words) - 1} values; one point expected")
    try:
        numbers = [float(word) for word in words[1:]]
    except ValueError as error:
        raise NoiseError(f"unreadable value: {error}") from None
    return dict(zip(names, numbers))


def generators(vectors):
    """Leaf noise sources, each with the device vector that sums it (itself if none does)."""
    names = set(vectors) - set(TOTALS) - {"frequency"}
    parent = {}
    for name in names:
        cuts = [cut for cut in range(len(name)) if name[cut] in "._" and name[:cut] in names]
        if cuts:
            parent[name] = name[:max(cuts)]
    parents = set(parent.values())
    return {name: (vectors[name], parent.get(name, name)) for name in names if name not in parents}


def instance(vector):
    """Instance path of a device vector: onoise.m.xdut.xamp.xm3.msky130... gives xdut.xamp.xm3."""
    parts = vector.split(".")
    subcircuits = [index for index, part in enumerate(parts) if index > 0 and part.startswith("x")]
    if not subcircuits:
        return vector.split("_", 1)[-1] if vector.startswith("onoise_") else vector
    path = parts[subcircuits[0]:subcircuits[-1] + 1]
    if len(path) > 1 and path[-1] == "x0":
        path = path[:-1]
    return ".".join(path)


def physical_sum(vectors, frequency_hz, tolerance=1e-6):
    found = vectors.get("frequency")
    if found is None or not math.isfinite(found) or abs(found - frequency_hz) > tolerance * frequency_hz:
        raise NoiseError(f"noise point at {found} Hz, not {frequency_hz} Hz")
    sources = generators(vectors)
    if not sources:
        raise NoiseError("no per-device noise vectors")
    kept = {name: value for name, (value, _) in sources.items() if math.isfinite(value) and value >= 0}
    left_out = sorted(name for name in sources if name not in kept)
    if not any(value > 0 for value in kept.values()):
        raise NoiseError("no physical noise contribution")
    by_device = {}
    for name, value in kept.items():
        key = instance(sources[name][1])
        by_device[key] = by_device.get(key, 0.0) + value**2
    total = math.sqrt(math.fsum(value**2 for value in kept.values()))
    ranked = sorted(by_device.items(), key=lambda item: -item[1])
    return total, left_out, [(name, math.sqrt(power)) for name, power in ranked]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / RAW_NAME
    if not path.is_file():
        raise NoiseError(f"{path} is missing; the deck writes it only at a live operating point")
    vectors = read_raw(path.read_text())
    total, left_out, ranked = physical_sum(vectors, 1000.0)
    ngspice = vectors.get("onoise_spectrum", float("nan"))
    for name in left_out:
        print(f"left out: {name} ({vectors[name]}), device {instance(name)}")
    for rank, (name, value) in enumerate(ranked[:TOP], 1):
        print(f"contributor {rank}: {name} {value * 1e9:.1f} nV/rtHz")
    print(f"vn_1k_ngspice_nv = {ngspice * 1e9:.2f}")
    print(f"vn_1k_left_out = {len(left_out)}")
    print(f"vn_1k_nv = {total * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, OSError) as error:
        print(f"noise_sum: {error}", file=sys.stderr)
        sys.exit(1)
