import argparse
import json
import math
import numbers
import random
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from storb import measure, trim

KELVIN = 273.15
REFERENCE_C = 27.0
REFERENCE_K = REFERENCE_C + KELVIN
BOLTZMANN_V = 8.617333262e-5
REFERENCE_CURRENT_A = 1e-6
STAGES = 8
CODES = 256
SERVO_TARGET_V = 1.2

# bars of the core's res_high_po_0p69, in um
BAR_SHORT_UM = 27.5
BAR_LONG_UM = 330.0
RB_UNITS_UM = (27.5, 27.5, 27.5, 13.0)
R1_UNITS_UM = (27.5, 27.5, 27.5, 27.5)

SWEEP_C = tuple(range(-40, 126, 5))
TRIM_C = 27

# fitted terms and the number of coefficients of each
SCHEMA = {
    "junction": {"q1": 6, "q2": 6, "q3": 6},
    "beta": {"q1": 5, "q2": 5},
    "leakage": {"q1": 2, "q2": 2},
    "resistor": {"r1": 3, "r2": 3, "r3": 3, "r4": 3},
    "bar": {"body_ohm_per_um": 3, "end_ohm": 3},
    "ladder": {f"closed{stage}": 4 for stage in range(STAGES)} | {f"open{stage}": 3 for stage in range(STAGES)},
    "mirror": {"e1": 4, "e2": 4, "tail": 4},
    "amplifier": {"offset_v": 4, "offset_per_v": 3},
}


def thermal_voltage(temp_c):
    return BOLTZMANN_V * (temp_c + KELVIN)


def _real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _reals(values, name):
    return measure.finite_reals(values, name)


# least squares

def least_squares(rows, values):
    """Coefficients c that minimise |A c - y|, with the columns of A scaled to unit length first."""
    values = _reals(values, "values")
    rows = [_reals(row, f"row {index}") for index, row in enumerate(rows)]
    if len(rows) != len(values):
        raise ValueError(f"{len(rows)} rows against {len(values)} values")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise ValueError("rows of unequal length")
    if len(rows) < width:
        raise ValueError(f"{len(rows)} points for {width} coefficients")

    matrix = np.array(rows)
    scales = np.linalg.norm(matrix, axis=0)
    if scales.min() == 0:
        raise ValueError("a basis function is zero at every point")
    scaled, _, rank, singular = np.linalg.lstsq(matrix / scales, np.array(values), rcond=None)
    if rank < width or singular[-1] < 1e-10:
        raise ValueError("the basis functions are not independent over these points")
    return [float(c) for c in scaled / scales]


class Residual(float):
    """Largest difference between a fit and its points, with the temperature of that point."""

    def __new__(cls, value, temp_c=None):
        residual = super().__new__(cls, value)
        residual.temp_c = temp_c
        return residual


def _largest_residual(rows, values, coefficients, temps):
    misses = [abs(math.fsum(a * c for a, c in zip(row, coefficients)) - y) for row, y in zip(rows, values)]
    worst = max(range(len(misses)), key=misses.__getitem__)
    return Residual(misses[worst], temps[worst])


# temperature polynomials, in x = (T - 27 C) / 100 K

def _x(temp_c):
    return (temp_c - REFERENCE_C) / 100.0


def polynomial(coefficients, temp_c):
    x = _x(temp_c)
    return math.fsum(c * x**power for power, c in enumerate(coefficients))


def fit_polynomial(temps_c, values, terms):
    temps = _reals(temps_c, "temperatures")
    rows = [[_x(temp) ** power for power in range(terms)] for temp in temps]
    coefficients = least_squares(rows, values)
    return coefficients, _largest_residual(rows, values, coefficients, temps)


# junction voltage, u = T / 300.15 K:
#   VEB = EG (1 - u) + VEB_ref u - eta VT ln u + (n + n1 x) VT ln(I / I_ref) + c x^2
# the x terms carry the kit's emission coefficient, which moves with temperature

