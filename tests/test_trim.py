import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from storb import reference
from storb.live import DeadPoint, check
from storb.trim import EXIT_RAIL_MISS, choose_code, fit_constants, load_constants, load_table, parse_reading, predict

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
IDEAL = CASES / "ladder_ideal.csv"
CONSTANTS = CASES / "constants.toml"

# test model of the ideal ladder
V0 = 0.68
RS = 430000.0
R0 = 1000.0
LSB_OHM = 625.0
TARGET = 1.200


def string_ohm(code):
    return RS + R0 + LSB_OHM * code


def model_vref(vmeas, code, v0=V0):
    return v0 + (vmeas - v0) * string_ohm(code) / string_ohm(128)


def model_code(vmeas, v0=V0):
    needed = (TARGET - v0) / (vmeas - v0) * string_ohm(128)
    return round((needed - RS - R0) / LSB_OHM)


def model_step(vmeas):
    return (vmeas - V0) * LSB_OHM / string_ohm(128)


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
    assert (constants["v0_v"], constants["rs_ohm"], constants["target_v"]) == (V0, RS, TARGET)


# choice of code

def test_reading_1_2143(ideal, constants):
    expected = model_code(1.2143)
    assert expected == 106
    code, vpred, miss, rail_miss = choose_code(1.2143, ideal, constants)
    assert code == expected and not rail_miss
    assert miss == pytest.approx(vpred - TARGET, abs=1e-15)
    assert vpred == pytest.approx(model_vref(1.2143, expected), rel=1e-12)


@pytest.mark.parametrize("vmeas", [1.1700, 1.2006, 1.2300])
def test_lands_within_half_step(ideal, constants, vmeas):
    code, vpred, _, rail_miss = choose_code(vmeas, ideal, constants)
    assert code == model_code(vmeas) and not rail_miss
    assert vpred == pytest.approx(model_vref(vmeas, code), rel=1e-12)
    assert abs(model_vref(vmeas, code) - TARGET) <= 0.5 * model_step(vmeas) + 1e-12


def test_step_scales_with_string_voltage(ideal, constants):
    # a fixed step taken at typical would land three codes short at 1.1700 V
    typical_step = (TARGET - V0) * LSB_OHM / string_ohm(128)
    unscaled = 128 + round((TARGET - 1.1700) / typical_step)
    code = choose_code(1.1700, ideal, constants).code
    assert code == model_code(1.1700) == 178
    assert unscaled == 175

    # the string voltage, not the whole reading, sets the current
    code, vpred, _, _ = choose_code(1.2143, ideal, dict(constants, v0_v=0.3))
    assert code == model_code(1.2143, v0=0.3) == 115
    assert vpred == pytest.approx(model_vref(1.2143, code, v0=0.3), rel=1e-12)
    assert model_code(1.2143) == 106


def test_predict_meas_code_and_carry(constants):
    carry = load_table(CASES / "ladder_carry.csv")
    assert predict(1.2006, 128, carry, constants) == pytest.approx(1.2006, rel=1e-15)
    below = V0 + 0.5206 * (RS + 80375.0) / (RS + 86000.0)
    assert predict(1.2006, 127, carry, constants) == pytest.approx(below, rel=1e-12)


def test_carry_table_is_used(ideal, constants):
    carry = load_table(CASES / "ladder_carry.csv")
    assert choose_code(1.2006, ideal, constants)[0] == 127
    assert choose_code(1.2006, carry, constants)[:2] == (128, pytest.approx(1.2006, rel=1e-15))

    assert choose_code(1.2100, ideal, constants)[0] == 113
    code, vpred, _, _ = choose_code(1.2100, carry, constants)
    assert code == 120
    assert vpred == pytest.approx(V0 + 0.53 * (RS + 76000.0) / (RS + 86000.0), rel=1e-12)


