import math

import numpy as np
import pytest

from storb.live import DeadPoint, check, check_vectors, expected_vref, node_names

# a live point at 27 C: dvbe = kT/q ln 8 = 53.75 mV
DVBE = 8.617333e-5 * 300.15 * math.log(8)
LIVE = {"vref": 1.194, "b1": 0.713, "b2": 0.713 + 1.05 * DVBE, "temp_c": 27.0, "vdda": 3.3, "gate": 2.3}


def test_expected_vref():
    assert expected_vref(128) == 1.2
    assert expected_vref(0) == pytest.approx(1.12)
    assert expected_vref(255) == pytest.approx(1.279375)


def test_live_point_passes():
    found = check(**LIVE, expected_v=1.2)
    assert found.ratio_min == pytest.approx(1.05)
    assert found.gate_margin_v == pytest.approx(0.7)


@pytest.mark.parametrize(
    "change, expected_v",
    [
        ({"vref": 1.2805}, 1.2),
        ({"vref": 1.1195}, 1.2),
        ({"vref": 1.194}, 1.279375),
        ({"b2": 0.713 + 0.49 * DVBE}, 1.2),
        ({"b2": 0.713 + 1.51 * DVBE}, 1.2),
        ({"b2": 0.713}, 1.2),
        ({"gate": 3.0}, 1.2),
        ({"gate": 0.3}, 1.2),
        ({"vref": math.nan}, 1.2),
        ({"gate": []}, 1.2),
    ],
)
def test_dead_point_fails(change, expected_v):
    with pytest.raises(DeadPoint):
        check(**{**LIVE, **change}, expected_v=expected_v)


def test_window_follows_the_code():
    check(**{**LIVE, "vref": 1.27}, expected_v=expected_vref(255))
    with pytest.raises(DeadPoint):
        check(**{**LIVE, "vref": 1.27}, expected_v=expected_vref(0))


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_is_judged_at_every_point(order):
    sweep = {key: np.full(5, value) for key, value in LIVE.items()}
    sweep["gate"] = np.array([2.3, 2.4, 3.05, 2.2, 2.1])[::order]
    with pytest.raises(DeadPoint, match="rail"):
        check(**sweep, expected_v=1.2)
    sweep["gate"] = np.array([2.3, 2.4, 2.95, 2.2, 0.5])[::order]
    assert check(**sweep, expected_v=1.2).gate_margin_v == pytest.approx(0.05)


def test_vectors_by_instance():
    names = node_names("xdut")
    vectors = {names[key]: np.array([value]) for key, value in LIVE.items()}
    assert check_vectors(vectors, "xdut", 1.2).vref_min == 1.194
    with pytest.raises(DeadPoint, match="no vector"):
        check_vectors(vectors, "xdut.xloops", 1.2)
