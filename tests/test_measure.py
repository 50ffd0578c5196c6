import math
from pathlib import Path

import numpy as np
import pytest

from storb.measure import (box_tc_ppm, from_start, input_offset, largest_difference, loop_margins, psrr_db,
                           saturation_margin, settling_time, spread, tian_loop_gain, window_average, worst, zero_tc)
from storb.vectors import read_wrdata


# box method

def parabola(curvature):
    # V = V0 - a (T - 27)^2 on whole degrees from -40 to 125, so the peak is sampled
    temps = list(range(-40, 126))
    volts = [1.2 - curvature * (temp - 27) ** 2 for temp in temps]
    return temps, volts


def test_box_parabola_closed_form():
    curvature = 1e-6
    temps, volts = parabola(curvature)

    def squares(n):
        return n * (n + 1) * (2 * n + 1) / 6

    mean = 1.2 - curvature * (squares(67) + squares(98)) / 166
    box = curvature * 98**2
    expected = box / (mean * 165) * 1e6
    assert expected == pytest.approx(48.61, abs=0.01)
    assert box_tc_ppm(temps, volts) == pytest.approx(expected, rel=1e-9)
    assert box_tc_ppm(temps[::-1], volts[::-1]) == pytest.approx(expected, rel=1e-9)


def test_box_upturned_parabola_is_positive():
    temps, volts = parabola(-1e-6)
    assert box_tc_ppm(temps, volts) > 0


@pytest.mark.parametrize(
    "temps, volts",
    [
        ([], []),
        ([-40, 125], [1.2]),
        ([-40, 27, 125], [1.2, math.nan, 1.2]),
        ([-40, math.inf], [1.2, 1.2]),
        ([27, 27], [1.2, 1.201]),
        ([-40, 125], [1.2, "1.2"]),
    ],
)
def test_box_rejects_bad_input(temps, volts):
    with pytest.raises(ValueError):
        box_tc_ppm(temps, volts)


# worst case

@pytest.mark.parametrize("order", [1, -1])
def test_worst_both_orders(order):
    items = [("tt", 0.4), ("ss_cold", -1.5), ("ff_hot", 2.5)]
    values = dict(items[::order])
    assert worst(values, "max") == ("ff_hot", 2.5)
    assert worst(values, "min") == ("ss_cold", -1.5)


@pytest.mark.parametrize(
    "values, limit",
    [({}, "max"), ({"tt": 1.0}, "mean"), ({"tt": 1.0}, "MAX"), ({"tt": math.nan}, "min"), ({"tt": None}, "max")],
)
def test_worst_rejects_bad_input(values, limit):
    with pytest.raises(ValueError):
        worst(values, limit)


# supply rejection

H0 = 1e-3
POLE_HZ = 1e3


def one_pole(freq):
    return H0 / (1 + 1j * freq / POLE_HZ)


def one_pole_psrr(freq):
    return -20 * math.log10(H0) + 10 * math.log10(1 + (freq / POLE_HZ) ** 2)


# three points a decade from 1.7 Hz put 10 Hz and 100 kHz between grid points
GRID = [1.7 * 10 ** (index / 3) for index in range(19)]


@pytest.mark.parametrize("at_hz, expected_db", [(10.0, 60.0), (1e5, 100.0)])
def test_psrr_one_pole_between_points(at_hz, expected_db):
    assert min(abs(math.log10(at_hz / freq)) for freq in GRID) > 0.05
    transfer = [one_pole(freq) for freq in GRID]
    assert one_pole_psrr(at_hz) == pytest.approx(expected_db, abs=0.01)
    assert psrr_db(GRID, transfer, at_hz) == pytest.approx(one_pole_psrr(at_hz), abs=0.05)
    magnitudes = [abs(gain) for gain in transfer]
    assert psrr_db(GRID, magnitudes, at_hz) == pytest.approx(one_pole_psrr(at_hz), abs=0.05)


def test_psrr_at_grid_point_and_edges():
    transfer = [one_pole(freq) for freq in GRID]
    assert psrr_db(GRID, transfer, GRID[7]) == pytest.approx(one_pole_psrr(GRID[7]), abs=1e-9)
    assert psrr_db(GRID, transfer, GRID[0]) == pytest.approx(one_pole_psrr(GRID[0]), abs=1e-9)
    assert psrr_db(GRID, transfer, GRID[-1]) == pytest.approx(one_pole_psrr(GRID[-1]), abs=1e-9)