def _junction_row(temp_c, current):
    if not current > 0:
        raise ValueError(f"junction current {current!r} A is not positive")
    u = (temp_c + KELVIN) / REFERENCE_K
    vt = thermal_voltage(temp_c)
    log_current = math.log(current / REFERENCE_CURRENT_A)
    return [1 - u, u, -vt * math.log(u), vt * log_current, vt * log_current * _x(temp_c), _x(temp_c) ** 2]


def junction_voltage(coefficients, temp_c, current):
    return math.fsum(a * c for a, c in zip(_junction_row(temp_c, current), coefficients))


def fit_junction(temps_c, currents, volts):
    temps = _reals(temps_c, "temperatures")
    rows = [_junction_row(temp, current) for temp, current in zip(temps, _reals(currents, "currents"))]
    coefficients = least_squares(rows, volts)
    return coefficients, _largest_residual(rows, volts, coefficients, temps)


# current gain: ln(beta) = b0 + b1 ln u + b2 ln(IE / I_ref) + b3 (ln u)^2 + b4 ln u ln(IE / I_ref)

def _beta_row(temp_c, current):
    if not current > 0:
        raise ValueError(f"emitter current {current!r} A is not positive")
    log_u = math.log((temp_c + KELVIN) / REFERENCE_K)
    log_current = math.log(current / REFERENCE_CURRENT_A)
    return [1.0, log_u, log_current, log_u**2, log_u * log_current]


# leakage of the reverse-biased base-collector junction, which flows back into the string:
#   ln L = a + b (1 / T_ref - 1 / T) / k

def _leak_row(temp_c):
    return [1.0, (1 / REFERENCE_K - 1 / (temp_c + KELVIN)) / BOLTZMANN_V]


def leakage(coefficients, temp_c):
    return math.exp(math.fsum(a * c for a, c in zip(_leak_row(temp_c), coefficients)))


def fit_leakage(temps_c, leaks, floor=50e-12):
    """Arrhenius fit of the points above the floor, where the leakage stands out of the solver's noise."""
    points = [(temp, leak) for temp, leak in zip(_reals(temps_c, "temperatures"), _reals(leaks, "leakages"))
              if leak > floor]
    if len(points) < 2:
        return [math.log(floor) - 20.0, 0.0], Residual(0.0)
    rows = [_leak_row(temp) for temp, _ in points]
    logs = [math.log(leak) for _, leak in points]
    coefficients = least_squares(rows, logs)
    return coefficients, _largest_residual(rows, logs, coefficients, [temp for temp, _ in points])


def base_current(coefficients, leak_coefficients, temp_c, emitter_current):
    """Net base current out of the base into the string: forward current less the junction leakage."""
    beta = math.exp(math.fsum(a * c for a, c in zip(_beta_row(temp_c, emitter_current), coefficients)))
    return emitter_current / (beta + 1) - leakage(leak_coefficients, temp_c)


def fit_beta(temps_c, emitter_currents, base_currents):
    temps = _reals(temps_c, "temperatures")
    emitters = _reals(emitter_currents, "emitter currents")
    bases = _reals(base_currents, "base currents")
    if len(temps) != len(emitters) or len(temps) != len(bases):
        raise ValueError("temperatures, emitter and base currents differ in length")
    for emitter, base in zip(emitters, bases):
        if not 0 < base < emitter:
            raise ValueError(f"base current {base} A is not between 0 and the emitter current {emitter} A")
    rows = [_beta_row(temp, emitter) for temp, emitter in zip(temps, emitters)]
    log_beta = [math.log(emitter / base - 1) for emitter, base in zip(emitters, bases)]
    coefficients = least_squares(rows, log_beta)
    return coefficients, _largest_residual(rows, log_beta, coefficients, temps)


# parameters

