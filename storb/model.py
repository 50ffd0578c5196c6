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

# the fixture's two bars of res_high_po_0p69, in um
BAR_SHORT_UM = 27.5
BAR_LONG_UM = 330.0

# nodes whose PNP units leak from base to collector into the string
LEAKING_NODES = ("bq1", "b2")

SWEEP_C = tuple(range(-40, 126, 5))
TRIM_C = 27

# fitted terms and the number of coefficients of each
SCHEMA = {
    "junction": {"q1": 6, "q2": 6, "q3": 6},
    "beta": {"q1": 5, "q2": 5},
    "leakage": {"unit": 2},
    "resistor": {"r1": 3, "r2": 3, "g3": 3, "r4": 3, "rb": 3},
    "shunt": {"gx": 4},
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


# leakage of one PNP unit's reverse-biased base-collector junction, drawn from its base:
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


def base_current(coefficients, temp_c, emitter_current):
    """Forward base current, out of the base into the string."""
    beta = math.exp(math.fsum(a * c for a, c in zip(_beta_row(temp_c, emitter_current), coefficients)))
    return emitter_current / (beta + 1)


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

def _unit_counts(units, name):
    if not isinstance(units, dict):
        raise ValueError(f"{name}: units is missing")
    counts = {}
    for node in LEAKING_NODES:
        count = units.get(node)
        if isinstance(count, bool) or not isinstance(count, int) or count < 0:
            raise ValueError(f"{name}: units.{node} is not a count of PNP units")
        counts[node] = count
    return counts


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
    checked["units"] = _unit_counts(parameters.get("units"), name)
    for key, value in parameters.items():
        if key not in checked:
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
    ie1: float
    ie2: float
    ix: float


class Model:
    """VREF of STORB from its fitted terms.

    The mirror gives IE1 = g1 I and g2 I, where I is the current of R2 and the ladder. rx across Q2's
    emitter and base takes Ix out of Q2's share and returns it into B2, so
        IE2 = g2 I - Ix,  Ix = VEB2(IE2) / Rx
    with IE2 and Ix solved together. The amplifier holds V(E1) - V(E2) at its offset, so R1 carries
        I_R1 = (dVBE + IB1 RB - Vos) / R1,  dVBE = VEB1(IE1) - VEB2(IE2)
    and the string above B2 carries I = I_R1 - IB2 - Ix. Each net base current is the forward one less
    the base-collector leakage of every PNP unit on that base, IB1 = IE1 / (beta1 + 1) - n_bq1 L and
    IB2 = IE2 / (beta2 + 1) - n_b2 L. Below B1, G3 (the conductance of R3, zero without it) and R4
    scale Q3's VEB:
        V(B1) = beta (VEB3(I3) + R4 (I_R1 + IB1)),  beta = 1 / (1 + G3 R4)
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
        return self.resistor("rb", temp_c)

    def leakage(self, node, temp_c):
        """Base-collector leakage of every PNP unit whose base is on this node."""
        return self.parameters["units"][node] * leakage(self.parameters["leakage"]["unit"], temp_c)

    def shunt(self, temp_c, mirror_current):
        """Q2's emitter current and rx's current out of the mirror's share, IE2 + Ix."""
        conductance = self._term("shunt", "gx", temp_c)
        q2 = self.parameters["junction"]["q2"]
        emitter = mirror_current
        for _ in range(100):
            taken = junction_voltage(q2, temp_c, emitter) * conductance
            settled = mirror_current - taken
            if not settled > 0:
                raise ValueError(f"rx takes all of Q2's emitter current at {temp_c} C")
            if abs(settled - emitter) < 1e-18:
                return settled, taken
            emitter = settled
        raise ValueError(f"Q2's emitter current does not settle at {temp_c} C")

    def ladder(self, code, temp_c):
        if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code < CODES:
            raise ValueError(f"code {code!r} is not an integer from 0 to {CODES - 1}")
        return math.fsum(self._term("ladder", f"{'open' if code >> stage & 1 else 'closed'}{stage}", temp_c)
                         for stage in range(STAGES))

    def solve(self, temp_c, code, offset_v=0.0):
        r1, r2, r4 = (self.resistor(name, temp_c) for name in ("r1", "r2", "r4"))
        g3 = self.resistor("g3", temp_c)
        rb = self.rb(temp_c)
        ladder = self.ladder(code, temp_c)
        gain_e1 = self._term("mirror", "e1", temp_c)
        gain_e2 = self._term("mirror", "e2", temp_c)
        offset_ref = self._term("amplifier", "offset_v", temp_c) + offset_v
        offset_slope = self._term("amplifier", "offset_per_v", temp_c)
        junction = self.parameters["junction"]
        beta = self.parameters["beta"]
        leak1, leak2 = self.leakage("bq1", temp_c), self.leakage("b2", temp_c)
        divider = 1 / (1 + g3 * r4)

        vref, current, i3 = SERVO_TARGET_V, REFERENCE_CURRENT_A, REFERENCE_CURRENT_A
        for _ in range(100):
            ie1 = gain_e1 * current
            ie2, ix = self.shunt(temp_c, gain_e2 * current)
            dvbe = junction_voltage(junction["q1"], temp_c, ie1) - junction_voltage(junction["q2"], temp_c, ie2)
            ib1 = base_current(beta["q1"], temp_c, ie1) - leak1
            ib2 = base_current(beta["q2"], temp_c, ie2) - leak2
            offset = offset_ref + offset_slope * (vref - SERVO_TARGET_V)
            i_r1 = (dvbe + ib1 * rb - offset) / r1
            if not i_r1 > 0:
                raise ValueError(f"no string current at {temp_c} C, code {code}: offset {offset * 1e3:.2f} mV")
            current = i_r1 - ib2 - ix
            if not current > 0:
                raise ValueError(f"no current in R2 at {temp_c} C, code {code}")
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
                return OperatingPoint(vref_new, current, dvbe, offset, vb1, veb3, ib1, ib2, ladder, ie1, ie2, ix)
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


STRING_COLUMNS = ("temp", "rtop", "b2", "b1", "bq1", "eq3", "e1", "e2", "hold1", "hold2", "bar_short",
                  "bar_long") + tuple(f"node{index}" for index in range(STAGES + 1))
LOOP_COLUMNS = ("temp", "e1", "e2", "fsrc", "gate", "ie1", "ie2", "tail")

# below 10 GS rx is taken as absent: Ix would stay under 0.1 nA
SHUNT_FLOOR_S = 1e-10


def check_sizes(sizes):
    """Bars of RB and R1 in um and the PNP units on each leaking node, as read from the core's netlist."""
    if not isinstance(sizes, dict):
        raise ValueError("core sizes: not a table")
    checked = {}
    for name in ("rb_um", "r1_um"):
        bars = sizes.get(name)
        if not isinstance(bars, (list, tuple)) or not bars:
            raise ValueError(f"core sizes: {name} is not a list of bar lengths")
        checked[name] = _reals(bars, f"core sizes: {name}")
        if min(checked[name]) <= 0:
            raise ValueError(f"core sizes: {name} holds a bar that is not positive")
    checked["units"] = _unit_counts(sizes.get("units"), "core sizes")
    return checked


def _leak_agreement(temps, measured, count, unit_coefficients, floor=50e-12):
    """Largest log ratio of the leakage measured on a node to its count of units times one unit's,
    where the expected leakage stands above the floor."""
    worst = Residual(0.0)
    for temp, leak in zip(temps, measured):
        expected = count * leakage(unit_coefficients, temp)
        if expected <= floor:
            continue
        miss = abs(math.log(leak / expected)) if leak > 0 else math.inf
        if miss > worst:
            worst = Residual(miss, temp)
    return worst


# largest residual of each fit, in the unit of its points or as a fraction of the fitted value.
# Healthy fits leave a third of a bound or less: Q2's VEB 6 to 9 uV of 40 at the sign-off corners and
# crossings of make corners, 16 uV with rx across Q2, whose current rx no longer keeps in step with the
# drive, while a point taken from a failed operating point sat 1.46 mV off. Where a term reaches VREF, its bound is worth at most 0.5 mV of the model's
# 1.5 mV (40 uV of VEB1, VEB2 or offset is 0.50 mV through K, 1e-3 of E1 gain 0.46 mV).
# Base current and leakage are fitted in logarithms, and their bounds catch gross failures only, as
# does the tail's, whose gain moves only the pair's bias and leaves its cubic by 9e-4 at sf_cold.
# rx's conductance is the inverse of the bars' quadratic TC, which a cubic follows within 5 ppm; 1e-4
# of it moves VREF by 2 uV, so its bound is there to catch a displaced point of the held E2.
# The leakage measured on Q1's base must be its count of units times the unit's leakage fitted on
# B2. Healthy fits leave 0.06 in ln; 0.2 is two units in nine, 0.085 mV at 125 C, and the whole
# leakage on that base is worth 0.38 mV there.
RESIDUAL_BOUNDS = {
    "junction": (40e-6, "V"),
    "junction.q3": (150e-6, "V"),
    "beta": (0.05, "ln"),
    "leakage": (1.0, "ln"),
    "leakage.bq1": (0.2, "ln"),
    "resistor": (1e-4, "relative"),
    # a conductance from B1 to VSS, zero when R3 is left out; 1 nS takes 0.7 nA from B1, about 30 uV at VREF
    "resistor.g3": (1e-9, "S"),
    "shunt": (1e-4, "relative"),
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
            value = value / fitted if fitted > 0 else 0.0 if value == 0 else math.inf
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


def shunt_points(off):
    """rx's conductance and Q2's emitter-base leakage at each temperature of the runs with the emitters
    off, where E2 is held at 0 V through an ammeter: I(hold2) = Gx (V(B2) - V(E2)) + leakage."""
    points = []
    for index in range(len(off[0][1]["temp"])):
        rows = [[run["b2"][index] - run["e2"][index], 1.0] for _, run in off]
        points.append(least_squares(rows, [run["hold2"][index] for _, run in off]))
    return points


def fit_string(off, on, sizes, ladder_current=REFERENCE_CURRENT_A):
    """Terms of the string, PNPs, ladder and bars. off and on are runs of the string fixture, each
    a (level, columns) pair, with the emitters off at code 0 and on at code 255. sizes gives the bars
    of RB and R1 in um and the count of PNP units on each leaking node, as the core's netlist has them."""
    if len(off) < 2 or len(on) < 1:
        raise ValueError("the string fixture needs two levels with the emitters off and one with them on")
    for level, run in off + on:
        _columns(run, STRING_COLUMNS, f"string run at level {level}")
    temps = off[0][1]["temp"]
    for level, run in off + on:
        if run["temp"] != temps:
            raise ValueError("string runs differ in temperature points")
    units = check_sizes(sizes)["units"]
    residuals = {}
    parameters = {group: {} for group in SCHEMA}
    parameters["units"] = units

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
        return (sum(bars.bar(length, temp) for length in sizes["rb_um"])
                / sum(bars.bar(length, temp) for length in sizes["r1_um"]))

    # rx from the current that B2 loses into the held E2
    shunt = shunt_points(off)
    conductance = [point[0] for point in shunt]
    if max(abs(value) for value in conductance) < SHUNT_FLOOR_S:
        parameters["shunt"]["gx"], residuals["shunt.gx"] = [0.0] * 4, Residual(0.0)
    else:
        fit("shunt", "gx", conductance, 4)

    # resistors and leakage with the emitters off. R1 is the slope of its drop against the current
    # that reaches it, because Q2's base-collector leakage takes a share that does not scale
    r1, r2, g3, r4, rb, leak1, leak2 = [], [], [], [], [], [], []
    for index, temp in enumerate(temps):
        currents = [string_current(level, temp) for level, _ in off]
        at = [{key: run[key][index] for key in ("rtop", "b2", "b1", "bq1", "eq3", "hold1", "hold2")}
              for _, run in off]
        reaching = [current - point["hold2"] for current, point in zip(currents, at)]
        intercept, slope = least_squares([[1.0, current] for current in reaching],
                                         [point["b2"] - point["b1"] for point in at])
        r1.append(slope)
        leak2.append(-intercept / slope)
        r2.append(math.fsum((point["rtop"] - point["b2"]) / current for current, point in zip(currents, at))
                  / len(at))
        rb.append(slope * rb_ratio(temp))
        # Q1's emitter-base leakage leaves through the hold of E1, the rest is base-collector leakage
        leak1.append(math.fsum((point["b1"] - point["bq1"]) / rb[-1] - point["hold1"] for point in at) / len(at))
        into_b1 = [(point["b2"] - point["b1"]) / slope + (point["bq1"] - point["b1"]) / rb[-1] for point in at]
        conductance = least_squares([[point["b1"], point["b1"] - point["eq3"]] for point in at], into_b1)
        # the core may leave R3 out, so its conductance may be zero within the fit's noise, never below
        if conductance[0] < -RESIDUAL_BOUNDS["resistor.g3"][0] or conductance[1] <= 0:
            raise ValueError(f"R3's conductance or R4 is negative at {temp} C")
        g3.append(conductance[0])
        r4.append(1 / conductance[1])
    for term, values in (("r1", r1), ("r2", r2), ("g3", g3), ("r4", r4), ("rb", rb)):
        fit("resistor", term, values, 3)

    # one unit's leakage from Q2's units on B2; the units on Q1's base must leak as many times as much
    if units["b2"] < 1:
        raise ValueError("no PNP unit on B2")
    fitted, residuals["leakage.unit"] = fit_leakage(temps, leak2)
    parameters["leakage"]["unit"] = [fitted[0] - math.log(units["b2"]), fitted[1]]
    residuals["leakage.bq1"] = _leak_agreement(temps, leak1, units["bq1"], parameters["leakage"]["unit"])

    # ladder stages shorted at code 0 and open at code 255
    for state, runs in (("closed", off), ("open", on)):
        run = runs[0][1]
        for stage in range(STAGES):
            values = [(high - low) / ladder_current for high, low in zip(run[f"node{stage}"], run[f"node{stage + 1}"])]
            fit("ladder", f"{state}{stage}", values, 4 if state == "closed" else 3)

    model = Model.__new__(Model)
    model.parameters = parameters

    # Q1 and Q2 at the emitter currents they keep: Q2's share less rx's current. Their net base
    # currents come from the drops on RB and R1, and the forward part with the leakage added back
    points = {"q1": [], "q2": [], "q3": []}
    bases = {"q1": [], "q2": []}
    for level, run in on:
        for index, temp in enumerate(temps):
            current = string_current(level, temp)
            r1_now, rb_now = model.resistor("r1", temp), model.rb(temp)
            taken = (run["e2"][index] - run["b2"][index]) * polynomial(parameters["shunt"]["gx"], temp)
            ie1 = current - run["hold1"][index]
            ie2 = current - taken - run["hold2"][index]
            points["q1"].append((temp, ie1, run["e1"][index] - run["bq1"][index]))
            points["q2"].append((temp, ie2, run["e2"][index] - run["b2"][index]))
            net1 = (run["bq1"][index] - run["b1"][index]) / rb_now
            net2 = (run["b2"][index] - run["b1"][index]) / r1_now - current - taken
            bases["q1"].append((temp, ie1, net1 + model.leakage("bq1", temp)))
            bases["q2"].append((temp, ie2, net2 + model.leakage("b2", temp)))
    # Q3 from the runs with the emitters on alone: with them off, rx's current leaves Q3 near 10 nA when cold
    for level, run in on:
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
