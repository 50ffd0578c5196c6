import json
import math
import runpy
import subprocess
import sys
from pathlib import Path

import pytest

from storb import blocks, model, trim

ROOT = Path(__file__).resolve().parent.parent
LN8 = math.log(8)

# hand-set terms: ideal junctions, no base current, flat resistors, an ideal ladder
EG = 1.2
VEB1 = 0.65
VEB3 = 0.66
R1 = 54e3
R2 = 350e3
R3 = 2.0e6
R4 = 54e3
RB = 20e3
RX = 3.6e6
LSB = 625.0
CLOSED = 20.0


def hand_set(offset_v=0.0, q3_slope=0.0, rx=None):
    vt0 = model.thermal_voltage(model.REFERENCE_C)
    return {
        "junction": {
            "q1": [EG, VEB1, 0.0, 1.0, 0.0, 0.0],
            "q2": [EG, VEB1 - vt0 * LN8, 0.0, 1.0, 0.0, 0.0],
            "q3": [EG, VEB3, 0.0, q3_slope, 0.0, 0.0],
        },
        "beta": {"q1": [60.0, 0, 0, 0, 0], "q2": [60.0, 0, 0, 0, 0]},
        "leakage": {"unit": [-200.0, 0.0]},
        "resistor": {"r1": [R1, 0, 0], "r2": [R2, 0, 0], "g3": [1 / R3, 0, 0], "r4": [R4, 0, 0], "rb": [RB, 0, 0]},
        "shunt": {"gx": [0.0 if rx is None else 1 / rx, 0, 0, 0]},
        "bar": {"body_ohm_per_um": [470.0, 0, 0], "end_ohm": [500.0, 0, 0]},
        "ladder": {f"closed{stage}": [CLOSED, 0, 0, 0] for stage in range(model.STAGES)}
        | {f"open{stage}": [LSB * 2**stage, 0, 0] for stage in range(model.STAGES)},
        "mirror": {"e1": [1.0, 0, 0, 0], "e2": [1.0, 0, 0, 0], "tail": [1.0, 0, 0, 0]},
        "amplifier": {"offset_v": [offset_v, 0, 0, 0], "offset_per_v": [0.0, 0, 0]},
        "units": {"bq1": 9, "b2": 32},
    }


def ladder(code):
    return sum(LSB * 2**stage if code >> stage & 1 else CLOSED for stage in range(model.STAGES))


def closed_form(temp_c, code, offset_v=0.0):
    # VREF = beta VEB3 + K (dVBE - Vos), K = 1 + (R2 + Rladder) / R1 + (R3 || R4) / R1
    u = (temp_c + model.KELVIN) / model.REFERENCE_K
    veb3 = EG * (1 - u) + VEB3 * u
    divider = R3 / (R3 + R4)
    gain = 1 + (R2 + ladder(code)) / R1 + R3 * R4 / (R3 + R4) / R1
    return divider * veb3 + gain * (model.thermal_voltage(temp_c) * LN8 - offset_v)


# equations against hand-set terms

@pytest.mark.parametrize("temp_c", [-40, 27, 125])
@pytest.mark.parametrize("code", [0, 128, 255])
def test_closed_form(temp_c, code):
    assert model.Model(hand_set()).vref(temp_c, code) == pytest.approx(closed_form(temp_c, code), abs=1e-9)


@pytest.mark.parametrize("offset_v", [-2e-3, 3e-3])
def test_offset_leaves_k_times_itself(offset_v):
    fitted = model.Model(hand_set(offset_v=offset_v))
    assert fitted.vref(80, 100) == pytest.approx(closed_form(80, 100, offset_v), abs=1e-9)
    # the same offset given as an argument
    assert model.Model(hand_set()).vref(80, 100, offset_v) == pytest.approx(fitted.vref(80, 100), abs=1e-12)


def test_string_current_is_dvbe_over_r1():
    point = model.Model(hand_set()).solve(27, 128)
    assert point.current == pytest.approx(model.thermal_voltage(27) * LN8 / R1, rel=1e-9)
    assert point.dvbe == pytest.approx(model.thermal_voltage(27) * LN8, rel=1e-9)


def test_q3_current_term_moves_vref_by_its_log():
    # with n = 1, VEB3 carries VT ln(I3 / 1 uA) and V(B1) = beta (VEB3 + R4 I) must hold at the solved I3
    point = model.Model(hand_set(q3_slope=1.0)).solve(27, 128)
    i3 = (point.vb1 - point.veb3) / R4
    u = 1.0
    expected_veb3 = EG * (1 - u) + VEB3 * u + model.thermal_voltage(27) * math.log(i3 / 1e-6)
    assert point.veb3 == pytest.approx(expected_veb3, abs=1e-9)
    assert point.vb1 == pytest.approx(R3 / (R3 + R4) * (point.veb3 + R4 * point.current), abs=1e-9)


