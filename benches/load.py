"""STORB with its trim register on VDDD, loaded by a tester, against the model."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy  # noqa: E402

from storb import blocks, live, measure, model, spice, vectors  # noqa: E402

CODE = 180
RTL = ("rtl/storb_trim_reg_cosim.v", "rtl/storb_trim_reg.sv")
LIBRARY = "storb_trim_reg_cosim.so"

# tester timing: RST_N low from 1 to 3 us, VDDA ramp from 1 to 11 us, eight bits at 1 MHz from
# 76 us, LATCH at 86 us; the core's slow settling below 1% (the filtered mirror line) takes about
# 50 us, so VREF is read over 70 to 75 us and again 45 us after LATCH
BIT_START_US = 76.0
BIT_US = 1.0
LATCH_US = 86.0
BEFORE_US = (70.0, 75.0)
AFTER_US = (131.0, 136.0)
STOP_US = 136.0
EDGE_NS = 5.0


def build_register(folder):
    """Verilator model of the register for d_cosim, built in the run folder."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise spice.SimulationError("ngspice not found")
    for path in RTL:
        shutil.copy(spice.PROJECT_DIR / path, folder / Path(path).name)
    result = subprocess.run(["ngspice", "vlnggen", "--", "-sv", *(Path(path).name for path in RTL)],
                            cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "vlnggen.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / LIBRARY).is_file():
        raise spice.SimulationError(f"vlnggen did not build {LIBRARY}, see {folder / 'vlnggen.log'}")


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {level}" for time, level in points) + ")"


def level_steps(levels, start_us, width_us):
    """PWL points of a serial signal that holds each level for one bit."""
    edge = EDGE_NS * 1e-9
    points = [(0.0, "0")]
    previous = "0"
    for index, level in enumerate(levels):
        time = (start_us + index * width_us) * 1e-6
        if level != previous:
            points += [(time, previous), (time + edge, level)]
            previous = level
    end = (start_us + len(levels) * width_us) * 1e-6
    if previous != "0":
        points += [(end, previous), (end + edge, "0")]
    return points


def pulses(starts_us, width_us):
    edge = EDGE_NS * 1e-9
    points = [(0.0, "0")]
    for start in starts_us:
        rise = start * 1e-6
        fall = (start + width_us) * 1e-6
        points += [(rise, "0"), (rise + edge, "{vddd}"), (fall, "{vddd}"), (fall + edge, "0")]
    return points


def stimulus(code):
    bits = [(code >> (7 - index)) & 1 for index in range(8)]
    sdi = level_steps(["{vddd}" if bit else "0" for bit in bits], BIT_START_US - 0.5, BIT_US)
    clock = pulses([BIT_START_US + index * BIT_US for index in range(8)], BIT_US / 2)
    latch = pulses([LATCH_US], 1.0)
    # RST_N starts high: the register's model resets on a falling edge, which a pin low from zero lacks
    reset = [(0.0, "{vddd}"), (1e-6, "{vddd}"), (1e-6 + EDGE_NS * 1e-9, "0"), (3e-6, "0"),
             (3e-6 + EDGE_NS * 1e-9, "{vddd}")]
    return {"clk": clock, "sdi": sdi, "latch": latch, "rst_n": reset}