def test_tie_takes_lower_code():
    table = load_table(CASES / "ladder_tie.csv")
    constants = {"v0_v": 0.25, "rs_ohm": 1024.0, "target_v": 1225 / 1024, "source": "test case"}
    assert predict(1.25, 100, table, constants) == 1224 / 1024
    assert predict(1.25, 101, table, constants) == 1226 / 1024
    assert choose_code(1.25, table, constants)[:2] == (100, 1224 / 1024)


# rails

def reading_at_rail(code, misses_in_steps):
    # the reading whose prediction at the rail misses 1.200 V by this many steps
    sign = 1 if code == 255 else -1
    return V0 + (TARGET - V0) * string_ohm(128) / (string_ohm(code) + sign * LSB_OHM * misses_in_steps)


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
    "constants_old_key.toml",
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
        choose_code(1.2, ideal, dict(constants, v0_v=float("nan")))
    with pytest.raises(ValueError):
        choose_code("1.2", ideal, constants)


# command line

def test_cli_prints_code(tmp_path):
    result = run_cli(["--meas", "1.2143", "--table", str(IDEAL), "--constants", str(CONSTANTS)], tmp_path)
    assert result.returncode == 0, result.stderr
    vpred = model_vref(1.2143, 106)
    assert result.stdout == (f"code = 106\nvref_pred_v = {vpred:.5f}\nmiss_mv = {(vpred - TARGET) * 1e3:+.3f}\n"
                             "rail_miss = 0\n")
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


# rail codes with a residual miss

@pytest.mark.parametrize("code", [0, 255])
@pytest.mark.parametrize("steps, flagged", [(0.3, False), (0.49, False), (0.51, True), (0.9, True)])
def test_rail_miss_flagged(ideal, constants, code, steps, flagged):
    vmeas = reading_at_rail(code, steps)
    result = choose_code(vmeas, ideal, constants)
    assert result.code == code
    assert result.rail_miss is flagged
    # the miss points past the rail: below the target at code 255, above it at code 0
    sign = -1 if code == 255 else 1
    assert result.miss_v == pytest.approx(sign * steps * model_step(vmeas), rel=1e-6)


def test_interior_code_never_flagged(ideal, constants):
    for vmeas in (1.1400, 1.1700, 1.2006, 1.2300, 1.2700):
        result = choose_code(vmeas, ideal, constants)
        assert 0 < result.code < 255 and not result.rail_miss


@pytest.mark.parametrize("code", [0, 255])
def test_cli_rail_miss_is_plain(tmp_path, code):
    vmeas = reading_at_rail(code, 0.8)
    result = run_cli(["--meas", f"{vmeas:.6f}", "--table", str(IDEAL), "--constants", str(CONSTANTS)], tmp_path)
    assert result.returncode == EXIT_RAIL_MISS
    lines = result.stdout.splitlines()
    assert lines[0] == f"code = {code}"
    assert lines[-1] == "rail_miss = 1"
    assert "RAIL MISS" in result.stderr and f"code {code}" in result.stderr


# constants from runs at several string currents

def synthetic_runs(currents, v0=0.62, rs=500000.0, table=None):
    table = table or [R0 + LSB_OHM * code for code in range(256)]
    return [{code: v0 + current * (rs + table[code]) for code in (0, 128, 255)} for current in currents]


def test_fit_recovers_intercept_and_series(ideal):
    currents = [0.85e-6, 0.95e-6, 1.0e-6, 1.08e-6, 1.15e-6]
    fitted = fit_constants(synthetic_runs(currents), ideal)
    assert fitted["v0_v"] == pytest.approx(0.62, abs=1e-9)
    assert fitted["rs_ohm"] == pytest.approx(500000.0, rel=1e-9)

    # the order of the runs does not matter
    again = fit_constants(synthetic_runs(currents[::-1]), ideal)
    assert again["v0_v"] == pytest.approx(fitted["v0_v"], abs=1e-12)
    assert again["rs_ohm"] == pytest.approx(fitted["rs_ohm"], rel=1e-12)


