import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import corner_table  # noqa: E402


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_pivot_by_corner(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                           "line_regulation,tt,0.062,mV,schematic\n"
                           "line_regulation,ss_cold,0.146,mV,schematic\n"
                           "psrr_10hz,tt temp=27.0,80.4,dB,schematic\n")
    table = corner_table.markdown([corner_table.read_values(path)], ["tt", "ss_cold"])
    assert "| line_regulation | mV | 0.062 | 0.146 |" in table
    assert "| psrr_10hz | dB | 80.4 |  |" in table


def test_several_values_give_a_range_in_either_order(tmp_path):
    for first, second in (("1.5", "2.5"), ("2.5", "1.5")):
        path = write(tmp_path, f"row,where,value,unit\ntc,tt sample 1,{first},ppm/C\ntc,tt sample 2,{second},ppm/C\n")
        table = corner_table.markdown([corner_table.read_values(path)], ["tt"])
        assert "| tc | ppm/C | 1.5 to 2.5 |" in table


@pytest.mark.parametrize("text", ["", "row,where,value,unit\n", "row,where,unit\nx,tt,mV\n",
                                  "row,where,value,unit\nx,tt,abc,mV\n", "row,where,value,unit\nx,tt,nan,mV\n"])
def test_empty_or_garbled_input_fails(tmp_path, text):
    with pytest.raises(ValueError):
        corner_table.read_values(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        corner_table.read_values(tmp_path / "none.csv")
