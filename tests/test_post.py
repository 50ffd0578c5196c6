import math

import numpy as np
import pytest

from storb import post
from storb.live import expected_vref

DVBE = 8.617333e-5 * 300.15 * math.log(8)
NODES = {"v(vdda)": 3.3, "v(tk)": 27.0, "b1": 0.713, "b2": 0.713 + 1.05 * DVBE, "gate": 2.3}


def live_nodes(loops, vref):
    found = {"v(vref)": vref}
    for name, value in NODES.items():
        if name in ("b1", "b2"):
            name = f"v({loops}.xcore.{name})"
        elif name == "gate":
            name = f"v({loops}.gate)"
        found[name] = value
    return found


def raw_text(vectors, plotname="Operating Point"):
    names = list(vectors)
    columns = [np.atleast_1d(vectors[name]) for name in names]
    complex_values = any(np.iscomplexobj(column) for column in columns)
    lines = ["Title: test", "Date: none", f"Plotname: {plotname}", f"Flags: {'complex' if complex_values else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(columns[0])):
        for index, column in enumerate(columns):
            value = column[point]
            text = f"{value.real:.15e},{value.imag:.15e}" if complex_values else f"{value:.15e}"
            lines.append(f" {point}\t{text}" if index == 0 else f"\t{text}")
        lines.append("")
    return "\n".join(lines) + "\n"


def wrdata_text(vectors):
    names = list(vectors)
    columns = np.column_stack([np.broadcast_to(vectors[name], np.shape(vectors[names[0]])) for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in columns]
    return "\n".join(lines) + "\n"


def run_post(folder, bench, monkeypatch, capsys, stream="err"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main([bench])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return status, figures, out if stream == "out" else err


# supply rejection: a one-pole transfer from the supply, a different low-frequency rejection at each code

REJECTION_DB = {0: 78.0, 127: 84.0, 128: 77.0, 255: 85.0}


def psrr_folder(folder, dead_code=None):
    freqs = 10 ** (np.arange(141) / 20)
    for code, rejection in REJECTION_DB.items():
        vref = expected_vref(code) - 0.006 + (0.09 if code == dead_code else 0)
        (folder / f"psrr_op_code_{code}.raw").write_text(raw_text(live_nodes("xdut.xloops", vref)))
        transfer = 10 ** (-rejection / 20) / (1 + 1j * freqs / 1e4) * (1 + 1j * freqs / 1e3)
        (folder / f"psrr_code_{code}.raw").write_text(raw_text({"frequency": freqs + 0j, "v(vref)": transfer},
                                                                "AC Analysis"))
    return folder


def test_psrr_known_answer(tmp_path, monkeypatch, capsys):
    status, figures, err = run_post(psrr_folder(tmp_path), "psrr", monkeypatch, capsys)
    assert status == 0, err
    # a zero at 1 kHz and a pole at 10 kHz: 10 Hz sits on the low-frequency level, 100 kHz about 20 dB lower
    assert figures["psrr_10hz_code0_db"] == pytest.approx(78.0, abs=0.01)
    assert figures["psrr_100khz_code255_db"] == pytest.approx(85.0 - 10 * math.log10((1 + 100**2) / (1 + 10**2)),
                                                              abs=0.01)
    assert figures["psrr_10hz_db"] == pytest.approx(77.0, abs=0.01)
    assert figures["psrr_100khz_db"] == pytest.approx(figures["psrr_100khz_code128_db"])
    assert figures["psrr_10hz_spread_db"] == pytest.approx(8.0, abs=0.01)


def test_psrr_dead_code_prints_no_figures(tmp_path, monkeypatch, capsys):
    status, figures, out = run_post(psrr_folder(tmp_path, dead_code=127), "psrr", monkeypatch, capsys, stream="out")
    assert status == 0 and not figures
    assert "code 127: operating point not live" in out


@pytest.mark.parametrize("fault", ["missing", "empty", "garbled"])
def test_psrr_bad_file_fails(tmp_path, monkeypatch, capsys, fault):
    path = psrr_folder(tmp_path) / "psrr_code_255.raw"
    if fault == "missing":
        path.unlink()
    elif fault == "empty":
        path.write_text("")
    else:
        path.write_text(path.read_text().replace("e-0", "x-0", 1))
    status, figures, _ = run_post(tmp_path, "psrr", monkeypatch, capsys)
    assert status == 1 and not figures


# start-up: VREF recovers exponentially from each run's start

TAU = 1e-6


def startup_folder(folder, vop_error=0.0):
    time = np.arange(6001) * 10e-9
    for run, (code, start) in post.STARTUP_RUNS.items():
        final = expected_vref(code) - 0.006
        before = 0.0 if run < 5 else final + 0.001
        vref = np.where(time < start, before, final - 0.05 * np.exp(-(time - start) / TAU))
        vectors = {"time": time, "v(vref)": vref, "v(vdda)": 3.3, "v(xdut.xloops.xcore.b2)": NODES["b2"],
                   "v(xdut.xloops.xcore.b1)": NODES["b1"], "v(xdut.xloops.gate)": 2.3, "v(xdut.xloops.tail)": 2.35,
                   "v(tk)": 27.0, "i(vdda)": -5.9e-6 - run * 1e-9}
        for device, current in zip(post.STARTUP_DEVICES.values(), (-1e-17, 9e-11, -3e-9 * run)):
            vectors[device] = current
        (folder / f"startup_run_{run}.txt").write_text(wrdata_text(vectors))
        (folder / f"startup_op_run_{run}.raw").write_text(raw_text({"v(vref)": final + vop_error}))
    return folder


def test_startup_known_answer(tmp_path, monkeypatch, capsys):
    status, figures, err = run_post(startup_folder(tmp_path), "startup", monkeypatch, capsys)
    assert status == 0, err
    settle_us = TAU * math.log(0.05 / (0.01 * 1.194)) * 1e6
    assert figures["t_settle_code128_us"] == pytest.approx(settle_us, abs=0.011)
    assert figures["t_settle_code0_us"] > figures["t_settle_code128_us"] > figures["t_settle_code255_us"]
    assert figures["t_settle_us"] == figures["t_settle_code0_us"]
    assert figures["vref_v"] == pytest.approx(1.194, abs=1e-6)
    assert figures["code_step_dip_mv"] == pytest.approx(50.0, abs=1e-3)
    assert figures["code_step_rise_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["idd_ua"] == pytest.approx(5.902)
    assert figures["startup_idle_na"] == pytest.approx(9.0)
    assert figures["tail_vsd_mv"] == pytest.approx(950.0)


def test_startup_final_vref_off_the_operating_point_fails(tmp_path, monkeypatch, capsys):
    status, figures, out = run_post(startup_folder(tmp_path, vop_error=0.002), "startup", monkeypatch, capsys,
                                    stream="out")
    assert status == 0 and not figures
    assert "operating point" in out


@pytest.mark.parametrize("fault", ["missing", "empty", "garbled"])
def test_startup_bad_file_fails(tmp_path, monkeypatch, capsys, fault):
    path = startup_folder(tmp_path) / "startup_run_4.txt"
    if fault == "missing":
        path.unlink()
    elif fault == "empty":
        path.write_text("")
    else:
        lines = path.read_text().splitlines()
        lines[3000] = lines[3000].replace("e", "q", 1)
        path.write_text("\n".join(lines))
    status, figures, _ = run_post(tmp_path, "startup", monkeypatch, capsys)
    assert status == 1 and not figures


# core: the family of the zero-TC test, written as operating points in the deck's order (27 C up, then down),
# with an input offset of 0.9 mV at 27 C falling 10 uV/C at code 0 and a constant -0.4 mV at code 255

CORE_ORDER = list(range(27, 126)) + list(range(26, -41, -1))
OFFSETS_MV = {0: lambda temp: 0.9 - 0.01 * (temp - 27), 255: lambda temp: -0.4}


def core_point(code, temp):
    a, b = {0: (1.15, -2e-4), 255: (1.27, 3e-4)}[code]
    vectors = {**live_nodes("xdut.xloops", a + b * (temp - 42)), "v(tk)": float(temp)}
    vectors["v(xdut.xloops.xcore.b2)"] = NODES["b1"] + 1.05 * 8.617333e-5 * (temp + 273.15) * math.log(8)
    offset = OFFSETS_MV[code](temp) * 1e-3
    vectors["v(xdut.xloops.e1)"] = 1.1 + offset / 2
    vectors["v(xdut.xloops.e2)"] = 1.1 - offset / 2
    return raw_text({name: np.array([value]) for name, value in vectors.items()})


def core_folder(folder, order=CORE_ORDER):
    for code in post.CORE_CODES:
        (folder / f"core_code_{code}.raw").write_text("".join(core_point(code, temp) for temp in order))
    return folder


def test_core_known_answer(tmp_path, monkeypatch, capsys):
    status, figures, err = run_post(core_folder(tmp_path), "core", monkeypatch, capsys)
    assert status == 0, err
    assert figures["v0_v"] == pytest.approx(1.198, abs=1e-7)
    box_mv = abs(-2e-4 + 5e-4 * 0.047 / 0.1125) * 165 * 1000
    assert figures["core_box_mv"] == pytest.approx(box_mv, rel=1e-6)
    assert figures["core_tc_ppm"] == pytest.approx(box_mv / (1.2 * 165) * 1000, rel=1e-6)
    assert figures["amp_offset_mv"] == pytest.approx(1.57, abs=1e-6)
    assert figures["amp_offset_27c_mv"] == pytest.approx(0.9, abs=1e-6)


def test_core_offset_worst_at_the_other_code(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(OFFSETS_MV, 255, lambda temp: -2.5 if temp == 80 else -0.4)
    status, figures, err = run_post(core_folder(tmp_path), "core", monkeypatch, capsys)
    assert status == 0, err
    assert figures["amp_offset_mv"] == pytest.approx(2.5, abs=1e-6)
    assert figures["amp_offset_27c_mv"] == pytest.approx(0.9, abs=1e-6)


@pytest.mark.parametrize("order", [CORE_ORDER[:-1], CORE_ORDER + [60], CORE_ORDER[:-1] + [60]])
def test_core_missing_or_repeated_point_fails(tmp_path, monkeypatch, capsys, order):
    status, figures, err = run_post(core_folder(tmp_path, order), "core", monkeypatch, capsys)
    assert status == 1 and not figures


def test_core_without_inputs_fails(tmp_path, monkeypatch, capsys):
    core_folder(tmp_path)
    path = tmp_path / "core_code_255.raw"
    path.write_text(path.read_text().replace("v(xdut.xloops.e2)", "v(xdut.xloops.e3)"))
    status, figures, err = run_post(tmp_path, "core", monkeypatch, capsys)
    assert status == 1 and not figures
    assert "e2" in err


def test_core_dead_point_prints_no_figures(tmp_path, monkeypatch, capsys):
    core_folder(tmp_path)
    path = tmp_path / "core_code_0.raw"
    plots = path.read_text().split("Title:")
    # the point at 80 C railed: VREF far off its window
    plots[CORE_ORDER.index(80) + 1] = core_point(0, 80).replace("Title:", "", 1).replace(
        f"{1.15 - 2e-4 * 38:.15e}", f"{2.17:.15e}")
    path.write_text("Title:".join(plots))
    status, figures, out = run_post(tmp_path, "core", monkeypatch, capsys, stream="out")
    assert status == 0 and not figures
    assert "not live" in out


@pytest.mark.parametrize("bench", sorted(post.BENCHES))
def test_empty_run_folder_fails(tmp_path, monkeypatch, capsys, bench):
    status, figures, err = run_post(tmp_path, bench, monkeypatch, capsys)
    assert status == 1 and not figures
    assert "no figures" in err


def test_unset_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["line"]) == 1
