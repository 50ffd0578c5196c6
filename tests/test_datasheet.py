import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from tools.datasheet import (DatasheetError, characteristics, limit_words, read_values, render,  # noqa: E402
                             spread)

RUN = {"storb": "signoff run signoff/storb.toml, a day", "storb_core": "signoff run signoff/storb_core.toml, a day"}


def test_values_by_row():
    values = read_values(CASES / "values_good.csv")
    assert [where for where, *_ in values["vref_trimmed"]] == ["tt temp=27", "ss_cold temp=27", "ff_hot temp=27"]
    assert values["tc_box_mismatch"][1][1] == pytest.approx(26.5293)


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_header.csv", "values_nan.csv", "no_such.csv",
                                  "wrdata_empty.txt"])
def test_bad_values_fail(name):
    with pytest.raises(DatasheetError):
        read_values(CASES / name)


def test_spread_takes_typical_from_tt_and_extremes_from_every_corner():
    values = read_values(CASES / "values_good.csv")
    low, typical, high = spread(values["vref_trimmed"])
    assert (low, typical, high) == (pytest.approx(1.199951), pytest.approx(1.200024), pytest.approx(1.200231))
    low, typical, high = spread(values["tc_box_mismatch"])
    assert typical == pytest.approx((32.4776 + 26.5293) / 2)
    assert (low, high) == (pytest.approx(26.5293), pytest.approx(32.4776))


def test_spread_in_either_order():
    forward = [("tt", 1.0, "V", "x"), ("ss_cold", 3.0, "V", "x"), ("ff_hot", 2.0, "V", "x")]
    assert spread(forward) == spread(list(reversed(forward))) == (1.0, 1.0, 3.0)


def test_spread_without_typical_fails():
    with pytest.raises(DatasheetError):
        spread([("ss_cold", 1.0, "V", "x")])


def test_table_names_the_run_and_lists_missing_rows():
    values = {"storb": read_values(CASES / "values_good.csv"), "storb_core": {}}
    table, missing = characteristics(values, {"vref_trimmed": "≥ 1.197 ≤ 1.203"}, RUN)
    line = next(line for line in table.splitlines() if line.startswith("| VREF at 27 C after trim |"))
    assert "1.2000 | 1.2000 | 1.2002 | V" in line
    assert line.endswith("| A |")
    mismatch = next(line for line in table.splitlines() if line.startswith("| box TC after trim, mismatch |"))
    assert mismatch.endswith("| A, 2 seeds at tt |")
    assert "- A: `signoff run signoff/storb.toml, a day`" in table
    assert "vref_trimmed" not in missing and "pm_local" in missing


def test_render_fails_on_a_missing_slot():
    assert render("a {x} b", {"x": "1"}) == "a 1 b"
    with pytest.raises(DatasheetError):
        render("a b", {"x": "1"})


@pytest.mark.parametrize("spec, words", [
    ({"min": 1.197, "max": 1.203}, "1.197 to 1.203"),
    ({"min": 180, "max": 180}, "180"),
    ({"max": 200, "stretch": True}, "≤ 200 (stretch)"),
    ({"min": 45}, "≥ 45"),
])
def test_limit_words(spec, words):
    assert limit_words(spec) == words
