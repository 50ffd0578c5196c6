import math
from typing import NamedTuple

import numpy as np

# k/q in V/K and the 1:8 emitter ratio of the core
THERMAL_V_PER_K = 8.617333e-5
EMITTER_RATIO = 8

WINDOW_V = 0.080
RATIO_MIN = 0.5
RATIO_MAX = 1.5
GATE_FLOOR_V = 0.3


class DeadPoint(ValueError):
    pass


class Live(NamedTuple):
    vref_min: float
    vref_max: float
    ratio_min: float
    ratio_max: float
    gate_margin_v: float

    def __str__(self):
        return (f"vref {self.vref_min:.6g} to {self.vref_max:.6g} V, dvbe ratio {self.ratio_min:.6g} to "
                f"{self.ratio_max:.6g}, gate margin {self.gate_margin_v:.6g} V")


def expected_vref(code):
    return 1.2 + (code - 128) * 0.625e-3


def _array(value, name):
    array = np.atleast_1d(np.asarray(value, dtype=float))
    if array.size == 0:
        raise DeadPoint(f"no {name} values")
    if not np.all(np.isfinite(array)):
        raise DeadPoint(f"{name} is not finite")
    return array


def check(vref, b1, b2, temp_c, vdda, gate, expected_v):
    """The operating point is live when VREF sits within the window of its expected value, the string
    carries its PTAT current and the second stage is off both rails, at every point given."""
    vref, b1, b2 = _array(vref, "vref"), _array(b1, "b1"), _array(b2, "b2")
    temp_c, vdda, gate = _array(temp_c, "temperature"), _array(vdda, "vdda"), _array(gate, "gate")
    if not math.isfinite(expected_v):
        raise DeadPoint(f"expected VREF {expected_v} is not finite")
    try:
        ratio = (b2 - b1) / (THERMAL_V_PER_K * (temp_c + 273.15) * math.log(EMITTER_RATIO))
        margin = min(np.min(vdda - gate), np.min(gate)) - GATE_FLOOR_V
    except ValueError as error:
        raise DeadPoint(f"vectors of unequal length: {error}") from None
    found = Live(float(np.min(vref)), float(np.max(vref)), float(np.min(ratio)), float(np.max(ratio)),
                 float(margin))

    reasons = []
    if found.vref_min < expected_v - WINDOW_V or found.vref_max > expected_v + WINDOW_V:
        reasons.append(f"VREF outside {expected_v:.4f} +- {WINDOW_V} V")
    if found.ratio_min < RATIO_MIN or found.ratio_max > RATIO_MAX:
        reasons.append(f"dvbe ratio outside {RATIO_MIN} to {RATIO_MAX}")
    if found.gate_margin_v <= 0:
        reasons.append("second stage at a rail")
    if reasons:
        raise DeadPoint(f"operating point not live ({', '.join(reasons)}): {found}")
    return found


def node_names(loops):
    """Vector names of the check's nodes when the loops are instance LOOPS of the bench."""
    return {"vref": "v(vref)", "vdda": "v(vdda)", "temp_c": "v(tk)", "b1": f"v({loops}.xcore.b1)",
            "b2": f"v({loops}.xcore.b2)", "gate": f"v({loops}.gate)"}


def check_vectors(vectors, loops, expected_v):
    names = node_names(loops)
    missing = [name for name in names.values() if name not in vectors]
    if missing:
        raise DeadPoint(f"no vector {', '.join(missing)} for the live check")
    return check(**{key: vectors[name] for key, name in names.items()}, expected_v=expected_v)
