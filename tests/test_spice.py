import subprocess
from pathlib import Path

import pytest

from storb import spice

SECTION = """* test library
.lib tt
.param MC_MM_SWITCH=0
.include continuous/models.spice
* comment
.include "corners/tt.spice"
.endl tt
.lib ss
.lib other.lib ss_inner
.endl ss
.lib ff
.param MC_MM_SWITCH=0
.endl ff
"""


@pytest.fixture
def kit(tmp_path, monkeypatch):
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    (combined / "corners").mkdir()
    (combined / "continuous" / "models.spice").write_text("* models\n")
    (combined / "corners" / "tt.spice").write_text("* tt\n")
    (combined / "sky130.lib.spice").write_text(SECTION)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return combined


def test_kit_lines_in_order_with_whole_paths(kit):
    assert spice.kit_lines("tt") == [
        ".param MC_MM_SWITCH=0",
        f'.include "{kit / "continuous" / "models.spice"}"',
        f'.include "{kit / "corners" / "tt.spice"}"',
    ]
    assert spice.kit_files("tt") == [kit / "continuous" / "models.spice", kit / "corners" / "tt.spice"]


@pytest.mark.parametrize("corner", ["sf", "ss", "ff"])
def test_kit_section_missing_nested_or_empty_fails(kit, corner):
    with pytest.raises(spice.SimulationError):
        spice.kit_lines(corner)


def test_kit_missing_include_fails(kit):
    (kit / "corners" / "tt.spice").unlink()
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.kit_lines("tt")


def test_kit_missing_library_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SimulationError):
        spice.kit_lines("tt")


def test_figures_names_the_missing():
    found = spice.figures("vref_v = 1.2\nnoise\n", ["vref_v"])
    assert found == {"vref_v": 1.2}
    with pytest.raises(spice.SimulationError, match="idd_ua"):
        spice.figures("vref_v = 1.2\n", ["vref_v", "idd_ua"])


# operating points that ngspice failed to find

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def ngspice_says(monkeypatch):
    def install(stdout="", stderr=""):
        def fake(command, **options):
            return subprocess.CompletedProcess(command, 0, stdout=stdout, stderr=stderr)
        monkeypatch.setattr(spice.subprocess, "run", fake)
    return install


def test_fallback_lines_found():
    assert spice.operating_point_failures((CASES / "ngspice_op_fallback.txt").read_text()) == [
        "Warning: source stepping failed", "Note: Transient op started", "Note: Transient op finished successfully"]
    assert spice.operating_point_failures((CASES / "ngspice_op_stepping.txt").read_text()) == []


@pytest.mark.parametrize("stream", ["stdout", "stderr"])
def test_run_refuses_transient_fallback(tmp_path, ngspice_says, stream):
    ngspice_says(**{stream: (CASES / "ngspice_op_fallback.txt").read_text()})
    with pytest.raises(spice.SimulationError, match="fixture: an operating point failed"):
        spice.run("* deck\n.end\n", tmp_path, "fixture")
    assert "Transient op started" in (tmp_path / "fixture.log").read_text()


def test_run_takes_completed_stepping(tmp_path, ngspice_says):
    log = (CASES / "ngspice_op_stepping.txt").read_text()
    ngspice_says(log)
    assert spice.run("* deck\n.end\n", tmp_path, "fixture") == log