def test_base_current_cancelled_by_rb():
    # equal base currents cancel through RB = R1 (R2 + Rladder) / (R1 + R2 + Rladder) to first order;
    # here RB follows the bars, so only the sign of the residue is checked against a direct solve
    parameters = hand_set()
    parameters["beta"] = {"q1": [math.log(20.0), 0, 0, 0, 0], "q2": [math.log(20.0), 0, 0, 0, 0]}
    with_base = model.Model(parameters).solve(27, 128)
    assert with_base.ib1 == pytest.approx(with_base.current * 1.0 / 21.0, rel=0.05)
    assert with_base.ib2 == pytest.approx(with_base.ib1, rel=1e-6)


def test_ladder_sums_stages():
    fitted = model.Model(hand_set())
    for code in (0, 1, 127, 128, 255):
        assert fitted.ladder(code, 27) == pytest.approx(ladder(code))


@pytest.mark.parametrize("code", [-1, 256, 12.0, True, "128"])
def test_ladder_rejects_codes(code):
    with pytest.raises(ValueError):
        model.Model(hand_set()).ladder(code, 27)


def test_trimmed_lands_on_target_and_box_is_the_curve():
    table = trim.load_table(trim.DEFAULT_TABLE)
    constants = trim.load_constants(trim.DEFAULT_CONSTANTS)
    fitted = model.Model(hand_set())
    part = model.trimmed(fitted, table, constants)
    assert part.reading == pytest.approx(closed_form(27, 128), abs=1e-9)
    assert part.volts == pytest.approx([closed_form(temp, part.code) for temp in part.temps], abs=1e-9)
    assert len(part.temps) == len(model.SWEEP_C) + 1


# curvature correction: rx across Q2's emitter and base

def shunted(temp_c, code, rx=RX):
    """Ix, IE2, the current of R2 and VREF with rx, for the hand-set terms, by bisection on each current."""
    u = (temp_c + model.KELVIN) / model.REFERENCE_K
    vt, vt0 = model.thermal_voltage(temp_c), model.thermal_voltage(model.REFERENCE_C)

    def split(current):
        # IE2 + VEB2(IE2) / rx = I, VEB2 = EG (1 - u) + (VEB1 - VT0 ln 8) u + VT ln(IE2 / 1 uA)
        low, high = 0.0, current
        for _ in range(200):
            emitter = 0.5 * (low + high)
            veb2 = EG * (1 - u) + (VEB1 - vt0 * LN8) * u + vt * math.log(emitter / 1e-6)
            if emitter + veb2 / rx > current:
                high = emitter
            else:
                low = emitter
        return emitter

    # R1 carries dVBE / R1 = VT ln(8 I / IE2) / R1, and R2 what rx does not return: I = I_R1 - Ix
    low, high = 0.1e-6, 5e-6
    for _ in range(200):
        current = 0.5 * (low + high)
        emitter = split(current)
        if vt * math.log(8 * current / emitter) / R1 - (current - emitter) > current:
            low = current
        else:
            high = current
    dvbe = vt * math.log(8 * current / emitter)
    veb3 = EG * (1 - u) + VEB3 * u
    vref = R3 / (R3 + R4) * veb3 + dvbe * (1 + R3 * R4 / (R3 + R4) / R1) + current * (R2 + ladder(code))
    return current - emitter, emitter, current, vref


@pytest.mark.parametrize("temp_c", [-40, 27, 125])
def test_shunt_known_answer(temp_c):
    point = model.Model(hand_set(rx=RX)).solve(temp_c, 128)
    ix, ie2, current, vref = shunted(temp_c, 128)
    assert point.ix == pytest.approx(ix, rel=1e-7)
    assert point.ie2 == pytest.approx(ie2, rel=1e-7)
    assert point.ie2 + point.ix == pytest.approx(point.current, rel=1e-9)
    assert point.current == pytest.approx(current, rel=1e-7)
    assert point.vref == pytest.approx(vref, abs=1e-8)
    # VEB2 of 0.4 to 0.8 V across 3.6 Mohm
    assert 0.4 / RX < point.ix < 0.8 / RX


