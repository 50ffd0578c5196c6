import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("noise_sum", ROOT / "tools" / "noise_sum.py")
noise_sum = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_sum)


def vectors():
    return noise_sum.read_raw((CASES / "noise_1k_nan.txt").read_text())


def test_known_sum_leaves_out_nan():
    total, left_out, ranked = noise_sum.physical_sum(vectors(), 1000.0)
    assert total == pytest.approx(math.sqrt(0.3e-6**2 + 0.4e-6**2 + 1.2e-6**2), rel=1e-12)
    assert left_out == ["onoise.m.xdut.xtrim.xb0.xmnonb.msky130_fd_pr__nfet_g5v0d10v5.id"]
    assert ranked[0][0] == "xdut.xcore.xq1_1"
    assert ranked[1] == ("xdut.xamp.xm3", pytest.approx(0.5e-6, rel=1e-12))


def test_negative_contribution_left_out_in_either_order():
    for first, second in ((-1e-9, 2e-7), (2e-7, -1e-9)):
        found = {"frequency": 1000.0, "onoise_r.xdut.xr1_thermal": first, "onoise_r.xdut.xr2_thermal": second}
        total, left_out, _ = noise_sum.physical_sum(found, 1000.0)
        assert total == pytest.approx(2e-7)
        assert len(left_out) == 1


def test_device_sum_is_not_counted_twice():
    total, _, _ = noise_sum.physical_sum(vectors(), 1000.0)
    assert total < 1.4e-6


def test_wrong_frequency_fails():
    with pytest.raises(noise_sum.NoiseError):
        noise_sum.physical_sum(vectors(), 10.0)


@pytest.mark.parametrize("text", ["", "Variables:\nValues:\n", (CASES / "noise_1k_nan.txt").read_text()[:-20]])
def test_garbled_raw_fails(text):
    with pytest.raises(noise_sum.NoiseError):
        noise_sum.read_raw(text)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(noise_sum.NoiseError):
        noise_sum.main()
