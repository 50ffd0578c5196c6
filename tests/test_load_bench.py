import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def bench():
    spec = importlib.util.spec_from_file_location("load_bench", ROOT / "benches" / "load.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def level_at(points, time_s):
    times = [time for time, _ in points]
    index = max(i for i, time in enumerate(times) if time <= time_s)
    return points[index][1]


@pytest.mark.parametrize("code", [180, 0b01011010, 1, 128, 255, 0])
def test_sdi_is_most_significant_bit_first_at_each_rising_clock(code):
    load = bench()
    drive = load.stimulus(code)
    sampled = 0
    for index in range(8):
        rise = (load.BIT_START_US + index * load.BIT_US) * 1e-6
        assert level_at(drive["clk"], rise - 1e-9) == "0"
        assert level_at(drive["clk"], rise + 2 * load.EDGE_NS * 1e-9) == "{vddd}"
        sampled = (sampled << 1) | (level_at(drive["sdi"], rise) == "{vddd}")
    assert sampled == code


def test_latch_follows_the_last_bit_and_reset_falls_from_high():
    load = bench()
    drive = load.stimulus(180)
    last_rise = (load.BIT_START_US + 7 * load.BIT_US) * 1e-6
    assert level_at(drive["latch"], last_rise + load.BIT_US * 1e-6) == "0"
    assert level_at(drive["latch"], (load.LATCH_US + 0.5) * 1e-6) == "{vddd}"
    assert level_at(drive["rst_n"], 0.0) == "{vddd}"
    assert level_at(drive["rst_n"], 2e-6) == "0"
    assert load.BEFORE_US[1] <= load.BIT_START_US - load.BIT_US / 2 and load.AFTER_US[0] > load.LATCH_US + 40


def pins(code, vddd=1.8, points=5):
    return {f"q{bit}": np.full(points, vddd if code >> bit & 1 else 0.0) for bit in range(8)}


@pytest.mark.parametrize("code", [0, 1, 128, 180, 255])
def test_latched_code_reads_every_pin(code):
    assert bench().latched_code(pins(code), 1.8) == code


def test_latched_code_rejects_a_pin_between_levels_or_moving():
    load = bench()
    middle = pins(180)
    middle["q3"][2] = 0.9
    with pytest.raises(load.spice.SimulationError):
        load.latched_code(middle, 1.8)
    moving = pins(180)
    moving["q0"][3] = 1.8
    with pytest.raises(load.spice.SimulationError):
        load.latched_code(moving, 1.8)


def test_window_needs_points():
    load = bench()
    time = np.linspace(0, 100e-6, 101)
    wave = {"vref": time * 0}
    assert len(load.window(time, wave, (10.0, 20.0))["vref"]) == 11
    with pytest.raises(load.spice.SimulationError):
        load.window(time, wave, (10.2, 10.8))


def test_missing_wave_fails(tmp_path):
    load = bench()
    with pytest.raises(ValueError):
        load.vectors.read_wrdata(tmp_path / "load_wave.txt", list(load.WAVE.values()))


@pytest.mark.parametrize("errors, expected_mv", [
    ({"before": 22e-6, "after": -3.4e-6}, 0.022),
    ({"before": -3.4e-6, "after": 22e-6}, 0.022),
    ({"before": 3.4e-6, "after": -0.27e-3}, 0.27),
    ({"before": -0.27e-3, "after": 3.4e-6}, 0.27),
])
def test_agreement_is_the_largest_size_in_mv(errors, expected_mv):
    assert bench().agreement_mv(errors) == pytest.approx(expected_mv, rel=1e-12)


@pytest.mark.parametrize("errors", [
    {"before": 0.0, "after": 0.0},
    {"before": 22e-6, "after": 0.0},
    {},
    {"before": float("nan"), "after": 1e-6},
    {"before": "0.02", "after": 1e-6},
    None,
])
def test_agreement_rejects_exact_missing_or_garbled_errors(errors):
    with pytest.raises(ValueError):
        bench().agreement_mv(errors)