def test_shunt_lowers_vref_by_its_current_through_r2():
    # with the hand-set terms Ix (R2 + ladder) outweighs K VT ln(IE / IE2), so VREF falls, by about 20 mV
    plain, shunt = model.Model(hand_set()).solve(27, 128), model.Model(hand_set(rx=RX)).solve(27, 128)
    gain = 1 + (R2 + ladder(128)) / R1 + R3 * R4 / (R3 + R4) / R1
    expected = gain * model.thermal_voltage(27) * math.log(shunt.current / shunt.ie2) - shunt.ix * (R2 + ladder(128))
    assert shunt.vref - plain.vref == pytest.approx(expected, rel=0.05)
    assert -0.03 < shunt.vref - plain.vref < -0.01


@pytest.mark.parametrize("temp_c", [-40, 27, 125])
def test_no_shunt_is_the_plain_model(temp_c):
    point = model.Model(hand_set()).solve(temp_c, 200)
    assert point.ix == 0.0
    assert point.ie2 == point.current
    assert point.vref == pytest.approx(closed_form(temp_c, 200), abs=1e-9)
    # a vanishing rx approaches it
    assert model.Model(hand_set(rx=1e15)).vref(temp_c, 200) == pytest.approx(point.vref, abs=1e-6)


def test_leakage_is_count_times_unit():
    parameters = hand_set()
    parameters["leakage"]["unit"] = [math.log(0.1e-9), 1.1]
    fitted = model.Model(parameters)
    assert fitted.leakage("bq1", 27) == pytest.approx(0.9e-9, rel=1e-12)
    assert fitted.leakage("b2", 27) == pytest.approx(3.2e-9, rel=1e-12)
    # the leakage on Q1's base leaves through RB, so it lowers IB1 by exactly that much
    plain = model.Model(hand_set()).solve(27, 128)
    leaking = fitted.solve(27, 128)
    assert plain.ib1 - leaking.ib1 == pytest.approx(0.9e-9, rel=1e-6)
    assert plain.ib2 - leaking.ib2 == pytest.approx(3.2e-9, rel=1e-6)


# fits on synthetic data with a known answer

def test_least_squares_exact():
    rows = [[1.0, x, x * x] for x in (-1.0, -0.5, 0.0, 0.5, 1.0, 2.0)]
    values = [3.0 - 2.0 * x + 0.5 * x * x for _, x, _ in rows]
    assert model.least_squares(rows, values) == pytest.approx([3.0, -2.0, 0.5], abs=1e-12)


def test_polynomial_recovered():
    temps = list(range(-40, 126, 5))
    truth = [1.0e5, 0.05e5, 0.001e5]
    values = [model.polynomial(truth, temp) for temp in temps]
    coefficients, residual = model.fit_polynomial(temps, values, 3)
    assert coefficients == pytest.approx(truth, rel=1e-9)
    assert residual < 1e-6


def test_junction_recovered():
    truth = [1.18, 0.62, 4.3, 1.012, 0.004, -2e-4]
    temps, currents, volts = [], [], []
    for temp in range(-40, 126, 5):
        for current in (0.7e-6, 1.0e-6, 1.4e-6):
            temps.append(temp)
            currents.append(current)
            volts.append(model.junction_voltage(truth, temp, current))
    coefficients, residual = model.fit_junction(temps, currents, volts)
    assert coefficients == pytest.approx(truth, rel=1e-6, abs=1e-9)
    assert residual < 1e-9


def test_beta_and_leakage_recovered():
    beta = [2.5, 1.7, 0.1, -0.2, 0.05]
    leak = [math.log(2e-9), 1.1]
    temps, emitters, bases = [], [], []
    for temp in range(-40, 126, 5):
        for current in (0.7e-6, 1.0e-6, 1.4e-6):
            temps.append(temp)
            emitters.append(current)
            bases.append(model.base_current(beta, temp, current))
    coefficients, _ = model.fit_beta(temps, emitters, bases)
    assert coefficients == pytest.approx(beta, rel=1e-9, abs=1e-12)

    leak_temps = list(range(-40, 126, 5))
    leaks = [model.leakage(leak, temp) for temp in leak_temps]
    coefficients, _ = model.fit_leakage(leak_temps, leaks)
    assert coefficients == pytest.approx(leak, rel=1e-9)
    # 1.1 eV doubles the leakage about every 7 K near 100 C, so a factor of 2 in the energy is plain
    assert model.leakage(coefficients, 125) / model.leakage(coefficients, 27) == pytest.approx(
        math.exp(1.1 * (1 / model.REFERENCE_K - 1 / 398.15) / model.BOLTZMANN_V), rel=1e-9)


