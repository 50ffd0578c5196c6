import math

TOTALS = ("onoise_spectrum", "inoise_spectrum")


class NoiseError(ValueError):
    pass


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
    """Output noise at one frequency summed from the per-device vectors, leaving out the negative and
    NaN ones: the kit gives a fully-on nfet_g5v0d10v5 a negative channel noise, which ngspice writes
    as NaN and subtracts from its own total."""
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


def one_point(plot):
    """Scalars of a one-point noise plot."""
    lengths = {len(vector) for vector in plot.values()}
    if lengths != {1}:
        raise NoiseError(f"noise plot of {sorted(lengths)} points, one expected")
    if any(vector.dtype.kind == "c" for vector in plot.values()):
        raise NoiseError("noise plot holds complex vectors")
    return {name: float(vector[0]) for name, vector in plot.items()}