def test_wrong_intercept_misses_with_the_square_of_the_distance(ideal):
    # an intercept taken at one string current (as V(B1) would be) mispredicts the step by the current's
    # error, and the code moves away from 128 by as much again, so the miss grows with the square
    v0, rs = 0.62, 500000.0
    right = {"v0_v": v0, "rs_ohm": rs, "target_v": TARGET, "source": "test"}
    wrong = dict(right, v0_v=0.71, rs_ohm=rs - (0.71 - v0) / 1.0e-6)
    misses = []
    for current in (1.0e-6 / 1.04, 1.0e-6 / 1.08):
        run = {code: v0 + current * (rs + ideal[code]) for code in range(256)}
        code = choose_code(run[128], ideal, right).code
        assert predict(run[128], code, ideal, right) == pytest.approx(run[code], abs=1e-12)
        misses.append(predict(run[128], code, ideal, wrong) - run[code])
    assert abs(misses[0]) > 1e-4
    assert misses[1] / misses[0] == pytest.approx(4.0, rel=0.1)


@pytest.mark.parametrize("runs", [
    pytest.param([], id="none"),
    pytest.param(synthetic_runs([1e-6]), id="one"),
    pytest.param(synthetic_runs([1e-6, 1e-6]), id="one-current"),
    pytest.param([{0: 1.1, 128: 1.2, 255: 1.3}, {0: 1.1, 128: 1.2, 255: float("nan")}], id="nan"),
    pytest.param([{0: 1.3, 128: 1.2, 255: 1.1}, {0: 1.2, 128: 1.2, 255: 1.0}], id="falling"),
    pytest.param([{128: 1.2}, {128: 1.21}], id="one-code"),
])
def test_fit_rejects(ideal, runs):
    with pytest.raises(ValueError):
        fit_constants(runs, ideal)


# trim bench: live window after trim

def live(vmin, vmax, rmin=0.95, rmax=1.05, margin=0.2):
    """The trim bench's live check on a sweep that spans vmin to vmax and rmin to rmax at 27 C."""
    dvbe = 8.617333e-5 * 300.15 * math.log(8)
    try:
        check(vref=[vmin, vmax], b1=[0.7, 0.7], b2=[0.7 + rmin * dvbe, 0.7 + rmax * dvbe], temp_c=27, vdda=3.3,
              gate=0.3 + margin, expected_v=reference.TARGET_V)
    except DeadPoint:
        return False
    return True


def test_trimmed_window_is_centred_on_target():
    # a part trimmed at a rail code sits near 1.200 V, far from that code's untrimmed VREF
    assert live(1.1975, 1.2025)
    assert live(1.1201, 1.2799)
    assert not live(1.1199, 1.2000)
    assert not live(1.2000, 1.2801)
    assert not live(1.0400, 1.0450)
    assert not live(1.3550, 1.3600)
    assert not live(1.1975, 1.2025, rmin=0.4)
    assert not live(1.1975, 1.2025, rmax=1.6)
    assert not live(1.1975, 1.2025, margin=0.0)


# make trim: the reading never reaches a shell

def run_make(reading, cwd):
    return subprocess.run(["make", "-s", "-C", str(ROOT), "trim", f"VREF_MEAS={reading}"], cwd=cwd,
                          env=dict(os.environ, PYTHONDONTWRITEBYTECODE="1"), capture_output=True, text=True, timeout=60)


def test_make_trim_prints_code(tmp_path):
    result = run_make("1.2006", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("code = ")


@pytest.mark.parametrize("template", ["`touch {marker}`", "$(touch {marker})", "$$(touch {marker})",
                                      "$(shell touch {marker})", '1.2" ; touch {marker} ; "', "1.2143`touch {marker}`"])
def test_make_trim_does_not_evaluate(tmp_path, template):
    marker = tmp_path / "evaluated"
    result = run_make(template.format(marker=marker), tmp_path)
    assert result.returncode != 0
    assert "is not a decimal number" in result.stderr
    assert not marker.exists()


def test_make_trim_without_reading_fails(tmp_path):
    result = subprocess.run(["make", "-s", "-C", str(ROOT), "trim"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode != 0
    assert "no reading given" in result.stderr