def synthetic_loop(gain, offset_27, offset_tc, slope):
    temps = [float(temp) for temp in range(-40, 126, 15)]
    current = [1e-6, 0.3e-6, 0.0]
    runs = []
    for target in (1.2, 1.25):
        run = {name: [] for name in model.LOOP_COLUMNS}
        for temp in temps:
            # the servo leaves the follower's source one offset below its target
            offset_at_1p2 = offset_27 + offset_tc * (temp - 27)
            fsrc = target - 1e-3
            offset = offset_at_1p2 + slope * (fsrc - 1.2)
            run["temp"].append(temp)
            run["e1"].append(1.3 + offset)
            run["e2"].append(1.3)
            run["fsrc"].append(fsrc)
            run["gate"].append(fsrc + 1.1)
            run["ie1"].append(gain * model.polynomial(current, temp))
            run["ie2"].append(gain * model.polynomial(current, temp))
            run["tail"].append(1.02 * model.polynomial(current, temp))
        runs.append(run)
    return runs, current


def test_loop_fit_recovers_offset_slope_and_gain():
    runs, current = synthetic_loop(0.987, 1.2e-3, 4e-6, 2e-4)
    parameters, _ = model.fit_loop(hand_set(), runs, current)
    assert model.polynomial(parameters["mirror"]["e1"], 60) == pytest.approx(0.987, rel=1e-9)
    assert model.polynomial(parameters["mirror"]["tail"], -40) == pytest.approx(1.02, rel=1e-9)
    assert model.polynomial(parameters["amplifier"]["offset_v"], 100) == pytest.approx(1.2e-3 + 4e-6 * 73, abs=1e-12)
    assert model.polynomial(parameters["amplifier"]["offset_per_v"], 0) == pytest.approx(2e-4, rel=1e-6)


SIZES = {"rb_um": [27.5, 13.0], "r1_um": [27.5] * 4, "units": {"bq1": 9, "b2": 32}}
# rx with a rising TC, so its conductance falls: 1 / RX (1 - 0.05 x + 0.002 x^2) in x = (T - 27 C) / 100 K
SHUNT = [1 / RX, -0.05 / RX, 0.002 / RX, 0.0]


def bar(length_um):
    return 470.0 * length_um + 500.0


def fixture_terms():
    # hand-set terms with a current-dependent VEB3, a finite gain, rx with a TC and a leakage that
    # rises out of the floor; RB follows the bars of SIZES
    parameters = hand_set(q3_slope=1.0)
    parameters["beta"] = {"q1": [3.0, 1.5, 0.05, 0.0, 0.0], "q2": [2.9, 1.4, 0.04, 0.0, 0.0]}
    parameters["leakage"] = {"unit": [math.log(1e-13 / 32), 1.1]}
    parameters["resistor"]["rb"] = [R1 * sum(map(bar, SIZES["rb_um"])) / sum(map(bar, SIZES["r1_um"])), 0, 0]
    parameters["shunt"]["gx"] = list(SHUNT)
    # with the emitters off rx takes 0.2 uA from the string, and R3 must leave Q3 some of the rest
    parameters["resistor"]["g3"] = [1 / (2 * R3), 0, 0]
    return parameters


