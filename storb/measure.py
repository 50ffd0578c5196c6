import bisect
import cmath
import math
import numbers
from collections.abc import Mapping
from typing import NamedTuple

import numpy as np


def _is_real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def finite_reals(values, name):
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
    temps = finite_reals(temps_c, "temperatures")
    volts = finite_reals(volts, "voltages")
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
    freqs = finite_reals(freqs_hz, "frequencies")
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


def spread(values):
    values = dict(values) if isinstance(values, Mapping) else dict(enumerate(values))
    if len(values) < 2:
        raise ValueError("a spread needs at least two values")
    _, high = worst(values, "max")
    _, low = worst(values, "min")
    return high - low


def largest_difference(ours, theirs):
    """Signed difference ours - theirs of largest size over the points both curves share, and its
    point; two curves on different points are an error, never a partial comparison."""
    for name, curve in (("first curve", ours), ("second curve", theirs)):
        if not isinstance(curve, Mapping) or not curve:
            raise ValueError(f"{name} has no points")
        for point, value in curve.items():
            if not _is_real(value) or not math.isfinite(value):
                raise ValueError(f"{name} at {point} is {value!r}, not a finite number")
    if set(ours) != set(theirs):
        raise ValueError(f"curves on different points: {sorted(set(ours) ^ set(theirs))}")
    differences = {point: ours[point] - theirs[point] for point in ours}
    worst_high = worst(differences, "max")
    worst_low = worst(differences, "min")
    return worst_high if abs(worst_high[1]) >= abs(worst_low[1]) else worst_low


def _series(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values)
    if time.ndim != 1 or time.shape != values.shape:
        raise ValueError(f"{time.shape} time points against {values.shape} values")
    if time.size < 2:
        raise ValueError("at least two points are needed")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise ValueError("a point is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("the scale does not increase")
    return time, values


def window_average(time, values, start, stop):
    """Time average over start to stop, trapezoidal, with the window's edges interpolated."""
    time, values = _series(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start} to {stop} is not inside {time[0]} to {time[-1]}")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((levels[1:] + levels[:-1]) * np.diff(points)) / 2 / (stop - start))


def from_start(time, values, start):
    """Samples at or after start."""
    time, values = _series(time, values)
    kept = values[time >= start]
    if kept.size == 0:
        raise ValueError(f"no sample after {start}")
    return kept


def settling_time(time, values, final, start, band=0.01):
    """Time from start to the last sample outside final +- band * final; zero when none lies after start."""
    time, values = _series(time, values)
    if not math.isfinite(final) or final == 0:
        raise ValueError(f"final value {final} cannot set a band")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start} is not inside {time[0]} to {time[-1]}")
    outside = (np.abs(values - final) - band * abs(final) > 0) & (time > start)
    outside[0] = False
    if not np.any(outside):
        return 0.0
    return float(time[np.flatnonzero(outside)[-1]] - start)


