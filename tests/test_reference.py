import re
from pathlib import Path

import numpy as np
import pytest

from storb import reference, vectors

ROOT = Path(__file__).resolve().parent.parent


def cards(text, keyword):
    """Assignments of a deck's cards of one kind, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(keyword):
            found.update(re.findall(r"(\S+?)=(\{[^}]*\}|\S+)", line[len(keyword):]))
    return found


def test_drive_seeds_every_guided_node():
    drive = (ROOT / "benches" / "drive.spice").read_text()
    params = cards(drive, ".param")
    assert {name for name in params if name.startswith("guide_")} == {f"guide_{name}" for name in reference.GUIDES}
    assert all(params[f"seed_{name}"] == f"{{guide_{name}}}" for name in reference.GUIDES)
    nodesets = cards(drive, ".nodeset")
    assert nodesets == {f"v({node})": f"{{seed_{name}}}" for name, node in reference.GUIDES.items()}


def test_core_deck_and_trim_deck_start_from_drive():
    core = (ROOT / "benches" / "core.sp").read_text()
    assert ".include benches/drive.spice" in core
    assert not cards(core, ".nodeset") and not cards(core, ".param")
    assert "dc temp" not in core
    # the core deck starts each leg from every guide
    legs = [line.split()[2:] for line in core.splitlines() if line.strip().startswith("foreach node ")]
    assert set(legs[0]) == set(reference.GUIDES)


def test_seeded_sweep_visits_every_temperature_once_from_the_start():
    temps = list(range(-40, 126, 5))
    lines = reference.seeded_sweep(temps, 27, "write START", "write POINT").splitlines()
    legs = [line.split()[2:] for line in lines if line.startswith("foreach t ")]
    assert legs[0][0] == legs[1][0] == "27"
    assert [int(temp) for temp in legs[0][1:]] == [temp for temp in temps if temp > 27]
    assert [int(temp) for temp in legs[1][1:]] == [temp for temp in reversed(temps) if temp < 27]
    assert lines.count("write START") == 1 and lines.count("write POINT") == 2
    assert "dc temp" not in "\n".join(lines)
    # each leg starts from the guides, and every point refreshes every seed before the next
    assert lines.count("alterparam seed_$node = {guide_$node}") == 2
    for name in reference.GUIDES:
        assert lines.count(f"alterparam seed_{name} = $&seed") == 2



def test_guided_sweep_starts_every_point_from_the_node_sets():
    temps = list(range(-40, 126, 5))
    seeded = reference.seeded_sweep(temps, 27, "write START", "write POINT")
    guided = reference.seeded_sweep(temps, 27, "write START", "write POINT", neighbour=False)
    assert "$&seed" not in guided and "$&seed" in seeded
    # the same points in the same order, only the refresh of the seeds is gone
    strip = [line for line in seeded.splitlines() if "seed" not in line or "guide" in line]
    assert strip == guided.splitlines()

def plot(temp, vref, points=1):
    names = ["v(vref)", "v(tk)"]
    lines = ["Title: test", "Date: none", "Plotname: Operating Point", "Flags: real", "No. Variables: 2",
             f"No. Points: {points}", "Variables:"] + [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines += [f" {point}\t{vref:.15e}", f"\t{float(temp):.15e}", ""]
    return "\n".join(lines) + "\n"


def test_read_points_sorts_by_temperature(tmp_path):
    path = tmp_path / "points.raw"
    path.write_text("".join(plot(temp, 1.2 + temp * 1e-4) for temp in (27, 30, 25, -40, 125)))
    found = reference.read_points(path, ["v(vref)"], [-40, 25, 27, 30, 125])
    assert list(found["v(tk)"]) == [-40, 25, 27, 30, 125]
    assert found["v(vref)"] == pytest.approx(1.2 + np.array([-40, 25, 27, 30, 125]) * 1e-4, abs=1e-12)


@pytest.mark.parametrize("text, names", [
    ("".join(plot(temp, 1.2) for temp in (27, 30)), ["v(vref)"]),
    ("".join(plot(temp, 1.2) for temp in (27, 30, 25, 30)), ["v(vref)"]),
    ("".join(plot(temp, 1.2) for temp in (27, 30, 26)), ["v(vref)"]),
    ("".join(plot(temp, 1.2) for temp in (27, 30, 25)), ["v(vref)", "v(gate)"]),
    (plot(27, 1.2) + plot(30, 1.2, points=2) + plot(25, 1.2), ["v(vref)"]),
    (plot(27, 1.2) + plot(30, 1.2).replace("e+00", "x+00", 1) + plot(25, 1.2), ["v(vref)"]),
    ("", ["v(vref)"]),
])
def test_read_points_rejects(tmp_path, text, names):
    path = tmp_path / "points.raw"
    path.write_text(text)
    with pytest.raises(vectors.VectorError):
        reference.read_points(path, names, [25, 27, 30])


def test_read_points_needs_the_file(tmp_path):
    with pytest.raises(vectors.VectorError):
        reference.read_points(tmp_path / "missing.raw", ["v(vref)"], [27])


def test_write_table_reads_back(tmp_path):
    columns = {"v(tk)": np.array([-40.0, 27.0, 125.0]), "v(vref)": np.array([1.19546, 1.2, 1.19601])}
    reference.write_table(tmp_path / "sweep.txt", columns)
    found = vectors.read_wrdata(tmp_path / "sweep.txt", list(columns))
    for name, values in columns.items():
        assert found[name] == pytest.approx(values, abs=1e-12)