def synthetic_string(parameters, units=None, emitter_leak=0.0):
    """Runs of the string fixture that follow the given terms exactly, as (level, columns) pairs. units
    are the PNP units on each base of the circuit, emitter_leak the held emitters' leakage at 27 C."""
    fitted = model.Model(parameters)
    junction, beta = parameters["junction"], parameters["beta"]
    units = units or SIZES["units"]
    temps = [float(temp) for temp in range(-40, 126, 5)]
    off, on = [], []
    for emit, runs in ((0, off), (1, on)):
        for level in (0.75, 1.0, 1.3):
            run = {name: [] for name in model.STRING_COLUMNS}
            for temp in temps:
                current = model.string_current(level, temp)
                r1, r2, g3, r4, rb = (fitted.resistor(name, temp) for name in ("r1", "r2", "g3", "r4", "rb"))
                gx = model.polynomial(parameters["shunt"]["gx"], temp)
                unit = model.leakage(parameters["leakage"]["unit"], temp)
                leak1, leak2 = units["bq1"] * unit, units["b2"] * unit
                if emit:
                    # Q2's emitter and rx share the forced current: IE2 + VEB2(IE2) / Rx = I
                    low, high = 0.0, current
                    for _ in range(200):
                        ie2 = 0.5 * (low + high)
                        if ie2 + gx * model.junction_voltage(junction["q2"], temp, ie2) > current:
                            high = ie2
                        else:
                            low = ie2
                    ix = current - ie2
                    ib1 = model.base_current(beta["q1"], temp, current) - leak1
                    ib2 = model.base_current(beta["q2"], temp, ie2) - leak2
                    hold1 = hold2 = 0.0
                else:
                    # E1 and E2 held at 0 V through 1 kohm: rx and the emitter-base leakage reach the hold
                    ie2 = None
                    hold1 = emitter_leak * math.exp((temp - 27) / 20)
                    ib1, ib2, ix, hold2 = -leak1 - hold1, -leak2, 0.0, 0.0
                b2 = i3 = 0.0
                for _ in range(100):
                    total = current + ib1 + ib2 + ix - hold2
                    for _ in range(200):
                        eq3 = model.junction_voltage(junction["q3"], temp, i3 or 1e-6)
                        b1 = (total + eq3 / r4) / (g3 + 1 / r4)
                        i3, settled = (b1 - eq3) / r4, i3
                        if abs(i3 - settled) < 1e-17:
                            break
                    b2, settled = b1 + r1 * (current + ib2 + ix - hold2), b2
                    if emit or abs(b2 - settled) < 1e-13:
                        break
                    hold2 = (gx * b2 + hold1) / (1 + 1e3 * gx)
                bq1 = b1 + rb * ib1
                node = 1.2
                values = {"temp": temp, "rtop": b2 + r2 * current, "b2": b2, "b1": b1, "bq1": bq1, "eq3": eq3,
                          "e1": bq1 + model.junction_voltage(junction["q1"], temp, current) if emit else 1e3 * hold1,
                          "e2": b2 + model.junction_voltage(junction["q2"], temp, ie2) if emit else 1e3 * hold2,
                          "hold1": hold1, "hold2": hold2,
                          "bar_short": fitted.bar(model.BAR_SHORT_UM, temp) * 1e-6,
                          "bar_long": fitted.bar(model.BAR_LONG_UM, temp) * 1e-6, "node0": node}
                for stage in range(model.STAGES):
                    node -= parameters["ladder"][f"{'open' if emit else 'closed'}{stage}"][0] * 1e-6
                    values[f"node{stage + 1}"] = node
                for name, value in values.items():
                    run[name].append(value)
            runs.append((level, run))
    return off, on



def test_string_fit_takes_a_core_without_r3():
    parameters = fixture_terms()
    parameters["resistor"]["g3"] = [0.0, 0.0, 0.0]
    fitted, _ = model.fit_string(*synthetic_string(parameters), SIZES)
    assert abs(model.polynomial(fitted["resistor"]["g3"], 27)) < 1e-12
    assert model.polynomial(fitted["resistor"]["r4"], 27) == pytest.approx(R4, rel=1e-6)

def test_string_fit_recovers_its_terms():
    parameters = fixture_terms()
    fitted, residuals = model.fit_string(*synthetic_string(parameters), SIZES)
    assert model.polynomial(fitted["resistor"]["r1"], 80) == pytest.approx(R1, rel=1e-9)
    assert model.polynomial(fitted["resistor"]["g3"], -40) == pytest.approx(1 / (2 * R3), rel=1e-6)
    assert model.polynomial(fitted["resistor"]["rb"], 100) == pytest.approx(parameters["resistor"]["rb"][0], rel=1e-9)
    assert model.polynomial(fitted["ladder"]["open7"], 125) == pytest.approx(LSB * 128, rel=1e-9)
    for name in ("q1", "q2", "q3"):
        assert model.junction_voltage(fitted["junction"][name], 100, 1.2e-6) == pytest.approx(
            model.junction_voltage(parameters["junction"][name], 100, 1.2e-6), abs=1e-9)
    assert model.leakage(fitted["leakage"]["unit"], 125) == pytest.approx(
        model.leakage(parameters["leakage"]["unit"], 125), rel=1e-6)
    assert fitted["units"] == SIZES["units"]
    assert fitted["beta"]["q2"] == pytest.approx(parameters["beta"]["q2"], abs=1e-6)
    assert max(residuals[f"junction.{name}"] for name in ("q1", "q2", "q3")) < 1e-9


@pytest.mark.parametrize("emitter_leak", [0.0, 1e-10])
def test_string_fit_recovers_rx(emitter_leak):
    # the held emitters' own leakage must not be taken for rx's current
    fitted, residuals = model.fit_string(*synthetic_string(fixture_terms(), emitter_leak=emitter_leak), SIZES)
    for temp in (-40, 27, 125):
        assert 1 / model.polynomial(fitted["shunt"]["gx"], temp) == pytest.approx(
            1 / model.polynomial(SHUNT, temp), rel=1e-7)
    assert residuals["shunt.gx"] < 1e-7 / RX
    assert residuals["leakage.bq1"] < 1e-6


