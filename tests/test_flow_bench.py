import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def test_route_count_is_the_final_one():
    assert flow.route_violations(CASES / "flow_route_good.json") == 2


@pytest.mark.parametrize("case", ["flow_route_missing.json", "flow_route_garbled.json", "flow_route_text.json",
                                  "no_such_log.json"])
def test_bad_route_log_fails(case):
    with pytest.raises(flow.BenchError):
        flow.route_violations(CASES / case)


def test_slacks_read():
    assert flow.worst_slacks((CASES / "sta_good.txt").read_text()) == {"max": 9.3355, "min": 1.5969}


def test_corner_slack_is_the_lesser_in_either_order():
    assert flow.corner_slack("worst slack max 9.3355\nworst slack min 1.5969\n") == pytest.approx(1.5969)
    assert flow.corner_slack("worst slack max -0.25\nworst slack min 1.5969\n") == pytest.approx(-0.25)


@pytest.mark.parametrize("case", ["sta_missing.txt", "sta_inf.txt", "sta_garbled.txt"])
def test_bad_slack_report_fails(case):
    with pytest.raises(flow.BenchError):
        flow.worst_slacks((CASES / case).read_text())


def test_repeated_slack_fails():
    with pytest.raises(flow.BenchError):
        flow.worst_slacks("worst slack max 1.0\nworst slack min 0.5\nworst slack min 0.7\n")
