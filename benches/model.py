import importlib.util
import math
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from storb import measure, model, spice, trim  # noqa: E402

_spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
trim_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim_bench)

STRING_LEVELS = (0.75, 1.0, 1.3)
STRING_VECTORS = ("v(rtop) v(xcore.b2) v(xcore.b1) v(xcore.bq1) v(xcore.eq3) v(e1) v(e2) v(ladder_top) "
                  + " ".join(f"v(xtrim.n{stage})" for stage in range(1, model.STAGES))
                  + " v(ladder_bottom) v(bar_short) v(bar_long)")
STRING_NAMES = ("temp", "rtop", "b2", "b1", "bq1", "eq3", "e1", "e2") + tuple(
    f"node{index}" for index in range(model.STAGES + 1)) + ("bar_short", "bar_long")

# the amplifier's offset is smooth in temperature, so its fixture steps 15 C to save run time
LOOP_SWEEP = (-40, 125, 15)
LOOP_TARGETS_V = (model.SERVO_TARGET_V, model.SERVO_TARGET_V + 0.05)
LOOP_VECTORS = "v(e1) v(e2) v(fsrc) v(gate) i(vie1) i(vie2) i(vtail) v(vdda)"
LOOP_NAMES = ("temp", "e1", "e2", "fsrc", "gate", "ie1", "ie2", "tail", "vdda")

SWEEP = (-40, 125, 5)


def fixture_deck(title, fixture, control, env):
    return "\n".join([title, spice.netlist_lines(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]),
                      spice.bench_text(fixture), ".control", "set wr_singlescale", *control,
                      "let done = 1", "print done", ".endc", ".end", ""])


def read_run(path, names):
    columns = measure.read_table(path)
    if len(columns) != len(names):
        raise spice.SimulationError(f"{path.name} has {len(columns)} columns, expected {len(names)}")
    return dict(zip(names, columns))


def string_fixture(env, folder):
    start, stop, step = SWEEP
    control = []
    # emitters off with every switch closed, then on with every switch open
    for emit, code in ((0, 0), (1, 255)):
        for index, level in enumerate(STRING_LEVELS):
            control += [f"alterparam code = {code}", f"alterparam emit = {emit}", f"alterparam level = {level}",
                        "reset", f"dc temp {start} {stop} {step}",
                        f"wrdata string_{emit}_{index} {STRING_VECTORS}"]
    log = spice.run(fixture_deck("STORB model string fixture", "benches/model_string.sp", control, env),
                    folder, "model_string")
    spice.figures(log, ["done"])
    runs = {emit: [(level, read_run(folder / f"string_{emit}_{index}", STRING_NAMES))
                   for index, level in enumerate(STRING_LEVELS)] for emit in (0, 1)}
    points = (stop - start) // step + 1
    for emit, pairs in runs.items():
        for level, run in pairs:
            if len(run["temp"]) != points:
                raise spice.SimulationError(f"string fixture at level {level} has {len(run['temp'])} points")
            check_string(run, emit, level)
    return runs[0], runs[1]


def check_string(run, emit, level):
    # every PNP conducts and every switch is in its state, or the fixture is not the circuit
    for index, temp in enumerate(run["temp"]):
        veb3 = run["eq3"][index]
        if not 0.3 < veb3 < 1.0:
            raise spice.SimulationError(f"string fixture: VEB3 {veb3} V at {temp} C, level {level}")
        if emit:
            dvbe = (run["e1"][index] - run["bq1"][index]) - (run["e2"][index] - run["b2"][index])
            ratio = dvbe / (model.thermal_voltage(temp) * math.log(8))
            if not 0.9 < ratio < 1.1:
                raise spice.SimulationError(f"string fixture: dVBE is {ratio:.3f} of VT ln 8 at {temp} C")
        drops = [run[f"node{stage}"][index] - run[f"node{stage + 1}"][index] for stage in range(model.STAGES)]
        # a closed switch well inside the ladder's 400 ohm budget, an open stage within a factor of 4
        # of its 2^k LSB, so a segment of the wrong size still reaches the model's table
        for stage, drop in enumerate(drops):
            expected = 625e-6 * 2**stage
            if emit and not 0.25 * expected < drop < 4 * expected:
                raise spice.SimulationError(f"ladder stage {stage} open drops {drop} V at {temp} C")
            if not emit and not 0 < drop < 100e-6:
                raise spice.SimulationError(f"ladder stage {stage} closed drops {drop} V at {temp} C")


