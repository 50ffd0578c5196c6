import os
import subprocess
import sys
from pathlib import Path

import pytest

from storb.trim import choose_code, load_constants, load_table, parse_reading, predict

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
IDEAL = CASES / "ladder_ideal.csv"
CONSTANTS = CASES / "constants.toml"

# test model of the ideal ladder
VB1 = 0.68
RS = 430000.0
R0 = 1000.0
LSB_OHM = 625.0
TARGET = 1.200


def string_ohm(code):
    return RS + R0 + LSB_OHM * code


def model_vref(vmeas, code, vb1=VB1):
    return vb1 + (vmeas - vb1) * string_ohm(code) / string_ohm(128)


def model_code(vmeas, vb1=VB1):
    needed = (TARGET - vb1) / (vmeas - vb1) * string_ohm(128)
    return round((needed - RS - R0) / LSB_OHM)


def model_step(vmeas):
    return (vmeas - VB1) * LSB_OHM / string_ohm(128)


@pytest.fixture(scope="module")
def ideal():
    return load_table(IDEAL)


@pytest.fixture(scope="module")
def constants():
    return load_constants(CONSTANTS)


def run_cli(args, cwd):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), PYTHONDONTWRITEBYTECODE="1")
    return subprocess.run(
        [sys.executable, "-m", "storb.trim", *args],
        cwd=cwd,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


# loading

def test_load_ideal(ideal, constants):
    assert len(ideal) == 256
    assert ideal[0] == 1000.0 and ideal[128] == 81000.0 and ideal[255] == 160375.0
    assert (constants["vb1_v"], constants["rs_ohm"], constants["target_v"]) == (VB1, RS, TARGET)


# choice of code

def test_reading_1_2143(ideal, constants):
    expected = model_code(1.2143)
    assert expected == 106
    code, vpred = choose_code(1.2143, ideal, constants)
    assert code == expected
    assert vpred == pytest.approx(model_vref(1.2143, expected), rel=1e-12)


@pytest.mark.parametrize("vmeas", [1.1700, 1.2006, 1.2300])
def test_lands_within_half_step(ideal, constants, vmeas):
    code, vpred = choose_code(vmeas, ideal, constants)
    assert code == model_code(vmeas)
    assert vpred == pytest.approx(model_vref(vmeas, code), rel=1e-12)
    assert abs(model_vref(vmeas, code) - TARGET) <= 0.5 * model_step(vmeas) + 1e-12


def test_step_scales_with_string_voltage(ideal, constants):
    # a fixed step taken at typical would land three codes short at 1.1700 V
    typical_step = (TARGET - VB1) * LSB_OHM / string_ohm(128)
    unscaled = 128 + round((TARGET - 1.1700) / typical_step)
    code, _ = choose_code(1.1700, ideal, constants)
    assert code == model_code(1.1700) == 178
    assert unscaled == 175

    # the string voltage, not the whole reading, sets the current
    code, vpred = choose_code(1.2143, ideal, dict(constants, vb1_v=0.3))
    assert code == model_code(1.2143, vb1=0.3) == 115
    assert vpred == pytest.approx(model_vref(1.2143, code, vb1=0.3), rel=1e-12)
    assert model_code(1.2143) == 106


def test_predict_meas_code_and_carry(constants):
    carry = load_table(CASES / "ladder_carry.csv")
    assert predict(1.2006, 128, carry, constants) == pytest.approx(1.2006, rel=1e-15)
    below = VB1 + 0.5206 * (RS + 80375.0) / (RS + 86000.0)
    assert predict(1.2006, 127, carry, constants) == pytest.approx(below, rel=1e-12)


def test_carry_table_is_used(ideal, constants):
    carry = load_table(CASES / "ladder_carry.csv")
    assert choose_code(1.2006, ideal, constants)[0] == 127
    assert choose_code(1.2006, carry, constants) == (128, pytest.approx(1.2006, rel=1e-15))

    assert choose_code(1.2100, ideal, constants)[0] == 113
    code, vpred = choose_code(1.2100, carry, constants)
    assert code == 120
    assert vpred == pytest.approx(VB1 + 0.53 * (RS + 76000.0) / (RS + 86000.0), rel=1e-12)


def test_tie_takes_lower_code():
    table = load_table(CASES / "ladder_tie.csv")
    constants = {"vb1_v": 0.25, "rs_ohm": 1024.0, "target_v": 1225 / 1024, "source": "test case"}
    assert predict(1.25, 100, table, constants) == 1224 / 1024
    assert predict(1.25, 101, table, constants) == 1226 / 1024
    assert choose_code(1.25, table, constants) == (100, 1224 / 1024)


# rails

def reading_at_rail(code, misses_in_steps):
    # the reading whose prediction at the rail misses 1.200 V by this many steps
    sign = 1 if code == 255 else -1
    return VB1 + (TARGET - VB1) * string_ohm(128) / (string_ohm(code) + sign * LSB_OHM * misses_in_steps)


@pytest.mark.parametrize("code", [0, 255])
def test_rail_within_one_step(ideal, constants, code):
    vmeas = reading_at_rail(code, 0.99)
    assert 1.0 < vmeas < 1.4
    assert choose_code(vmeas, ideal, constants)[0] == code
    with pytest.raises(ValueError, match="cannot be trimmed"):
        choose_code(reading_at_rail(code, 1.01), ideal, constants)


@pytest.mark.parametrize("vmeas", [1.000, 1.400, 1.0500, 1.3900])
def test_live_but_untrimmable(ideal, constants, vmeas):
    with pytest.raises(ValueError, match="cannot be trimmed"):
        choose_code(vmeas, ideal, constants)


@pytest.mark.parametrize("vmeas", [0.9999, 1.4001, 0.0, -1.2])
def test_reading_not_live(ideal, constants, vmeas):
    with pytest.raises(ValueError, match="live reference"):
        choose_code(vmeas, ideal, constants)


# bad inputs

BAD_READINGS = ["", "  ", "1.2.3", "abc", "nan", "-nan", "inf", "-inf", "1e999", "1_2", "1.2_143", "0x1p0", "1.2143V", "0.9", "1.5"]


@pytest.mark.parametrize("text", BAD_READINGS)
def test_parse_rejects(text):
    with pytest.raises(ValueError):
        parse_reading(text)


def test_parse_accepts_plain_and_exponent():
    assert parse_reading("1.2143") == 1.2143
    assert parse_reading(" 1.2143E+00 ") == 1.2143


BAD_TABLES = [
    "ladder_absent.csv",
    "ladder_empty.csv",
    "ladder_short.csv",
    "ladder_long.csv",
    "ladder_repeat.csv",
    "ladder_zero.csv",
    "ladder_negative.csv",
    "ladder_nan.csv",
    "ladder_inf.csv",
    "ladder_garbled.csv",
    "ladder_three_fields.csv",
    "ladder_header.csv",
    "ladder_no_header.csv",
    "ladder_nonmonotonic.csv",
]

BAD_CONSTANTS = [
    "constants_absent.toml",
    "constants_missing_key.toml",
    "constants_nan.toml",
    "constants_inf.toml",
    "constants_text.toml",
    "constants_garbled.toml",
    "constants_no_source.toml",
]


@pytest.mark.parametrize("name", BAD_TABLES)
def test_load_table_rejects(name):
    with pytest.raises(ValueError):
        load_table(CASES / name)


@pytest.mark.parametrize("name", BAD_CONSTANTS)
def test_load_constants_rejects(name):
    with pytest.raises(ValueError):
        load_constants(CASES / name)


def test_library_rejects_bad_arguments(ideal, constants):
    with pytest.raises(ValueError):
        predict(1.2, 256, ideal, constants)
    with pytest.raises(ValueError):
        predict(1.2, 12.0, ideal, constants)
    with pytest.raises(ValueError):
        choose_code(1.2, ideal[:255], constants)
    with pytest.raises(ValueError):
        choose_code(1.2, ideal, dict(constants, vb1_v=float("nan")))
    with pytest.raises(ValueError):
        choose_code("1.2", ideal, constants)


# command line

def test_cli_prints_code(tmp_path):
    result = run_cli(["--meas", "1.2143", "--table", str(IDEAL), "--constants", str(CONSTANTS)], tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"code = 106\nvref_pred_v = {model_vref(1.2143, 106):.5f}\n"
    assert result.stderr == ""
    assert list(tmp_path.iterdir()) == []


CLI_FAILURES = (
    [pytest.param([], id="no-meas"), pytest.param(["--meas"], id="meas-without-value")]
    + [pytest.param(["--meas", text], id=f"meas-{text!r}") for text in BAD_READINGS]
    + [pytest.param(["--meas", "1.3900"], id="meas-untrimmable")]
    + [pytest.param(["--meas", "1.2143", "--table", str(CASES / name)], id=name) for name in BAD_TABLES]
    + [pytest.param(["--meas", "1.2143", "--constants", str(CASES / name)], id=name) for name in BAD_CONSTANTS]
)


@pytest.mark.parametrize("args", CLI_FAILURES)
def test_cli_fails_cleanly(tmp_path, args):
    defaults = {"--table": str(IDEAL), "--constants": str(CONSTANTS)}
    for option, value in defaults.items():
        if option not in args:
            args = [*args, option, value]
    result = run_cli(args, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    message = result.stderr.strip()
    assert message and "\n" not in message
    assert "Traceback" not in message
    assert list(tmp_path.iterdir()) == []
