import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def test_good_summary():
    assert logic.parse_summary((CASES / "logic_good.txt").read_text()) == {"failures": 1, "checks": 14462}


def test_summary_in_either_order():
    assert logic.parse_summary("checks = 300\nfailures = 7\n") == {"failures": 7, "checks": 300}


@pytest.mark.parametrize("case", ["logic_missing.txt", "logic_garbled.txt", "logic_repeated.txt",
                                  "logic_no_checks.txt"])
def test_bad_summary_fails(case):
    with pytest.raises(logic.BenchError):
        logic.parse_summary((CASES / case).read_text())


def test_empty_output_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_summary("")


def test_failed_command_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="status 3"):
        logic.run([sys.executable, "-c", "print('failures = 0'); print('checks = 300'); raise SystemExit(3)"],
                  tmp_path, 10, "simulation")


def test_hung_command_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="did not finish"):
        logic.run([sys.executable, "-c", "import time; time.sleep(10)"], tmp_path, 1, "simulation")


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    with pytest.raises(logic.BenchError, match="not on PATH"):
        logic.main([])


def test_compile_error_fails(monkeypatch, tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module storb_trim_reg_tb; initial begin failures = ; end endmodule\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "SOURCES", [broken])
    with pytest.raises(logic.BenchError, match="compile exited"):
        logic.main([])