@pytest.mark.parametrize(
    "freqs, transfer, at_hz",
    [
        ([], [], 10.0),
        ([1.0, 100.0], [1e-3], 10.0),
        ([1.0, 100.0], [1e-3, 1e-3], 0.5),
        ([1.0, 100.0], [1e-3, 1e-3], 200.0),
        ([100.0, 1.0], [1e-3, 1e-3], 10.0),
        ([1.0, 1.0, 100.0], [1e-3, 1e-3, 1e-3], 10.0),
        ([0.0, 100.0], [1e-3, 1e-3], 10.0),
        ([1.0, 100.0], [1e-3, complex(math.nan, 0)], 10.0),
        ([1.0, 100.0], [1e-3, 0.0], 10.0),
        ([1.0, math.inf], [1e-3, 1e-3], 10.0),
        ([1.0, 100.0], [1e-3, 1e-3], math.nan),
    ],
)
def test_psrr_rejects_bad_input(freqs, transfer, at_hz):
    with pytest.raises(ValueError):
        psrr_db(freqs, transfer, at_hz)


def test_psrr_from_wrdata_case():
    found = read_wrdata(Path(__file__).resolve().parent / "cases" / "wrdata_onepole.txt")
    assert psrr_db(found["frequency"], found["v(out)"], 1e3) == pytest.approx(60 + 10 * math.log10(2), abs=1e-6)


def test_psrr_swapped_sign_is_caught():
    transfer = [1 / one_pole(freq) * H0**2 for freq in GRID]
    assert psrr_db(GRID, transfer, 10.0) == pytest.approx(60.0, abs=0.05)
    assert psrr_db(GRID, transfer, 1e5) == pytest.approx(20.0, abs=0.05)


# spread

@pytest.mark.parametrize("order", [1, -1])
def test_spread_both_orders(order):
    items = [(0, 78.3), (128, 77.8), (255, 85.3)]
    assert spread(dict(items[::order])) == pytest.approx(7.5)
    assert spread([value for _, value in items][::order]) == pytest.approx(7.5)


@pytest.mark.parametrize("values", [{}, {0: 1.0}, {0: 1.0, 128: math.nan}, [1.0, None]])
def test_spread_rejects_bad_input(values):
    with pytest.raises(ValueError):
        spread(values)


# waveforms

def ramp():
    time = np.linspace(0, 10e-6, 1001)
    return time, 1.2 * time / 10e-6


def test_window_average_of_a_ramp():
    time, values = ramp()
    assert window_average(time, values, 5e-6, 10e-6) == pytest.approx(0.9, rel=1e-12)
    # edges between samples are interpolated
    assert window_average(time, values, 5.0005e-6, 9.9995e-6) == pytest.approx(0.9, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(5e-6, 11e-6), (-1e-6, 5e-6), (6e-6, 5e-6)])
def test_window_average_rejects_window_outside(start, stop):
    time, values = ramp()
    with pytest.raises(ValueError):
        window_average(time, values, start, stop)


@pytest.mark.parametrize("time, values", [([0, 1, 1, 2], [1, 1, 1, 1]), ([0, 1, 2], [1, math.nan, 1]), ([0, 1], [1])])
def test_waveform_rejects_bad_input(time, values):
    with pytest.raises(ValueError):
        window_average(time, values, 0, 1)


def test_from_start():
    time, values = ramp()
    kept = from_start(time, values, 5e-6)
    assert kept.min() == pytest.approx(0.6) and kept.max() == pytest.approx(1.2)
    with pytest.raises(ValueError):
        from_start(time, values, 11e-6)


# 1% settling

TAU = 1e-6
STEP = 1e-9


def exponential(start, final=1.2, dip=0.5):
    """VREF that falls by dip at start and recovers with one time constant; 1% is crossed at tau ln(dip / 1%)."""
    time = np.arange(0, 30e-6 + STEP / 2, STEP)
    values = np.where(time < start, final, final * (1 - dip * np.exp(-(time - start) / TAU)))
    return time, values


@pytest.mark.parametrize("start", [2e-6, 11e-6])
def test_settling_of_an_exponential(start):
    time, values = exponential(start)
    expected = TAU * math.log(0.5 / 0.01)
    assert settling_time(time, values, 1.2, start) == pytest.approx(expected, abs=2 * STEP)


def test_settling_counts_from_start_not_from_zero():
    time, values = exponential(5e-6)
    assert settling_time(time, values, 1.2, 5e-6) == pytest.approx(TAU * math.log(50), abs=2 * STEP)
    assert settling_time(time, values, 1.2, 0) == pytest.approx(5e-6 + TAU * math.log(50), abs=2 * STEP)


