import math
from pathlib import Path

import numpy as np
import pytest

from storb.vectors import VectorError, read_raw, read_raw_plot, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"

AC_RAW = """Title: probe
Date: none
Plotname: AC Analysis
Flags: complex
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tv(vref)\tvoltage
Values:
 0\t1.000000000000000e+01,0.000000000000000e+00
\t1.0e-03,-2.0e-04

 1\t1.000000000000000e+02,0.000000000000000e+00
\t5.0e-04,-5.0e-04

"""

OP_RAW = """Title: probe
Date: none
Plotname: Operating Point
Flags: real
No. Variables: 3
No. Points: 1
Variables:
\t0\tv(vdda)\tvoltage
\t1\tv(vref)\tvoltage
\t2\tv(vdda)\tvoltage
Values:
 0\t3.300000000000000e+00
\t1.193980000000000e+00
\t3.300000000000000e+00

"""


def write(tmp_path, text, name="vectors"):
    path = tmp_path / name
    path.write_text(text)
    return path


# wrdata tables

def test_wrdata_complex_pair():
    found = read_wrdata(CASES / "wrdata_onepole.txt", ["frequency", "v(out)"])
    assert list(found) == ["frequency", "v(out)"]
    assert found["frequency"].tolist() == [1.0, 10.0, 100.0, 1000.0, 10000.0]
    assert found["v(out)"][3] == complex(5e-4, -5e-4)
    assert found["v(out)"][1] == pytest.approx(1e-3 / (1 + 1j * 10 / 1e3), rel=1e-8)


def test_wrdata_real_columns(tmp_path):
    path = write(tmp_path, " time v(vref) i(vdda)\n 0 1.2 -5e-6\n 1e-6 1.19 -6e-6\n")
    found = read_wrdata(path)
    assert found["v(vref)"].tolist() == [1.2, 1.19]
    assert found["i(vdda)"].dtype == float


def test_wrdata_missing_vector_fails():
    with pytest.raises(VectorError, match="v\\(vref\\)"):
        read_wrdata(CASES / "wrdata_onepole.txt", ["frequency", "v(vref)"])


def test_wrdata_repeated_name_fails(tmp_path):
    with pytest.raises(VectorError):
        read_wrdata(write(tmp_path, " time v(a) v(b) v(a)\n 0 1 2 3\n"))


@pytest.mark.parametrize(
    "name",
    [
        "wrdata_nan.txt",
        "wrdata_inf.txt",
        "wrdata_header.txt",
        "wrdata_no_names.txt",
        "wrdata_names_only.txt",
        "wrdata_ragged.txt",
        "wrdata_comma.txt",
        "wrdata_empty.txt",
        "wrdata_absent.txt",
    ],
)
def test_wrdata_rejects_bad_file(name):
    with pytest.raises(VectorError):
        read_wrdata(CASES / name)


def test_wrdata_nan_allowed_on_request():
    found = read_wrdata(CASES / "wrdata_nan.txt", allow_nan=True)
    assert math.isnan(found["v(out)"][1].real)


# ASCII raw files

def test_raw_complex(tmp_path):
    found = read_raw_plot(write(tmp_path, AC_RAW), ["frequency", "v(vref)"])
    assert found["frequency"].real.tolist() == [10.0, 100.0]
    assert found["v(vref)"][1] == complex(5e-4, -5e-4)


def test_raw_operating_point_repeats_its_scale(tmp_path):
    found = read_raw_plot(write(tmp_path, OP_RAW), ["v(vref)", "v(vdda)"])
    assert found["v(vref)"][0] == 1.19398


def test_raw_appended_plots(tmp_path):
    plots = read_raw(write(tmp_path, OP_RAW + OP_RAW.replace("1.193980000000000e+00", "1.2e+00")))
    assert [plot["v(vref)"][0] for plot in plots] == [1.19398, 1.2]
    with pytest.raises(VectorError):
        read_raw_plot(write(tmp_path, OP_RAW + OP_RAW))


def test_raw_noise_case_keeps_nan_only_on_request():
    found = read_raw_plot(CASES / "noise_1k_nan.txt", ["onoise_spectrum"], allow_nan=True)
    assert found["onoise_spectrum"][0] == 1.2e-6
    assert np.isnan(found["onoise.m.xdut.xtrim.xb0.xmnonb.msky130_fd_pr__nfet_g5v0d10v5"][0])
    with pytest.raises(VectorError):
        read_raw(CASES / "noise_1k_nan.txt")


@pytest.mark.parametrize(
    "text",
    [
        "",
        "Variables:\nValues:\n",
        AC_RAW[:-30],
        AC_RAW.replace("No. Points: 2", "No. Points: 3"),
        AC_RAW.replace("Flags: complex", "Flags: real"),
        AC_RAW.replace("1.0e-03,-2.0e-04", "1.0e-03"),
        AC_RAW.replace(" 1\t1.000", " 7\t1.000"),
        AC_RAW.replace("5.0e-04,-5.0e-04", "5.0e-04,-5.O-04"),
        OP_RAW.replace("\t2\tv(vdda)", "\t2\tv(vref)"),
        OP_RAW.replace("Values:", "Binary:"),
        "noise\n" + OP_RAW,
    ],
)
def test_raw_rejects_garbled_file(tmp_path, text):
    with pytest.raises(VectorError):
        read_raw(write(tmp_path, text))


def test_raw_missing_file_fails(tmp_path):
    with pytest.raises(VectorError):
        read_raw(tmp_path / "absent.raw")