def test_string_fit_without_rx():
    parameters = fixture_terms()
    parameters["shunt"]["gx"] = [0.0] * 4
    fitted, residuals = model.fit_string(*synthetic_string(parameters), SIZES)
    assert fitted["shunt"]["gx"] == [0.0] * 4
    assert residuals["shunt.gx"] == 0.0
    assert model.polynomial(fitted["resistor"]["r1"], 27) == pytest.approx(R1, rel=1e-9)


@pytest.mark.parametrize("column, term", [("e2", "junction.q2"), ("e1", "junction.q1")])
def test_string_fit_refuses_a_displaced_point(column, term):
    # one point 1 mV off its neighbours, as a transient operating point left it
    off, on = synthetic_string(fixture_terms())
    index = on[1][1]["temp"].index(105.0)
    on[1][1][column][index] += 1e-3
    with pytest.raises(ValueError, match=rf"string fixture: the fit of {term} misses a point by 9\d\d\.\d uV at 105 C"):
        model.fit_string(off, on, SIZES)


def test_string_fit_takes_a_point_inside_its_bound():
    off, on = synthetic_string(fixture_terms())
    on[1][1]["e2"][on[1][1]["temp"].index(105.0)] += 20e-6
    _, residuals = model.fit_string(off, on, SIZES)
    assert 15e-6 < residuals["junction.q2"] < 40e-6
    assert residuals["junction.q2"].temp_c == 105.0


@pytest.mark.parametrize("shift, refused", [(2e-3, True), (2e-5, False)])
def test_shunt_bound(shift, refused):
    # a held E2 off by 2 mV at one level moves rx's conductance there by about 3%, and 20 uV by 3e-4 of that
    off, on = synthetic_string(fixture_terms())
    off[1][1]["e2"][off[1][1]["temp"].index(65.0)] += shift
    if refused:
        with pytest.raises(ValueError, match=r"string fixture: the fit of shunt\.gx misses a point by \d+\.\d ppm "
                                             r"of its value at 65 C"):
            model.fit_string(off, on, SIZES)
    else:
        _, residuals = model.fit_string(off, on, SIZES)
        assert 0 < residuals["shunt.gx"] < 1e-4 / RX
        assert residuals["shunt.gx"].temp_c == 65.0


@pytest.mark.parametrize("units_on_bq1, refused", [(18, True), (5, True), (10, False)])
def test_leakage_on_q1s_base_must_follow_the_count(units_on_bq1, refused):
    # the circuit leaks from units_on_bq1 units on Q1's base while the netlist counts 9
    off, on = synthetic_string(fixture_terms(), units={"bq1": units_on_bq1, "b2": 32})
    if refused:
        miss = abs(math.log(units_on_bq1 / 9))
        with pytest.raises(ValueError, match=rf"the fit of leakage\.bq1 misses a point by {miss:.3f} ln at"):
            model.fit_string(off, on, SIZES)
    else:
        _, residuals = model.fit_string(off, on, SIZES)
        assert residuals["leakage.bq1"] == pytest.approx(math.log(10 / 9), rel=1e-3)


def test_loop_fit_refuses_a_displaced_offset():
    runs, current = synthetic_loop(0.987, 1.2e-3, 4e-6, 2e-4)
    index = runs[0]["temp"].index(65.0)
    for run in runs:
        run["e1"][index] += 1e-3
    with pytest.raises(ValueError, match=r"loop fixture: the fit of amplifier\.offset_v misses a point by .* at 65 C"):
        model.fit_loop(hand_set(), runs, current)


@pytest.mark.parametrize("first, second", [(80e-6, 200e-6), (200e-6, 80e-6)])
def test_refusal_names_the_worst_term(first, second):
    parameters = hand_set()
    residuals = {"junction.q1": model.Residual(first, -40.0), "junction.q2": model.Residual(second, 125.0)}
    worst = "junction.q1 misses a point by 200.0 uV at -40 C" if first > second else \
        "junction.q2 misses a point by 200.0 uV at 125 C"
    with pytest.raises(ValueError, match=rf"{worst}.*\(1 more terms"):
        model.check_residuals(parameters, residuals, "string fixture")