def test_settling_band_is_a_percent_of_final():
    time, values = exponential(2e-6)
    assert settling_time(time, values, 1.2, 2e-6, band=0.1) == pytest.approx(TAU * math.log(5), abs=2 * STEP)


def test_never_leaves_the_band_after_start():
    time, values = exponential(2e-6, dip=0.005)
    assert settling_time(time, values, 1.2, 2e-6) == 0.0


def test_settles_before_start():
    time, values = exponential(2e-6)
    assert settling_time(time, values, 1.2, 20e-6) == 0.0


def test_settling_never_settles():
    time = np.linspace(0, 10e-6, 101)
    values = np.where(np.arange(101) % 2, 1.0, 1.2)
    assert settling_time(time, values, 1.2, 1e-6) == pytest.approx(time[-2] - 1e-6)


@pytest.mark.parametrize("final, start", [(0.0, 1e-6), (math.nan, 1e-6), (1.2, 31e-6), (1.2, -1e-6)])
def test_settling_rejects_bad_input(final, start):
    time, values = exponential(2e-6)
    with pytest.raises(ValueError):
        settling_time(time, values, final, start)


# Tian's loop gain on a network solved here: a probe (voltage source from the load node y to the
# driver node x, current source into y) in a loop of two transconductors, with T = gm1 Zz gm2 (Zx || Zy)

FREQS = np.logspace(1, 8, 281)


def network(freq, stages):
    s = 2j * math.pi * freq
    gm1, gm2 = 1e-4, 2e-5
    y_x, y_y, y_z = 1 / 2e6 + s * 1e-12, 1 / 5e5 + s * 2e-12, 1 / 1e6 + s * 0.5e-12
    if stages == 1:
        expected = gm1 / (y_x + y_y)
    else:
        expected = gm1 / y_z * gm2 / (y_x + y_y)

    def solve(vt, it):
        # unknowns vy, vx, vz, probe current (into its positive node y)
        a = np.zeros((4, 4), dtype=complex)
        b = np.zeros(4, dtype=complex)
        a[0, 0], a[0, 3], b[0] = y_y, 1, it
        a[1, 1], a[1, 3] = y_x, -1
        if stages == 1:
            a[1, 0] += gm1
            a[2, 2] = 1
        else:
            a[2, 2], a[2, 0] = y_z, gm1
            a[1, 2] -= gm2
        a[3, 0], a[3, 1], b[3] = 1, -1, vt
        vy, _, _, current = np.linalg.solve(a, b)
        return vy, current

    return solve(1, 0), solve(0, 1), expected


@pytest.mark.parametrize("stages", [1, 2])
def test_tian_against_closed_form(stages):
    runs = [network(freq, stages) for freq in FREQS]
    gain = tian_loop_gain([run[0][0] for run in runs], [run[0][1] for run in runs],
                          [run[1][0] for run in runs], [run[1][1] for run in runs])
    expected = np.array([run[2] for run in runs])
    assert expected[0].real > 10
    assert np.allclose(gain, expected, rtol=1e-9)


def test_tian_rejects_unequal_or_bad_vectors():
    with pytest.raises(ValueError):
        tian_loop_gain([1, 2], [1, 2], [1, 2], [1])
    with pytest.raises(ValueError):
        tian_loop_gain([1, math.nan], [1, 2], [1, 2], [1, 2])


# margins

def poles(gain, *pole_hz, delay_s=0.0):
    loop = gain * np.exp(-2j * math.pi * FREQS * delay_s)
    for pole in pole_hz:
        loop = loop / (1 + 1j * FREQS / pole)
    return loop


def test_one_pole_margins():
    # |T| = 1 at f = p sqrt(A^2 - 1), phase -atan(sqrt(A^2 - 1))
    found = loop_margins(FREQS, poles(100.0, 1e3))
    assert found.crossings == 1
    assert found.pm_deg == pytest.approx(180 - math.degrees(math.atan(math.sqrt(100**2 - 1))), abs=0.05)
    # no crossing of 180 degrees: the largest gain, negated
    assert found.gm_db == pytest.approx(-40.0, abs=0.01)
    assert found.peak_db == pytest.approx(40.0, abs=0.01)


def test_two_pole_margins():
    # equal poles: |T| = 1 at f = p sqrt(A - 1), phase -2 atan(sqrt(A - 1))
    found = loop_margins(FREQS, poles(100.0, 1e4, 1e4))
    assert found.pm_deg == pytest.approx(180 - 2 * math.degrees(math.atan(math.sqrt(99))), abs=0.05)
    assert found.pm_deg == pytest.approx(11.48, abs=0.05)
    assert found.gm_db == pytest.approx(-40.0, abs=0.01)