def loop_fixture(env, folder, current):
    start, stop, step = LOOP_SWEEP
    # the fixture's current is current_27 (1 + tc1 dT + tc2 dT^2), the fit's polynomial is in dT / 100 K
    control = [f"alterparam current_27 = {current[0]:.6e}",
               f"alterparam current_tc1 = {current[1] / current[0] / 100:.6e}",
               f"alterparam current_tc2 = {current[2] / current[0] / 1e4:.6e}", "reset"]
    for index, target in enumerate(LOOP_TARGETS_V):
        control += [f"alter vtarget dc = {target}", "op", f"dc temp {start} {stop} {step}",
                    f"wrdata loop_{index} {LOOP_VECTORS}"]
    log = spice.run(fixture_deck("STORB model loop fixture", "benches/model_loop.sp", control, env),
                    folder, "model_loop")
    spice.figures(log, ["done"])
    runs = [read_run(folder / f"loop_{index}", LOOP_NAMES) for index in range(len(LOOP_TARGETS_V))]
    for target, run in zip(LOOP_TARGETS_V, runs):
        if len(run["temp"]) != (stop - start) // step + 1:
            raise spice.SimulationError(f"loop fixture has {len(run['temp'])} points")
        for index, temp in enumerate(run["temp"]):
            gate, vdda = run["gate"][index], run["vdda"][index]
            offset = run["e1"][index] - run["e2"][index]
            if abs(run["fsrc"][index] - target) > 0.02 or not 0.3 < gate < vdda - 0.3:
                raise spice.SimulationError(f"loop fixture not live at {temp} C: follower source "
                                            f"{run['fsrc'][index]} V, gate {gate} V")
            if abs(offset) > 0.02:
                raise spice.SimulationError(f"loop fixture: offset {offset * 1e3:.2f} mV at {temp} C")
    return runs


def transistors(env, folder, table, constants):
    """The whole reference, read and trimmed as the trim bench does it."""
    body = (f"set temp = {trim_bench.TRIM_TEMP_C}\nop\nlet vref_meas = v(vref)\nprint vref_meas\n"
            + trim_bench.LIVE)
    log = spice.run(trim_bench.deck("STORB model bench, reading at code 128", body, 128, env), folder,
                    "transistor_reading")
    found = spice.figures(log, ["vref_meas", "vmin", "vmax", "rmin", "rmax", "margin"])
    if not trim_bench.live(found):
        raise spice.SimulationError(f"reading taken from a dead operating point: {found}")
    reading = found["vref_meas"]
    code = trim.choose_code(reading, table, constants).code

    start, stop, step = SWEEP
    body = (f"dc temp {start} {stop} {step}\nwrdata transistor_vref v(vref)\n" + trim_bench.LIVE
            + f"set temp = {trim_bench.TRIM_TEMP_C}\nop\nlet vref_trim = v(vref)\nprint vref_trim\n")
    log = spice.run(trim_bench.deck("STORB model bench, trimmed over temperature", body, code, env), folder,
                    "transistor_sweep")
    found = spice.figures(log, ["vmin", "vmax", "rmin", "rmax", "margin", "vref_trim"])
    if not trim_bench.live(found) or not abs(found["vref_trim"] - 1.200) < 0.08:
        raise spice.SimulationError(f"trimmed part not live over temperature: {found}")
    temps, volts = measure.read_table(folder / "transistor_vref")[:2]
    if len(temps) != (stop - start) // step + 1:
        raise spice.SimulationError(f"temperature sweep has {len(temps)} points")
    return reading, code, temps + [float(trim_bench.TRIM_TEMP_C)], volts + [found["vref_trim"]]