def test_relative_bound_scales_with_the_term():
    # 1e-4 of R1 (54 kohm) is 5.4 ohm
    parameters = hand_set()
    model.check_residuals(parameters, {"resistor.r1": model.Residual(5.0, 27.0)}, "string fixture")
    with pytest.raises(ValueError, match="resistor.r1"):
        model.check_residuals(parameters, {"resistor.r1": model.Residual(6.0, 27.0)}, "string fixture")


@pytest.mark.parametrize("residuals", [{"curvature.q3": model.Residual(1e-6, 27.0)}, {"noise.q1": 0.0},
                                       {"junction.q1": float("nan")}, {"ladder.open7": math.inf}])
def test_unbounded_or_garbled_residual_fails(residuals):
    with pytest.raises(ValueError):
        model.check_residuals(hand_set(), residuals, "string fixture")


def test_model_bench_exits_with_the_refusal(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))

    def refused(env, folder):
        off, on = synthetic_string(fixture_terms())
        on[1][1]["e2"][7] += 1e-3
        return model.fit_string(off, on, SIZES)

    monkeypatch.setattr(blocks, "fit", refused)
    with pytest.raises(SystemExit) as stop:
        runpy.run_path(str(ROOT / "benches" / "model.py"), run_name="__main__")
    assert stop.value.code == 1
    printed = capsys.readouterr()
    assert "model bench: string fixture: the fit of junction.q2 misses a point" in printed.err
    assert "at -5 C" in printed.err
    assert "err_mv" not in printed.out


def test_offset_for_reading_inverts_the_model():
    fitted = model.Model(hand_set())
    offset = model.offset_for_reading(fitted, 1.25)
    assert fitted.vref(27, 128, offset) == pytest.approx(1.25, abs=1e-9)


# inputs that must fail