def test_three_pole_gain_margin():
    # three equal poles reach -180 degrees at p sqrt(3), where |T| = A / 8
    found = loop_margins(FREQS, poles(4.0, 1e5, 1e5, 1e5))
    # the crossing is interpolated between points 40 a decade apart
    assert found.gm_db == pytest.approx(20 * math.log10(8 / 4), abs=0.1)
    assert found.pm_deg > 0
    unstable = loop_margins(FREQS, poles(16.0, 1e5, 1e5, 1e5))
    assert unstable.gm_db == pytest.approx(20 * math.log10(8 / 16), abs=0.1)


def test_delay_moves_only_the_phase():
    # a pure delay after one pole: the crossing stays at p sqrt(A^2 - 1), its phase drops by 360 f tau
    crossing = 1e3 * math.sqrt(100**2 - 1)
    found = loop_margins(FREQS, poles(100.0, 1e3, delay_s=1e-6))
    expected = 180 - math.degrees(math.atan(math.sqrt(100**2 - 1))) - 360 * crossing * 1e-6
    assert found.pm_deg == pytest.approx(expected, abs=0.1)


def test_modulus_margin_of_a_low_gain_loop():
    # a gain of 0.5 behind a delay that reaches 180 degrees at 1 MHz: no 0 dB crossing, so the phase
    # margin is 180, and min |1 + T| = 0.5 gives 2 asin(0.25) and a peak of 1/|1 + T| of 6.02 dB
    found = loop_margins(FREQS, poles(0.5, delay_s=0.5e-6))
    assert found.crossings == 0 and found.pm_deg == 180
    assert found.modulus_deg == pytest.approx(28.955, abs=0.001)
    assert found.peaking_db == pytest.approx(6.0206, abs=0.0001)
    assert found.peak_db == pytest.approx(-6.0206, abs=0.0001)
    assert found.gm_db == pytest.approx(6.0206, abs=0.01)


def test_margins_reject_bad_loop():
    with pytest.raises(ValueError):
        loop_margins(FREQS, poles(10.0, 1e3)[:-1])
    with pytest.raises(ValueError):
        loop_margins(FREQS[::-1], poles(10.0, 1e3))
    with pytest.raises(ValueError):
        loop_margins(FREQS, np.zeros(len(FREQS)))


# zero-TC voltage and trimmed box

TEMPS = np.arange(-40, 126, 1.0)


def family(curvature=0.0):
    """VREF at the lowest and highest code: A + B (T - 42) - c (T - 42)^2 with A, B linear in the code,
    A from 1.15 to 1.27 V and B from -0.2 to +0.3 mV/C, so the slope is zero at alpha 0.4 (A 1.198 V)."""
    def sweep(a, b):
        return a + b * (TEMPS - 42) - curvature * (TEMPS - 42) ** 2
    return sweep(1.15, -2e-4), sweep(1.27, 3e-4)


def test_zero_tc_linear():
    low, high = family()
    v0, box = zero_tc(TEMPS, low, high)
    assert v0 == pytest.approx(1.198 + 0.0 * -15, abs=1e-12)
    # trimmed to 1.200 V at 27 C: 1.153 + 0.1125 alpha = 1.2, slope -2e-4 + 5e-4 alpha
    alpha = 0.047 / 0.1125
    assert box == pytest.approx(abs(-2e-4 + 5e-4 * alpha) * 165, rel=1e-9)


def test_zero_tc_curved():
    low, high = family(curvature=2e-6)
    v0, _ = zero_tc(TEMPS, low, high)
    assert v0 == pytest.approx(1.198 - 2e-6 * 15**2, abs=1e-12)


def test_zero_tc_swapped_codes_agree():
    low, high = family(curvature=2e-6)
    assert zero_tc(TEMPS, high, low) == pytest.approx(zero_tc(TEMPS, low, high), abs=1e-12)


def test_zero_tc_rejects_bad_sweeps():
    low, high = family()
    with pytest.raises(ValueError):
        zero_tc(TEMPS[::2], low[::2], high[::2])
    with pytest.raises(ValueError):
        zero_tc(TEMPS, low, low)
    with pytest.raises(ValueError):
        zero_tc(TEMPS, low, high[:-1])


# saturation margin

@pytest.mark.parametrize("order", [1, -1])
def test_saturation_margin_least_of_sweep(order):
    vds = np.array([-0.60, -0.55, -0.70])[::order]
    vdsat = np.array([-0.10, -0.12, -0.08])[::order]
    assert saturation_margin(vds, vdsat) == pytest.approx(0.43)


