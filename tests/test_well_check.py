import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import well_check  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_sums_only_the_cells_tail_to_vss():
    assert well_check.well_capacitance(CASES / "core_well.spice") == pytest.approx(1.03684e-12, rel=1e-9)


def test_passes_with_the_well_and_fails_without(tmp_path):
    assert well_check.main([str(CASES / "core_well.spice")]) == 0
    text = (CASES / "core_well.spice").read_text().replace("Cw2 tail vss 1.01684e-12\n", "")
    path = tmp_path / "no_well.spice"
    path.write_text(text)
    assert well_check.main([str(path)]) == 1


@pytest.mark.parametrize("text", ["", "* nothing\n", ".subckt storb_core tail vss\nCw1 tail vss\n.ends\n",
                                  ".subckt storb_core tail vss\nCw1 tail vss onep\n.ends\n"])
def test_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    assert well_check.main([str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert well_check.main([str(tmp_path / "none.spice")]) == 1
