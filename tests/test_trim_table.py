import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("trim_table", ROOT / "tools" / "trim_table.py")
trim_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_table)


def plot(code, resistance=None):
    resistance = 1000.0 + 625.0 * code if resistance is None else resistance
    found = {"v(vref)": 1.2, "v(bot)": 1.2 - resistance * trim_table.CURRENT_A, "v(xdut.vf)": 3.29}
    for bit in range(trim_table.BITS):
        level = code >> bit & 1
        found[f"v(t{bit})"] = trim_table.VDDD_V * level
        on, onb = trim_table.gate_names(bit)
        found[on], found[onb] = (0.0, 3.29) if level else (3.29, 0.0)
    return {name: np.array([value]) for name, value in found.items()}


def test_table_of_an_ideal_ladder():
    resistances = trim_table.table([plot(code) for code in range(trim_table.CODES)])
    assert resistances[0] == pytest.approx(1000.0)
    assert resistances[255] == pytest.approx(1000.0 + 625.0 * 255)


def test_runs_out_of_order_fail():
    plots = [plot(code) for code in range(trim_table.CODES)]
    plots[3], plots[4] = plots[4], plots[3]
    with pytest.raises(trim_table.TableError, match="order"):
        trim_table.table(plots)


def test_missing_code_fails():
    with pytest.raises(trim_table.TableError):
        trim_table.table([plot(code) for code in range(trim_table.CODES - 1)])


def test_falling_resistance_fails():
    plots = [plot(code) for code in range(trim_table.CODES)]
    plots[128] = plot(128, 1000.0 + 625.0 * 126.5)
    with pytest.raises(trim_table.TableError, match="falls"):
        trim_table.table(plots)


def test_switch_in_the_wrong_state_fails():
    plots = [plot(code) for code in range(trim_table.CODES)]
    plots[5]["v(xdut.on0)"] = np.array([3.29])
    with pytest.raises(trim_table.TableError, match="switch 0"):
        trim_table.table(plots)


def test_missing_vector_fails():
    plots = [plot(code) for code in range(trim_table.CODES)]
    del plots[7]["v(bot)"]
    with pytest.raises(trim_table.TableError, match="v\\(bot\\)"):
        trim_table.table(plots)
