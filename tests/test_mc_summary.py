import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import mc_summary  # noqa: E402

FINISHED = "Not a sign-off. Schematic of storb_amp; runs in build/mc/spec\n"


def test_missed_row_is_a_figure():
    text = "row trim_tc_typical, missed on the schematic: 27.4 ppm/C (at most 10)\n" + FINISHED
    assert mc_summary.run_status(1, text) == 0


def test_clean_run():
    assert mc_summary.run_status(0, FINISHED) == 0


def test_bench_not_measured_fails():
    text = "row tc_box, not measured at tt_temp_27_sample_4: trim gave no figures\n" + FINISHED
    assert mc_summary.run_status(1, text) == 1


def test_run_that_stopped_fails():
    assert mc_summary.run_status(2, "Traceback (most recent call last):\n") == 2
