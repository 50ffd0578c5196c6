"""Block fixtures of the model, simulated through the run's own netlist."""
import math
import os
from pathlib import Path

from storb import model, spice, trim, vectors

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
                      spice.bench_text(fixture), ".control", "set wr_singlescale", "set wr_vecnames", *control,
                      "let done = 1", "print done", ".endc", ".end", ""])


def read_run(path, names):
    columns = vectors.read_wrdata(path)
    if len(columns) != len(names):
        raise spice.SimulationError(f"{path.name} has {len(columns)} vectors, expected {len(names)}")
    return {name: [float(value) for value in column] for name, column in zip(names, columns.values())}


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


def fit(env, folder):
    """Model parameters at the corner and sample of the run, from the block fixtures."""
    folder = Path(folder)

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
    return parameters, residuals
