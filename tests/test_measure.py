import cmath
import math
from pathlib import Path

import pytest

from storb.measure import box_tc_ppm, psrr_db, read_table, worst

CASES = Path(__file__).resolve().parent / "cases"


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


# wrdata files

def test_read_table_one_pole():
    freqs, real, imaginary = read_table(CASES / "wrdata_onepole.txt")
    assert freqs == [1.0, 10.0, 100.0, 1000.0, 10000.0]
    assert real[3] == 5e-4 and imaginary[3] == -5e-4
    transfer = [complex(re, im) for re, im in zip(real, imaginary)]
    assert psrr_db(freqs, transfer, 1e3) == pytest.approx(60 + 10 * math.log10(2), abs=1e-6)
    assert cmath.isclose(transfer[1], one_pole(10.0), rel_tol=1e-8)


@pytest.mark.parametrize(
    "name",
    [
        "wrdata_nan.txt",
        "wrdata_inf.txt",
        "wrdata_header.txt",
        "wrdata_ragged.txt",
        "wrdata_comma.txt",
        "wrdata_empty.txt",
        "wrdata_absent.txt",
    ],
)
def test_read_table_rejects_bad_file(name):
    with pytest.raises(ValueError):
        read_table(CASES / name)