def main():
    env = spice.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    table = trim.load_table(trim.DEFAULT_TABLE)
    constants = trim.load_constants(trim.DEFAULT_CONSTANTS)
    started = time.monotonic()

    # string, PNPs, ladder and resistors, then the string current they set
    off, on = string_fixture(env, folder)
    parameters, residuals = model.fit_string(off, on)
    rough = model.Model(model.preliminary(parameters))
    temps = [float(temp) for temp in range(*LOOP_SWEEP[:2], 5)] + [float(LOOP_SWEEP[1])]
    current, _ = model.fit_polynomial(temps, [rough.solve(temp, trim.MEAS_CODE).current for temp in temps], 3)

    # mirror and amplifier at that current
    loop = loop_fixture(env, folder, current)
    parameters, loop_residuals = model.fit_loop(parameters, loop, current)
    residuals.update(loop_residuals)
    parameters["corner"] = os.environ.get("SIGNOFF_CORNER") or "unknown"
    model.save_parameters(parameters, folder / "model_parameters.json")
    fixtures_s = time.monotonic() - started

    fitted = model.Model(parameters)
    part = model.trimmed(fitted, table, constants)
    reading, code, temps, volts = transistors(env, folder, table, constants)
    if sorted(temps) != sorted(part.temps):
        raise spice.SimulationError("model and transistors are on different temperature points")
    ours = dict(zip(part.temps, part.volts))
    errors = [ours[temp] - volt for temp, volt in zip(temps, volts)]
    worst = max(errors, key=abs)

    point = fitted.solve(model.TRIM_C, trim.MEAS_CODE)
    r1 = fitted.resistor("r1", model.TRIM_C)
    print(f"err_mv = {abs(worst) * 1e3:.4f}")
    print(f"err_signed_mv = {worst * 1e3:.4f}")
    print(f"err_at_c = {temps[errors.index(worst)]:.0f}")
    print(f"box_ppm = {part.box_ppm:.4f}")
    print(f"box_transistors_ppm = {measure.box_tc_ppm(temps, volts):.4f}")
    print(f"vref_meas_model_v = {part.reading:.6f}")
    print(f"vref_meas_transistors_v = {reading:.6f}")
    print(f"code_model = {part.code}")
    print(f"code_transistors = {code}")
    print(f"vref_trim_model_v = {part.vref_trim:.6f}")
    print(f"vref_trim_transistors_v = {volts[-1]:.6f}")
    print(f"dvbe_mv = {point.dvbe * 1e3:.4f}")
    print(f"string_current_ua = {point.current * 1e6:.4f}")
    print(f"offset_mv = {point.offset * 1e3:.4f}")
    print(f"offset_gain = {(fitted.resistor('r2', 27) + point.ladder) / r1 + 1:.4f}")
    print(f"ib1_na = {point.ib1 * 1e9:.3f}")
    print(f"ib2_na = {point.ib2 * 1e9:.3f}")
    print(f"mirror_ratio = {model.polynomial(parameters['mirror']['e1'], 27) / model.polynomial(parameters['mirror']['e2'], 27):.6f}")
    print(f"r1_kohm = {r1 / 1e3:.4f}")
    print(f"body_tc1_ppm = {parameters['bar']['body_ohm_per_um'][1] / parameters['bar']['body_ohm_per_um'][0] * 1e4:.2f}")
    print(f"end_tc1_ppm = {parameters['bar']['end_ohm'][1] / parameters['bar']['end_ohm'][0] * 1e4:.2f}")
    for name in ("junction.q1", "junction.q2", "junction.q3"):
        print(f"fit_{name.replace('.', '_')}_uv = {residuals[name] * 1e6:.3f}")
    print(f"fit_offset_uv = {residuals['amplifier.offset_v'] * 1e6:.3f}")
    print(f"fixtures_s = {fixtures_s:.1f}")
    print(f"run_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