def test_saturation_margin_rejects_bad_input():
    with pytest.raises(ValueError):
        saturation_margin([0.5, 0.6], [0.1])
    with pytest.raises(ValueError):
        saturation_margin([0.5, math.nan], [0.1, 0.1])


# largest difference of two curves

@pytest.mark.parametrize("ours, theirs, expected", [
    ({-40: 1.2010, 27: 1.2000, 125: 1.1990}, {-40: 1.2000, 27: 1.2000, 125: 1.2000}, (-40, 1.0e-3)),
    ({-40: 1.1990, 27: 1.2000, 125: 1.2010}, {-40: 1.2000, 27: 1.2000, 125: 1.2000}, (125, 1.0e-3)),
    ({-40: 1.2002, 27: 1.2000, 125: 1.1985}, {-40: 1.2000, 27: 1.2000, 125: 1.2000}, (125, -1.5e-3)),
    ({-40: 1.1985, 27: 1.2000, 125: 1.2002}, {-40: 1.2000, 27: 1.2000, 125: 1.2000}, (-40, -1.5e-3)),
])
def test_largest_difference_keeps_sign_and_point(ours, theirs, expected):
    point, difference = largest_difference(ours, theirs)
    assert point == expected[0]
    assert difference == pytest.approx(expected[1], abs=1e-12)


@pytest.mark.parametrize("ours, theirs", [
    ({}, {27: 1.2}),
    ({27: 1.2}, {}),
    ({27: 1.2, 125: 1.19}, {27: 1.2}),
    ({27: 1.2}, {27: float("nan")}),
    ({27: "1.2"}, {27: 1.2}),
    ({27: 1.2}, {27: None}),
    ([1.2], [1.2]),
])
def test_largest_difference_rejects(ours, theirs):
    with pytest.raises(ValueError):
        largest_difference(ours, theirs)


# input offset of the amplifier

def inputs(offset_mv):
    """e1 and e2 over temperature around a common level that moves, with e1 - e2 = offset_mv(T)."""
    common = 1.1 - 2e-3 * (TEMPS - 27)
    offset = np.array([offset_mv(temp) for temp in TEMPS]) * 1e-3
    return common + offset / 2, common - offset / 2


def test_input_offset_of_a_ramp():
    # 0.9 mV at 27 C, falling 10 uV/C: -0.08 mV at 125 C and 1.57 mV at -40 C
    e1, e2 = inputs(lambda temp: 0.9 - 0.01 * (temp - 27))
    found = input_offset(TEMPS, e1, e2)
    assert found.at_v == pytest.approx(0.9e-3, abs=1e-12)
    assert found.worst_v == pytest.approx(1.57e-3, abs=1e-12)
    assert found.worst_c == -40
    swapped = input_offset(TEMPS, e2, e1)
    assert swapped.at_v == pytest.approx(-0.9e-3, abs=1e-12) and swapped.worst_v == pytest.approx(-1.57e-3, abs=1e-12)


@pytest.mark.parametrize("cold_mv, hot_mv, worst_mv, worst_c", [
    (1.2, -1.8, -1.8, 125),
    (-1.8, 1.2, -1.8, -40),
    (-1.2, 1.8, 1.8, 125),
    (1.8, -1.2, 1.8, -40),
])
def test_input_offset_worst_is_the_largest_size_in_either_order(cold_mv, hot_mv, worst_mv, worst_c):
    found = input_offset(TEMPS, *inputs(lambda temp: cold_mv if temp == -40 else hot_mv if temp == 125 else 0.3))
    assert found.worst_v == pytest.approx(worst_mv * 1e-3, abs=1e-12) and found.worst_c == worst_c
    assert found.at_v == pytest.approx(0.3e-3, abs=1e-12)


@pytest.mark.parametrize("temps, first, second", [
    (TEMPS, inputs(lambda temp: 0.5)[0], inputs(lambda temp: 0.5)[1][:-1]),
    (TEMPS, inputs(lambda temp: 0.5)[0], []),
    (TEMPS, np.where(TEMPS == 60, np.nan, 1.1), np.full(len(TEMPS), 1.1)),
    (TEMPS, ["1.1"] * 165 + ["e1"], np.full(len(TEMPS), 1.1)),
    (TEMPS, None, np.full(len(TEMPS), 1.1)),
    (TEMPS[TEMPS != 27], np.full(165, 1.1), np.full(165, 1.1)),
    ([27.0], [1.1], [1.1]),
    (TEMPS[::-1], np.full(166, 1.1), np.full(166, 1.1)),
])
def test_input_offset_rejects_bad_input(temps, first, second):
    with pytest.raises(ValueError):
        input_offset(temps, first, second)