def deck(env, code):
    drive = stimulus(code)
    lines = [
        "STORB with its trim register: power-up, serial load and latch",
        spice.netlist_lines(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]),
        ".option reltol=1e-4",
        "",
        "* supplies through their source impedance, VDDD first",
        f"vdda vdda_s 0 pwl(0 0 1u 0 11u {{vdd}})",
        "rsa vdda_s vdda 10",
        "vddd vddd_s 0 pwl(0 0 0.1u 0 0.3u {vddd})",
        "rsd vddd_s vddd 10",
        "",
        "* tester through 1 kohm into the register's pins",
    ]
    for name, points in drive.items():
        lines += [f"v{name} {name}_s 0 {pwl(points)}", f"r{name} {name}_s {name} 1k", f"c{name} {name} 0 100f"]
    lines += [
        "",
        "* register on VDDD between bridges, its outputs through 1 kohm into the trim pins",
        "aadc [clk rst_n sdi latch] [dclk drst_n dsdi dlatch] vddd_in",
        ".model vddd_in adc_bridge (in_low = {0.3 * vddd} in_high = {0.7 * vddd})",
        "areg [dclk drst_n dsdi dlatch] [dsdo dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0] trim_reg",
        f'.model trim_reg d_cosim simulation = "./{LIBRARY}"',
        "adac [dsdo dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0] [sdo q7 q6 q5 q4 q3 q2 q1 q0] vddd_out",
        ".model vddd_out dac_bridge (out_low = 0 out_high = {vddd} t_rise = 5n t_fall = 5n)",
        *(f"rq{bit} q{bit} n{bit} 1k" for bit in range(8)),
        "",
        "xdut vdda vddd 0 vref n0 n1 n2 n3 n4 n5 n6 n7 storb",
        "cload vref 0 2p",
        "btemp tk 0 v=temper",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(vref) v(vdda) v(xdut.xloops.xcore.b1) v(xdut.xloops.xcore.b2) v(xdut.xloops.gate) v(tk)",
        "save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(sdo)",
        f"tran 10n {STOP_US}u",
        "wrdata load_wave.txt v(vref) v(vdda) v(xdut.xloops.xcore.b1) v(xdut.xloops.xcore.b2) v(xdut.xloops.gate) "
        "v(tk) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


WAVE = {"vref": "v(vref)", "vdda": "v(vdda)", "b1": "v(xdut.xloops.xcore.b1)", "b2": "v(xdut.xloops.xcore.b2)",
        "gate": "v(xdut.xloops.gate)", "temp_c": "v(tk)"} | {f"q{bit}": f"v(q{bit})" for bit in range(8)}


def window(time, wave, window_us):
    """Every vector's points inside a window of the run."""
    start, stop = (edge * 1e-6 for edge in window_us)
    picked = (time >= start) & (time <= stop)
    if numpy.count_nonzero(picked) < 3:
        raise spice.SimulationError(f"fewer than three points in {window_us} us")
    return {name: values[picked] for name, values in wave.items()}


def latched_code(points, vddd):
    code = 0
    for bit in range(8):
        levels = points[f"q{bit}"] / vddd
        high = levels > 0.5
        if numpy.any((levels > 0.1) & (levels < 0.9)) or numpy.any(high != high[0]):
            raise spice.SimulationError(f"TRIM[{bit}] is no steady logic level")
        code |= int(high[0]) << bit
    return code


def agreement_mv(errors):
    """Largest size of VREF less the model's value over the readings, in mV. A reading that equals the
    model exactly was not simulated against it, so it fails rather than passing as perfect agreement."""
    if not isinstance(errors, dict):
        raise ValueError("no readings to compare")
    _, worst = measure.largest_difference(errors, dict.fromkeys(errors, 0.0))
    exact = [label for label, error in errors.items() if error == 0]
    if exact:
        raise ValueError(f"VREF {', '.join(exact)} equals the model's value exactly")
    return abs(worst) * 1e3


def main():
    env = spice.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])

    # the model at this run's corner and sample, from its own block fixtures
    parameters, _ = blocks.fit(env, folder)
    fitted = model.Model(parameters)

    build_register(folder)
    spice.run(deck(env, CODE), folder, "load")
    found = vectors.read_wrdata(folder / "load_wave.txt", list(WAVE.values()))
    if "time" not in found:
        raise spice.SimulationError("load_wave.txt has no time scale")
    time = numpy.asarray(found["time"], dtype=float)
    wave = {name: numpy.asarray(found[vector], dtype=float) for name, vector in WAVE.items()}

    figures = {}
    errors = {}
    for label, span in (("before", BEFORE_US), ("after", AFTER_US)):
        points = window(time, wave, span)
        code = latched_code(points, vddd)
        check = live.check(points["vref"], points["b1"], points["b2"], points["temp_c"], points["vdda"],
                           points["gate"], live.expected_vref(code))
        print(f"{label}: code {code}, {check}")
        vref = measure.window_average(time, wave["vref"], span[0] * 1e-6, span[1] * 1e-6)
        predicted = fitted.vref(temp_c, code)
        figures |= {f"code_{label}": f"{code}", f"vref_{label}_v": f"{vref:.6f}",
                    f"model_{label}_v": f"{predicted:.6f}", f"err_{label}_mv": f"{(vref - predicted) * 1e3:.4f}"}
        errors[label] = vref - predicted

    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"err_mv = {agreement_mv(errors):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError, KeyError) as error:
        print(f"load bench: {error}", file=sys.stderr)
        sys.exit(1)