def test_least_squares_rejects():
    with pytest.raises(ValueError):
        model.least_squares([[1.0, 2.0]], [1.0])
    with pytest.raises(ValueError):
        model.least_squares([[1.0, 2.0], [2.0, 4.0], [3.0, 6.0]], [1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        model.least_squares([[1.0], [float("nan")]], [1.0, 2.0])
    with pytest.raises(ValueError):
        model.least_squares([], [])


@pytest.fixture
def saved(tmp_path):
    path = tmp_path / "parameters.json"
    model.save_parameters(hand_set(), path)
    return path


def test_saved_parameters_round_trip(saved):
    assert model.Model(model.load_parameters(saved)).vref(27, 128) == pytest.approx(closed_form(27, 128), abs=1e-9)


def garble(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


@pytest.mark.parametrize("change", [
    lambda data: data.pop("junction"),
    lambda data: data["resistor"].pop("r1"),
    lambda data: data["ladder"]["open7"].pop(),
    lambda data: data["mirror"].__setitem__("e1", "1.0"),
    lambda data: data["amplifier"].__setitem__("offset_v", [0.0, 0.0, 0.0, None]),
    lambda data: data["beta"].__setitem__("q1", [True, 0, 0, 0, 0]),
    lambda data: data.pop("shunt"),
    lambda data: data["units"].pop("bq1"),
    lambda data: data["units"].__setitem__("b2", 32.5),
])
def test_load_rejects_wrong_terms(saved, change):
    garble(saved, change)
    with pytest.raises(ValueError):
        model.load_parameters(saved)


@pytest.mark.parametrize("text", ["", "  \n", "{", "junction = 1", "[1, 2]", '{"junction": NaN}'])
def test_load_rejects_garbled(tmp_path, text):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        model.load_parameters(path)


def test_load_rejects_nan_coefficient(saved):
    saved.write_text(saved.read_text().replace("350000.0", "NaN", 1))
    with pytest.raises(ValueError):
        model.load_parameters(saved)


def test_load_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError):
        model.load_parameters(tmp_path / "absent.json")


def test_fit_string_rejects_missing_column():
    run = {name: [0.5, 0.6] for name in model.STRING_COLUMNS if name != "eq3"}
    run["temp"] = [0.0, 5.0]
    with pytest.raises(ValueError):
        model.fit_string([(0.75, run), (1.0, run)], [(1.0, run)], SIZES)


def test_fit_loop_rejects_one_run():
    runs, current = synthetic_loop(1.0, 1e-3, 0.0, 0.0)
    with pytest.raises(ValueError):
        model.fit_loop(hand_set(), runs[:1], current)


def test_unreachable_reading_fails():
    with pytest.raises(ValueError):
        model.offset_for_reading(model.Model(hand_set()), 2.0)


@pytest.mark.parametrize("write", [None, "", "{garbled"])
def test_cli_fails_cleanly(tmp_path, write):
    path = tmp_path / "parameters.json"
    if write is not None:
        path.write_text(write)
    done = subprocess.run([sys.executable, "-m", "storb.model", "map", str(path), "--out", str(tmp_path / "map.csv"),
                           "--summary", str(tmp_path / "summary.md")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "storb.model:" in done.stderr
    assert not (tmp_path / "map.csv").exists()


def test_cli_map_writes_every_code(tmp_path, saved):
    out = tmp_path / "map.csv"
    done = subprocess.run([sys.executable, "-m", "storb.model", "map", str(saved), "--out", str(out),
                           "--summary", str(tmp_path / "summary.md")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = out.read_text().splitlines()
    assert len(lines) == 1 + model.CODES
    header = lines[0].split(",")
    row = lines[129].split(",")
    assert row[0] == "128"
    assert float(row[header.index("vref_27c_v")]) == pytest.approx(closed_form(27, 128), abs=2e-6)


# sizes read from the core's netlist

CASES = ROOT / "tests" / "cases"


def test_sizes_of_the_schematic_core():
    sizes = blocks.core_sizes(ROOT / "cells" / "storb_core.spice")
    assert sizes["rb_um"] == [27.5, 27.5, 27.5, 13.0]
    assert sizes["r1_um"] == [27.5] * 4
    assert sizes["units"] == {"bq1": 4, "b2": 32}


def test_sizes_of_an_extracted_core():
    # anonymous inner nodes, a bar split over two card lines, dummies on vss and wire capacitance
    sizes = blocks.core_sizes(CASES / "core_extracted.spice")
    assert sizes["rb_um"] == [27.5, 13.0]
    assert sizes["r1_um"] == [27.5] * 4
    assert sizes["units"] == {"bq1": 3, "b2": 4}


@pytest.mark.parametrize("change, message", [
    # a second RB in parallel
    (lambda text: text.replace(".ends", "X30 b1 bq1 vss sky130_fd_pr__res_high_po_0p69 l=40\n.ends"), "2 chains"),
    # RB's inner node tapped by a device
    (lambda text: text.replace(".ends", "X30 vss net_7_3_2_5 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40\n.ends"), "0 chains"),
    # RB cut open
    (lambda text: text.replace("X8 bq1 net_7_3_2_5", "X8 bq1 net_8_0_0_0"), "0 chains"),
    (lambda text: text.replace("net_4_1_2_5 vss sky130_fd_pr__res_high_po_0p69 l=27.5\nX5",
                               "net_4_1_2_5 vss sky130_fd_pr__res_high_po_1p41 l=27.5\nX5"), "X4 between b2 and b1"),
    (lambda text: text.replace("\n+ l=13", ""), "X8 between b1 and bq1"),
    (lambda text: text.replace("l=330\nX12", "l=330 m=2\nX12"), "not a plain device card"),
    (lambda text: text.replace(" b2 e2 sky130_fd_pr__pnp", " b9 e2 sky130_fd_pr__pnp"), "base on b2"),
    (lambda text: text.replace(".subckt storb_core", ".subckt storb_core_old"), "no complete subcircuit"),
    (lambda text: text + text, "defined twice"),
])
def test_sizes_refuse_a_netlist_they_cannot_read(tmp_path, change, message):
    path = tmp_path / "core.spice"
    path.write_text(change((CASES / "core_extracted.spice").read_text()))
    with pytest.raises(ValueError, match=message):
        blocks.core_sizes(path)


@pytest.mark.parametrize("path", [CASES / "core_garbled.spice", CASES / "absent.spice"])
def test_sizes_refuse_a_garbled_or_missing_netlist(path):
    with pytest.raises(ValueError):
        blocks.core_sizes(path)


@pytest.mark.parametrize("sizes", [
    {"rb_um": [], "r1_um": [27.5], "units": {"bq1": 9, "b2": 32}},
    {"rb_um": [27.5, -1.0], "r1_um": [27.5], "units": {"bq1": 9, "b2": 32}},
    {"rb_um": [27.5], "r1_um": [float("nan")], "units": {"bq1": 9, "b2": 32}},
    {"rb_um": [27.5], "r1_um": [27.5], "units": {"bq1": 9}},
    {"rb_um": [27.5], "r1_um": [27.5], "units": {"bq1": 9.0, "b2": 32}},
    {"rb_um": [27.5], "r1_um": [27.5], "units": {"bq1": True, "b2": 32}},
])
def test_fit_string_refuses_bad_sizes(sizes):
    with pytest.raises(ValueError, match="core sizes"):
        model.fit_string(*synthetic_string(fixture_terms()), sizes)