def tian_loop_gain(v_vinj, i_vinj, v_iinj, i_iinj):
    """Loop gain by Tian's double injection, positive for negative feedback. v_ and i_ are the node
    voltage on the load side of the probe and the current of the probe's voltage source (into its
    positive node), with the voltage source driven (vinj) and with the current source driven (iinj)."""
    arrays = [np.asarray(value, dtype=complex) for value in (v_vinj, i_vinj, v_iinj, i_iinj)]
    if len({array.shape for array in arrays}) != 1:
        raise ValueError("the four probe vectors differ in length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ValueError("a probe vector is not finite")
    v_vinj, i_vinj, v_iinj, i_iinj = arrays
    with np.errstate(divide="raise", invalid="raise"):
        try:
            return -1 / (1 - 1 / (2 * (i_vinj * v_iinj - v_vinj * i_iinj) + v_vinj + i_iinj))
        except FloatingPointError:
            raise ValueError("the probe vectors give no loop gain") from None


class Margins(NamedTuple):
    pm_deg: float
    gm_db: float
    crossings: int
    modulus_deg: float
    peak_db: float
    peaking_db: float


def loop_margins(freqs_hz, loop):
    """Phase margin at every 0 dB crossing (180 where there is none), gain margin at every crossing of
    180 degrees (the largest gain, negated, where there is none), and the modulus margin as a phase,
    2 asin(min |1 + T| / 2), with the peak of 1/|1 + T| in dB."""
    freqs, loop = _series(freqs_hz, np.asarray(loop, dtype=complex))
    if np.any(loop == 0):
        raise ValueError("the loop gain is zero at some frequency")
    mag_db = 20 * np.log10(np.abs(loop))
    pm_curve = 180 - np.abs(np.degrees(np.angle(loop)))

    pm, gm, crossings = math.inf, math.inf, 0
    for k in range(1, len(loop)):
        a, b = mag_db[k - 1], mag_db[k]
        if (a >= 0) != (b >= 0):
            pm = min(pm, pm_curve[k - 1] + (pm_curve[k] - pm_curve[k - 1]) * a / (a - b))
            crossings += 1
        im_low, im_high = loop[k - 1].imag, loop[k].imag
        if loop[k].real < 0 and (im_low >= 0) != (im_high >= 0):
            gm = min(gm, -(a + (b - a) * im_low / (im_low - im_high)))
    if crossings == 0:
        pm = 180.0
    if gm == math.inf:
        gm = -float(np.max(mag_db))

    closest = float(np.min(np.abs(1 + loop)))
    modulus = 2 * math.degrees(math.asin(min(closest, 2) / 2))
    return Margins(float(pm), float(gm), crossings, modulus, float(np.max(mag_db)), -20 * math.log10(closest))


def zero_tc(temps_c, low, high, target_v=1.2, at_c=27, slope_c=(37, 47)):
    """Zero-TC voltage and trimmed box of a reference that moves linearly between two sweeps over
    temperature (the lowest and highest code): V0 is the voltage at at_c of the mix whose slope from
    slope_c[0] to slope_c[1] is zero, the box that of the mix giving target_v at at_c."""
    temps, low = _series(temps_c, low)
    _, high = _series(temps, high)

    def at(temp):
        found = np.flatnonzero(np.abs(temps - temp) < 1e-9)
        if found.size != 1:
            raise ValueError(f"the sweep has no point at {temp} C")
        return found[0]

    here, first, last = at(at_c), at(slope_c[0]), at(slope_c[1])
    span = slope_c[1] - slope_c[0]
    slope_low = (low[last] - low[first]) / span
    slope_high = (high[last] - high[first]) / span
    if slope_high == slope_low or high[here] == low[here]:
        raise ValueError("the two sweeps do not span a trim")
    alpha0 = -slope_low / (slope_high - slope_low)
    v0 = low[here] + alpha0 * (high[here] - low[here])
    alpha = (target_v - low[here]) / (high[here] - low[here])
    trimmed = low + alpha * (high - low)
    return float(v0), float(np.max(trimmed) - np.min(trimmed))


def saturation_margin(vds, vdsat):
    """Least |VDS| - |VDSsat| over a sweep."""
    vds = np.atleast_1d(np.asarray(vds, dtype=float))
    vdsat = np.atleast_1d(np.asarray(vdsat, dtype=float))
    if vds.size == 0 or vds.shape != vdsat.shape:
        raise ValueError(f"{vds.shape} VDS values against {vdsat.shape} VDSsat values")
    if not np.all(np.isfinite(vds)) or not np.all(np.isfinite(vdsat)):
        raise ValueError("VDS or VDSsat is not finite")
    return float(np.min(np.abs(vds) - np.abs(vdsat)))


class Offset(NamedTuple):
    worst_v: float
    worst_c: float
    at_v: float


def input_offset(temps_c, first, second, at_c=27):
    """Offset first - second of a differential input over a temperature sweep: the signed value of
    largest size with its temperature, and the signed value at at_c."""
    try:
        first = np.asarray(first, dtype=float)
        second = np.asarray(second, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("an input is not a sequence of numbers") from None
    temps, first = _series(temps_c, first)
    _, second = _series(temps, second)
    here = np.flatnonzero(np.abs(temps - at_c) < 1e-9)
    if here.size != 1:
        raise ValueError(f"the sweep has no point at {at_c} C")
    offset = first - second
    worst = int(np.argmax(np.abs(offset)))
    return Offset(float(offset[worst]), float(temps[worst]), float(offset[here[0]]))
