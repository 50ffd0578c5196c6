import math
from pathlib import Path

import pytest

from storb import noise
from storb.vectors import VectorError, read_raw_plot

CASES = Path(__file__).resolve().parent / "cases"


def vectors():
    return noise.one_point(read_raw_plot(CASES / "noise_1k_nan.txt", allow_nan=True))


def test_known_sum_leaves_out_nan():
    total, left_out, ranked = noise.physical_sum(vectors(), 1000.0)
    assert total == pytest.approx(math.sqrt(0.3e-6**2 + 0.4e-6**2 + 1.2e-6**2), rel=1e-12)
    assert left_out == ["onoise.m.xdut.xtrim.xb0.xmnonb.msky130_fd_pr__nfet_g5v0d10v5.id"]
    assert ranked[0][0] == "xdut.xcore.xq1_1"
    assert ranked[1] == ("xdut.xamp.xm3", pytest.approx(0.5e-6, rel=1e-12))


def test_negative_contribution_left_out_in_either_order():
    for first, second in ((-1e-9, 2e-7), (2e-7, -1e-9)):
        found = {"frequency": 1000.0, "onoise_r.xdut.xr1_thermal": first, "onoise_r.xdut.xr2_thermal": second}
        total, left_out, _ = noise.physical_sum(found, 1000.0)
        assert total == pytest.approx(2e-7)
        assert len(left_out) == 1


def test_device_sum_is_not_counted_twice():
    total, _, _ = noise.physical_sum(vectors(), 1000.0)
    assert total < 1.4e-6


def test_wrong_frequency_fails():
    with pytest.raises(noise.NoiseError):
        noise.physical_sum(vectors(), 10.0)


def test_no_physical_source_fails():
    with pytest.raises(noise.NoiseError):
        noise.physical_sum({"frequency": 1000.0, "onoise_spectrum": 1e-6, "onoise_r.xdut.xr1": math.nan}, 1000.0)


def test_sweep_is_not_one_point(tmp_path):
    text = (CASES / "noise_1k_nan.txt").read_text()
    with pytest.raises(noise.NoiseError):
        noise.one_point({name: vector.repeat(2) for name, vector in read_raw_plot(CASES / "noise_1k_nan.txt",
                                                                                  allow_nan=True).items()})
    assert "No. Points: 1" in text


@pytest.mark.parametrize("text", ["", "Variables:\nValues:\n", (CASES / "noise_1k_nan.txt").read_text()[:-20]])
def test_garbled_raw_fails(tmp_path, text):
    path = tmp_path / "noise_1k.raw"
    path.write_text(text)
    with pytest.raises(VectorError):
        read_raw_plot(path, allow_nan=True)