def check_parameters(parameters, name="model parameters"):
    if not isinstance(parameters, dict):
        raise ValueError(f"{name}: not a table of fitted terms")
    checked = {}
    for group, terms in SCHEMA.items():
        table = parameters.get(group)
        if not isinstance(table, dict):
            raise ValueError(f"{name}: {group} is missing")
        checked[group] = {}
        for term, count in terms.items():
            coefficients = table.get(term)
            if not isinstance(coefficients, list) or len(coefficients) != count:
                raise ValueError(f"{name}: {group}.{term} is not a list of {count} numbers")
            checked[group][term] = _reals(coefficients, f"{name}: {group}.{term}")
    for key, value in parameters.items():
        if key not in SCHEMA:
            checked[key] = value
    return checked


def save_parameters(parameters, path):
    Path(path).write_text(json.dumps(check_parameters(parameters), indent=1) + "\n")


def load_parameters(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read model parameters {path}: {getattr(error, 'strerror', None) or error}") from None
    if not text.strip():
        raise ValueError(f"model parameters {path} are empty")
    try:
        data = json.loads(text, parse_constant=lambda word: float("nan"))
    except json.JSONDecodeError as error:
        raise ValueError(f"model parameters {path}: {error}") from None
    return check_parameters(data, f"model parameters {path}")


class OperatingPoint(NamedTuple):
    vref: float
    current: float
    dvbe: float
    offset: float
    vb1: float
    veb3: float
    ib1: float
    ib2: float
    ladder: float


class Model:
    """VREF of STORB from its fitted terms.

    The amplifier holds V(E1) - V(E2) at its offset, so R1 carries the PTAT current
        I_R1 = (dVBE + IB1 RB - Vos) / R1,  dVBE = VEB1(IE1) - VEB2(IE2),  IE = g I
    and the string above B2 carries I = I_R1 - IB2. Below B1, R3 and R4 scale Q3's VEB:
        V(B1) = beta (VEB3(I3) + R4 (I_R1 + IB1)),  beta = R3 / (R3 + R4)
    and VREF = V(B1) + I_R1 R1 + I (R2 + R_ladder(code)).
    """

    def __init__(self, parameters):
        self.parameters = check_parameters(parameters)

    def _term(self, group, name, temp_c):
        return polynomial(self.parameters[group][name], temp_c)

    def resistor(self, name, temp_c):
        return self._term("resistor", name, temp_c)

    def bar(self, length_um, temp_c):
        return self._term("bar", "body_ohm_per_um", temp_c) * length_um + self._term("bar", "end_ohm", temp_c)

    def rb(self, temp_c):
        ratio = sum(self.bar(length, temp_c) for length in RB_UNITS_UM) / sum(
            self.bar(length, temp_c) for length in R1_UNITS_UM)
        return self.resistor("r1", temp_c) * ratio

    def ladder(self, code, temp_c):
        if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code < CODES:
            raise ValueError(f"code {code!r} is not an integer from 0 to {CODES - 1}")
        return math.fsum(self._term("ladder", f"{'open' if code >> stage & 1 else 'closed'}{stage}", temp_c)
                         for stage in range(STAGES))

    def solve(self, temp_c, code, offset_v=0.0):
        r1, r2, r3, r4 = (self.resistor(name, temp_c) for name in ("r1", "r2", "r3", "r4"))
        rb = self.rb(temp_c)
        ladder = self.ladder(code, temp_c)
        gain_e1 = self._term("mirror", "e1", temp_c)
        gain_e2 = self._term("mirror", "e2", temp_c)
        offset_ref = self._term("amplifier", "offset_v", temp_c) + offset_v
        offset_slope = self._term("amplifier", "offset_per_v", temp_c)
        junction = self.parameters["junction"]
        beta = self.parameters["beta"]
        leak = self.parameters["leakage"]
        divider = r3 / (r3 + r4)

        vref, current, i3 = SERVO_TARGET_V, REFERENCE_CURRENT_A, REFERENCE_CURRENT_A
        for _ in range(100):
            ie1, ie2 = gain_e1 * current, gain_e2 * current
            dvbe = junction_voltage(junction["q1"], temp_c, ie1) - junction_voltage(junction["q2"], temp_c, ie2)
            ib1 = base_current(beta["q1"], leak["q1"], temp_c, ie1)
            ib2 = base_current(beta["q2"], leak["q2"], temp_c, ie2)
            offset = offset_ref + offset_slope * (vref - SERVO_TARGET_V)
            i_r1 = (dvbe + ib1 * rb - offset) / r1
            if not i_r1 > 0:
                raise ValueError(f"no string current at {temp_c} C, code {code}: offset {offset * 1e3:.2f} mV")
            current = i_r1 - ib2
            for _ in range(100):
                veb3 = junction_voltage(junction["q3"], temp_c, i3)
                vb1 = divider * (veb3 + r4 * (i_r1 + ib1))
                i3_new = (vb1 - veb3) / r4
                if not i3_new > 0:
                    raise ValueError(f"Q3 off at {temp_c} C, code {code}")
                done = abs(i3_new - i3) < 1e-15
                i3 = i3_new
                if done:
                    break
            vref_new = vb1 + i_r1 * r1 + current * (r2 + ladder)
            if abs(vref_new - vref) < 1e-10:
                return OperatingPoint(vref_new, current, dvbe, offset, vb1, veb3, ib1, ib2, ladder)
            vref = vref_new
        raise ValueError(f"model does not settle at {temp_c} C, code {code}")

    def vref(self, temp_c, code, offset_v=0.0):
        return self.solve(temp_c, code, offset_v).vref


class Trimmed(NamedTuple):
    reading: float
    code: int
    rail_miss: bool
    temps: list
    volts: list
    vref_trim: float
    box_ppm: float


def trimmed(model, table, constants, offset_v=0.0, temps=SWEEP_C):
    """The product trim procedure on the model's own reading at code 128, 27 C, and VREF over temperature."""
    reading = model.vref(TRIM_C, trim.MEAS_CODE, offset_v)
    result = trim.choose_code(reading, table, constants)
    temps = [float(temp) for temp in temps]
    volts = [model.vref(temp, result.code, offset_v) for temp in temps]
    vref_trim = model.vref(TRIM_C, result.code, offset_v)
    if TRIM_C not in temps:
        temps, volts = temps + [float(TRIM_C)], volts + [vref_trim]
    return Trimmed(reading, result.code, result.rail_miss, temps, volts, vref_trim,
                   measure.box_tc_ppm(temps, volts))


# fits from the block fixtures

def _columns(run, names, name):
    missing = [key for key in names if key not in run]
    if missing:
        raise ValueError(f"{name}: columns {', '.join(missing)} are missing")
    length = len(run["temp"])
    for key in names:
        _reals(run[key], f"{name}: {key}")
        if len(run[key]) != length:
            raise ValueError(f"{name}: {key} has {len(run[key])} points, temp has {length}")


STRING_COLUMNS = ("temp", "rtop", "b2", "b1", "bq1", "eq3", "e1", "e2", "bar_short", "bar_long") + tuple(
    f"node{index}" for index in range(STAGES + 1))
LOOP_COLUMNS = ("temp", "e1", "e2", "fsrc", "gate", "ie1", "ie2", "tail")


# largest residual of each fit, in the unit of its points or as a fraction of the fitted value.
# Healthy fits leave a third of a bound or less at tt, ss_cold and ff_hot, while a point taken from a
# failed operating point sat 1.46 mV off. Where a term reaches VREF, its bound is worth at most 0.5 mV
# of the model's 1.5 mV (40 uV of VEB1, VEB2 or offset is 0.50 mV through K, 1e-3 of E1 gain 0.46 mV).
# Base current and leakage are fitted in logarithms, and their bounds catch gross failures only, as
# does the tail's, whose gain moves only the pair's bias and leaves its cubic by 9e-4 at sf_cold.
RESIDUAL_BOUNDS = {
    "junction": (40e-6, "V"),
    "junction.q3": (150e-6, "V"),
    "beta": (0.05, "ln"),
    "leakage": (1.0, "ln"),
    "resistor": (1e-4, "relative"),
    "bar": (1e-4, "relative"),
    "ladder": (100.0, "ohm"),
    "mirror": (1e-3, "gain"),
    "mirror.tail": (1e-2, "gain"),
    "amplifier.offset_v": (40e-6, "V"),
    "amplifier.offset_per_v": (1e-4, "V/V"),
}


def _shown(value, unit):
    if unit == "V":
        return f"{value * 1e6:.1f} uV"
    if unit == "relative":
        return f"{value * 1e6:.1f} ppm of its value"
    return f"{value:.3g} {unit}"


def check_residuals(parameters, residuals, fixture):
    """Refuse a fit whose largest residual exceeds the bound of its term."""
    misses = []
    for name, residual in residuals.items():
        group, term = name.split(".", 1)
        bound = RESIDUAL_BOUNDS.get(name) or RESIDUAL_BOUNDS.get(group)
        if bound is None:
            raise ValueError(f"{fixture}: {name} has no residual bound")
        limit, unit = bound
        temp = getattr(residual, "temp_c", None)
        value = float(residual)
        if unit == "relative":
            fitted = abs(polynomial(parameters[group][term], REFERENCE_C if temp is None else temp))
            value = value / fitted if fitted > 0 else math.inf
        if not value <= limit:
            where = "" if temp is None else f" at {temp:g} C"
            misses.append((value / limit, f"the fit of {name} misses a point by {_shown(value, unit)}{where}, "
                                          f"more than its bound of {_shown(limit, unit)}"))

    # the worst first, by its share of the bound
    if misses:
        misses.sort(key=lambda miss: miss[0] if math.isfinite(miss[0]) else math.inf, reverse=True)
        others = f" ({len(misses) - 1} more terms miss their bounds)" if len(misses) > 1 else ""
        raise ValueError(f"{fixture}: {misses[0][1]}{others}; the fixture's points are not smooth")


def string_current(level, temp_c):
    """The string fixture's drive: level times 1 uA, proportional to absolute temperature."""
    return level * REFERENCE_CURRENT_A * (temp_c + KELVIN) / REFERENCE_K


def fit_string(off, on, ladder_current=REFERENCE_CURRENT_A):
    """Terms of the string, PNPs, ladder and bars. off and on are runs of the string fixture, each
    a (level, columns) pair, with the emitters off at code 0 and on at code 255."""
    if len(off) < 2 or len(on) < 1:
        raise ValueError("the string fixture needs two levels with the emitters off and one with them on")
    for level, run in off + on:
        _columns(run, STRING_COLUMNS, f"string run at level {level}")
    temps = off[0][1]["temp"]
    for level, run in off + on:
        if run["temp"] != temps:
            raise ValueError("string runs differ in temperature points")
    residuals = {}
    parameters = {group: {} for group in SCHEMA}

    def fit(group, term, values, terms):
        parameters[group][term], residuals[f"{group}.{term}"] = fit_polynomial(temps, values, terms)

    # bars: body per um and the two ends
    run = off[0][1]
    short = [volt / REFERENCE_CURRENT_A for volt in run["bar_short"]]
    long = [volt / REFERENCE_CURRENT_A for volt in run["bar_long"]]
    body = [(b - a) / (BAR_LONG_UM - BAR_SHORT_UM) for a, b in zip(short, long)]
    fit("bar", "body_ohm_per_um", body, 3)
    fit("bar", "end_ohm", [a - per_um * BAR_SHORT_UM for a, per_um in zip(short, body)], 3)
    bars = Model.__new__(Model)
    bars.parameters = {"bar": parameters["bar"]}

    def rb_ratio(temp):
        return (sum(bars.bar(length, temp) for length in RB_UNITS_UM)
                / sum(bars.bar(length, temp) for length in R1_UNITS_UM))

    # resistors and leakage with the emitters off. R1 is the slope of its drop against the forced
    # current, because Q2's base-collector leakage takes a share of the current that does not scale
    r1, r2, r3, r4, leak1, leak2 = [], [], [], [], [], []
    for index, temp in enumerate(temps):
        currents = [string_current(level, temp) for level, _ in off]
        at = [{key: run[key][index] for key in ("rtop", "b2", "b1", "bq1", "eq3")} for _, run in off]
        intercept, slope = least_squares([[1.0, current] for current in currents],
                                         [point["b2"] - point["b1"] for point in at])
        r1.append(slope)
        leak2.append(-intercept / slope)
        r2.append(math.fsum((point["rtop"] - point["b2"]) / current for current, point in zip(currents, at))
                  / len(at))
        rb = slope * rb_ratio(temp)
        leak1.append(math.fsum((point["b1"] - point["bq1"]) / rb for point in at) / len(at))
        conductance = least_squares([[point["b1"], point["b1"] - point["eq3"]] for point in at],
                                    [current - leak2[-1] - leak1[-1] for current in currents])
        if min(conductance) <= 0:
            raise ValueError(f"R3 or R4 is not positive at {temp} C")
        r3.append(1 / conductance[0])
        r4.append(1 / conductance[1])
    for term, values in (("r1", r1), ("r2", r2), ("r3", r3), ("r4", r4)):
        fit("resistor", term, values, 3)
    for name, values in (("q1", leak1), ("q2", leak2)):
        parameters["leakage"][name], residuals[f"leakage.{name}"] = fit_leakage(temps, values)

    # ladder stages shorted at code 0 and open at code 255
    for state, runs in (("closed", off), ("open", on)):
        run = runs[0][1]
        for stage in range(STAGES):
            values = [(high - low) / ladder_current for high, low in zip(run[f"node{stage}"], run[f"node{stage + 1}"])]
            fit("ladder", f"{state}{stage}", values, 4 if state == "closed" else 3)

    model = Model.__new__(Model)
    model.parameters = {"resistor": parameters["resistor"], "bar": parameters["bar"]}

    # Q1 and Q2 at equal emitter currents; their net base currents from the drops on RB and R1, and
    # the forward part with the leakage added back
    points = {"q1": [], "q2": [], "q3": []}
    bases = {"q1": [], "q2": []}
    for level, run in on:
        for index, temp in enumerate(temps):
            current = string_current(level, temp)
            r1_now, rb_now = model.resistor("r1", temp), model.rb(temp)
            points["q1"].append((temp, current, run["e1"][index] - run["bq1"][index]))
            points["q2"].append((temp, current, run["e2"][index] - run["b2"][index]))
            net1 = (run["bq1"][index] - run["b1"][index]) / rb_now
            net2 = (run["b2"][index] - run["b1"][index]) / r1_now - current
            bases["q1"].append((temp, current, net1 + leakage(parameters["leakage"]["q1"], temp)))
            bases["q2"].append((temp, current, net2 + leakage(parameters["leakage"]["q2"], temp)))
    for level, run in off + on:
        for index, temp in enumerate(temps):
            i3 = (run["b1"][index] - run["eq3"][index]) / model.resistor("r4", temp)
            points["q3"].append((temp, i3, run["eq3"][index]))
    for name, rows in points.items():
        parameters["junction"][name], residuals[f"junction.{name}"] = fit_junction(*zip(*rows))
    for name, rows in bases.items():
        parameters["beta"][name], residuals[f"beta.{name}"] = fit_beta(*zip(*rows))
    check_residuals(parameters, residuals, "string fixture")
    return parameters, residuals


def fit_loop(parameters, runs, current_coefficients):
    """Mirror gains and amplifier offset from two runs of the loop fixture at different servo targets."""
    if len(runs) != 2:
        raise ValueError(f"{len(runs)} loop runs, two servo targets are needed")
    for index, run in enumerate(runs):
        _columns(run, LOOP_COLUMNS, f"loop run {index}")
    first, second = runs
    temps = first["temp"]
    if second["temp"] != temps:
        raise ValueError("loop runs differ in temperature points")
    residuals = {}
    parameters = {group: dict(terms) for group, terms in parameters.items()}
    parameters["mirror"], parameters["amplifier"] = {}, {}

    forced = [polynomial(current_coefficients, temp) for temp in temps]
    for term in ("e1", "e2", "tail"):
        gains = [value / current for value, current in zip(first["ie1" if term == "e1" else
                                                                  "ie2" if term == "e2" else "tail"], forced)]
        parameters["mirror"][term], residuals[f"mirror.{term}"] = fit_polynomial(temps, gains, 4)

    offsets, slopes = [], []
    for index in range(len(temps)):
        offset_a = first["e1"][index] - first["e2"][index]
        offset_b = second["e1"][index] - second["e2"][index]
        span = second["fsrc"][index] - first["fsrc"][index]
        if abs(span) < 1e-3:
            raise ValueError(f"the servo targets give the same follower source at {temps[index]} C")
        slope = (offset_b - offset_a) / span
        slopes.append(slope)
        offsets.append(offset_a + slope * (SERVO_TARGET_V - first["fsrc"][index]))
    parameters["amplifier"]["offset_v"], residuals["amplifier.offset_v"] = fit_polynomial(temps, offsets, 4)
    parameters["amplifier"]["offset_per_v"], residuals["amplifier.offset_per_v"] = fit_polynomial(temps, slopes, 3)
    check_residuals(parameters, residuals, "loop fixture")
    return check_parameters(parameters), residuals


def preliminary(parameters):
    """The string's terms with an ideal mirror and amplifier, to estimate the string current."""
    return {**parameters,
            "mirror": {"e1": [1.0, 0, 0, 0], "e2": [1.0, 0, 0, 0], "tail": [1.0, 0, 0, 0]},
            "amplifier": {"offset_v": [0.0] * 4, "offset_per_v": [0.0] * 3}}


# the 256-code map and the yield of the trim procedure

def code_map(model, temps=SWEEP_C):
    rows = []
    for code in range(CODES):
        rows.append([model.vref(float(temp), code) for temp in temps])
    return rows


def offset_for_reading(model, reading, low=-0.02, high=0.02):
    """The offset added to the PTAT term that gives this reading at code 128, 27 C."""
    def error(offset):
        return model.vref(TRIM_C, trim.MEAS_CODE, offset) - reading
    # VREF falls as the offset rises
    if not error(low) > 0 > error(high):
        raise ValueError(f"reading {reading} V is outside the model's reach")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if error(middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def trim_yield(model, table, constants, draws, seed, reading_low=1.12, reading_high=1.28,
               vref_window_v=0.003, box_limit_ppm=50.0, target_v=1.200):
    generator = random.Random(seed)
    offset_low = offset_for_reading(model, reading_high)
    offset_high = offset_for_reading(model, reading_low)
    results = []
    for _ in range(draws):
        offset = generator.uniform(offset_low, offset_high)
        reading = model.vref(TRIM_C, trim.MEAS_CODE, offset)
        try:
            part = trimmed(model, table, constants, offset)
        except ValueError as error:
            results.append((offset, reading, None, None, None, f"untrimmable ({error})"))
            continue
        misses = []
        if abs(part.vref_trim - target_v) > vref_window_v:
            misses.append("vref")
        if part.box_ppm > box_limit_ppm:
            misses.append("box")
        results.append((offset, part.reading, part.code, part.vref_trim, part.box_ppm, " ".join(misses)))
    return results


def _write_map(model, out):
    temps = list(SWEEP_C) + [TRIM_C]
    temps = sorted(set(temps))
    rows = code_map(model, temps)
    lines = ["code," + ",".join(f"vref_{temp:g}c_v" for temp in temps)]
    lines += [f"{code}," + ",".join(f"{volt:.6f}" for volt in row) for code, row in enumerate(rows)]
    Path(out).write_text("\n".join(lines) + "\n")
    return temps, rows


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def main(argv=None):
    parser = _Parser(prog="storb.model", allow_abbrev=False,
                     description="Evaluate the fitted STORB model: the 256-code map or the trim yield.")
    commands = parser.add_subparsers(dest="command", required=True)
    mapping = commands.add_parser("map", help="VREF of every code over temperature, and a summary")
    mapping.add_argument("parameters", type=Path)
    mapping.add_argument("--out", type=Path, required=True, help="CSV of the map")
    mapping.add_argument("--summary", type=Path, required=True)
    spread = commands.add_parser("yield", help="trim procedure over a wide offset distribution")
    spread.add_argument("parameters", type=Path)
    spread.add_argument("--draws", type=int, default=4000)
    spread.add_argument("--seed", type=int, default=4711)
    spread.add_argument("--out", type=Path, required=True, help="CSV of every draw")
    for command in (mapping, spread):
        command.add_argument("--table", type=Path, default=trim.DEFAULT_TABLE)
        command.add_argument("--constants", type=Path, default=trim.DEFAULT_CONSTANTS)
    args = parser.parse_args(argv)

    try:
        model = Model(load_parameters(args.parameters))
        table = trim.load_table(args.table)
        constants = trim.load_constants(args.constants)
        if args.command == "map":
            return _map(model, table, constants, args)
        return _yield(model, table, constants, args)
    except ValueError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1


def _map(model, table, constants, args):
    temps, rows = _write_map(model, args.out)
    part = trimmed(model, table, constants)
    middle = temps.index(TRIM_C)
    steps = [rows[code + 1][middle] - rows[code][middle] for code in range(CODES - 1)]
    corner = model.parameters.get("corner", "unknown")
    lines = [
        f"# STORB model, {corner}",
        "",
        f"Fitted at {corner} by the model bench; every figure below comes from the model.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| VREF at code 128, 27 C | {part.reading:.5f} V |",
        f"| VREF at code 0 and 255, 27 C | {rows[0][middle]:.5f} V, {rows[-1][middle]:.5f} V |",
        f"| step at 27 C, least and largest | {min(steps) * 1e3:.4f} mV, {max(steps) * 1e3:.4f} mV |",
        f"| trimmed code | {part.code} |",
        f"| trimmed VREF at 27 C | {part.vref_trim:.5f} V |",
        f"| trimmed box, -40 to 125 C | {(max(part.volts) - min(part.volts)) * 1e3:.3f} mV, "
        f"{part.box_ppm:.2f} ppm/C |",
        "",
    ]
    args.summary.write_text("\n".join(lines))
    print("\n".join(lines))
    print(f"map of {CODES} codes at {len(temps)} temperatures in {args.out}")
    return 0


def _yield(model, table, constants, args):
    if args.draws < 1:
        raise ValueError(f"{args.draws} draws")
    results = trim_yield(model, table, constants, args.draws, args.seed)
    lines = ["offset_mv,reading_v,code,vref_trim_v,box_ppm,miss"]
    failures = []
    for offset, reading, code, vref_trim, box, miss in sorted(results, key=lambda row: row[1]):
        if code is None:
            lines.append(f"{offset * 1e3:.4f},{reading:.5f},,,,untrimmable")
            failures.append(f"reading {reading:.5f} V: {miss}")
            continue
        lines.append(f"{offset * 1e3:.4f},{reading:.5f},{code},{vref_trim:.5f},{box:.2f},{miss}")
        if miss:
            failures.append(f"reading {reading:.5f} V, code {code}, VREF {vref_trim:.5f} V, box {box:.1f} ppm/C: {miss}")
    args.out.write_text("\n".join(lines) + "\n")
    passed = [row for row in results if row[2] is not None and not row[5]]
    print(f"draws = {len(results)}")
    print(f"failures = {len(failures)}")
    if passed:
        print(f"passing readings span {min(row[1] for row in passed):.5f} to {max(row[1] for row in passed):.5f} V")
    for line in failures:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
