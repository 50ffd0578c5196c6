"""Plots of the datasheet, from the files that the benches of the latest signoff run wrote."""
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from storb import model, vectors  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (5.0, 3.2)
DPI = 90


class PlotError(ValueError):
    pass


def wrdata(path, names):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    return vectors.read_wrdata(path, names)


def raw(path, names):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    return vectors.read_raw_plot(path, names)


def figure(title, xlabel, ylabel):
    fig, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.set_title(title, fontsize=10)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, which="both", alpha=0.3)
    return fig, axis


def save(fig, folder, name, files):
    path = Path(folder) / name
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    files.append(path)
    return name


def vref_temperature(run, folder, files):
    fig, axis = figure("VREF after trim", "temperature (C)", "VREF (V)")
    samples = sorted((run / "spec" / "trim").glob("tt_temp_27_sample_*/trim_sweep.txt"))
    for index, path in enumerate(samples):
        data = wrdata(path, ["v(tk)", "v(vref)"])
        axis.plot(data["v(tk)"], data["v(vref)"], color="0.7", lw=0.8, label="tt, mismatch" if index == 0 else None)
    for corner in CORNERS:
        data = wrdata(run / "spec" / "trim" / f"{corner}_temp_27" / "trim_sweep.txt", ["v(tk)", "v(vref)"])
        axis.plot(data["v(tk)"], data["v(vref)"], color=COLOURS[corner], lw=1.5, label=corner)
    axis.legend(fontsize=8)
    return save(fig, folder, "datasheet_vref_temperature.png", files), len(samples)


def psrr(core_run, folder, files):
    fig, axis = figure("PSRR, extracted core, code 128", "frequency (Hz)", "PSRR (dB)")
    for corner in CORNERS:
        data = raw(core_run / "spec" / "psrr" / corner / "psrr_code_128.raw", ["frequency", "v(vref)"])
        axis.semilogx(data["frequency"].real, -20 * np.log10(np.abs(data["v(vref)"])), color=COLOURS[corner],
                      label=corner)
    axis.legend(fontsize=8)
    return save(fig, folder, "datasheet_psrr.png", files)


def noise(run, folder, files):
    fig, axis = figure("output noise density, code 128", "frequency (Hz)", "noise (nV/√Hz)")
    for corner in CORNERS:
        data = wrdata(run / "spec" / "noise" / corner / "noise_density.txt", ["frequency", "onoise_spectrum"])
        axis.loglog(data["frequency"], data["onoise_spectrum"] * 1e9, color=COLOURS[corner], label=corner)
    axis.legend(fontsize=8)
    return save(fig, folder, "datasheet_noise.png", files)


def startup(run, folder, files):
    fig, axis = figure("start-up, 10 µs VDDA ramp, code 128", "time (µs)", "voltage (V)")
    for corner in CORNERS:
        data = wrdata(run / "spec" / "startup" / corner / "startup_run_2.txt", ["time", "v(vref)", "v(vdda)"])
        axis.plot(data["time"] * 1e6, data["v(vref)"], color=COLOURS[corner], label=f"VREF, {corner}")
        axis.plot(data["time"] * 1e6, data["v(vdda)"], color=COLOURS[corner], lw=0.6, ls="--")
    axis.legend(fontsize=8)
    return save(fig, folder, "datasheet_startup.png", files)


def vref_code(run, folder, files):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.5), dpi=DPI, sharex=True)
    top.set_title("VREF and its step against code at 27 C (model)", fontsize=10)
    top.set_ylabel("VREF (V)")
    bottom.set_ylabel("step (mV)")
    bottom.set_xlabel("code")
    codes = np.arange(256)
    for corner in CORNERS:
        fitted = model.Model(model.load_parameters(run / "spec" / "model" / f"{corner}_temp_27" /
                                                   "model_parameters.json"))
        volts = np.array([fitted.vref(27.0, int(code)) for code in codes])
        top.plot(codes, volts, color=COLOURS[corner], label=corner)
        bottom.plot(codes[1:], np.diff(volts) * 1e3, color=COLOURS[corner], lw=0.8)
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    top.legend(fontsize=8)
    return save(fig, folder, "datasheet_vref_code.png", files)


def draw(run, core_run, folder):
    run, core_run = Path(run), Path(core_run)
    files = []
    temperature, samples = vref_temperature(run, folder, files)
    curves = "\n\n".join([
        f"![VREF against temperature]({temperature})\n\nTrimmed VREF from -40 to 125 C at the sign-off corners "
        f"and over {samples} mismatch runs at tt, each trimmed by the product procedure (`trim` bench).",
        f"![PSRR]({psrr(core_run, folder, files)})\n\nSupply rejection with the extracted core (`psrr` bench of "
        "`signoff/storb_core.toml`).",
        f"![noise]({noise(run, folder, files)})\n\nOutput noise density from `.noise` (`noise` bench).",
        f"![start-up]({startup(run, folder, files)})\n\nVREF (solid) and VDDA (dashed) after a 10 µs ramp "
        "(`startup` bench). VREF waits near 0.6 V while the mirror's filtered line charges the tail.",
        f"![VREF against code]({vref_code(run, folder, files)})\n\nVREF at 27 C against the code, and the step from "
        "each code to the next, from the model fitted at each corner (`model` bench). The step follows the string "
        "current, and the segments' switches and heads make it uneven, which the procedure's 256-code table carries.",
    ])
    return {"curves": curves, "files": files}

