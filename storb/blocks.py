"""Block fixtures of the model, simulated through the run's own netlist."""
import math
import os
import re
from pathlib import Path

from storb import model, spice, trim, vectors

STRING_LEVELS = (0.75, 1.0, 1.3)
STRING_VECTORS = ("v(rtop) v(xcore.b2) v(xcore.b1) v(xcore.bq1) v(xcore.eq3) v(e1) v(e2) i(vhold1) i(vhold2) "
                  "v(ladder_top) "
                  + " ".join(f"v(xtrim.n{stage})" for stage in range(1, model.STAGES))
                  + " v(ladder_bottom) v(bar_short) v(bar_long)")
STRING_NAMES = ("temp", "rtop", "b2", "b1", "bq1", "eq3", "e1", "e2", "hold1", "hold2") + tuple(
    f"node{index}" for index in range(model.STAGES + 1)) + ("bar_short", "bar_long")

# the amplifier's offset is smooth in temperature, so its fixture steps 15 C to save run time
LOOP_SWEEP = (-40, 125, 15)
LOOP_TARGETS_V = (model.SERVO_TARGET_V, model.SERVO_TARGET_V + 0.05)
LOOP_VECTORS = "v(e1) v(e2) v(fsrc) v(gate) i(vie1) i(vie2) i(vtail) v(vdda)"
LOOP_NAMES = ("temp", "e1", "e2", "fsrc", "gate", "ie1", "ie2", "tail", "vdda")

SWEEP = (-40, 125, 5)


CORE = "storb_core"
BAR_MODEL = "sky130_fd_pr__res_high_po_0p69"


def _subcircuit(text, name):
    """Ports and devices of one subcircuit, each device as its name, nodes, model and parameters."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    found, ports, devices = None, None, None
    for card in cards:
        words = re.sub(r"\s*=\s*", "=", card).split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if ports is not None:
                raise ValueError(f"{name} is defined twice")
            ports, devices = [word.lower() for word in words[2:] if "=" not in word], []
        elif devices is None:
            continue
        elif keyword == ".ends":
            found, devices = (ports, devices), None
        elif keyword.startswith("."):
            raise ValueError(f"{words[0]} inside {name} is not read")
        else:
            positional = [word.lower() for word in words[1:] if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if not positional or values.get("m", "1") != "1" or values.get("mult", "1") != "1":
                raise ValueError(f"{words[0]} in {name} is not a plain device card")
            devices.append((words[0], positional[:-1], positional[-1], values))
    if found is None:
        raise ValueError(f"no complete subcircuit {name}")
    return found


def _chain(resistors, taps, start, end):
    """The one series chain of resistors from start to end whose inner nodes join two resistors and nothing else."""
    ends = {}
    for index, (first, second, _) in enumerate(resistors):
        if first != second:
            ends.setdefault(first, []).append(index)
            ends.setdefault(second, []).append(index)
    found = []
    for index in ends.get(start, []):
        node, chain = start, [index]
        while len(chain) <= len(resistors):
            first, second, _ = resistors[chain[-1]]
            node = second if node == first else first
            if node == end:
                found.append([resistors[link][2] for link in chain])
                break
            onward = [other for other in ends.get(node, []) if other != chain[-1]]
            if node in taps or len(onward) != 1:
                break
            chain.append(onward[0])
    if len(found) != 1:
        raise ValueError(f"{len(found)} chains of resistors from {start} to {end} in {CORE}")
    return found[0]


def core_sizes(netlist):
    """RB's and R1's bars and the PNP units on each leaking base, read from the core's netlist that the
    fixtures simulate, drawn or extracted."""
    try:
        text = Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read the netlist {netlist}: {error}") from None
    ports, devices = _subcircuit(text, CORE)
    resistors, taps = [], set(ports)
    units = {node: 0 for node in model.LEAKING_NODES}
    for name, nodes, kind, values in devices:
        # extracted wire capacitance carries no current at DC
        if name[0] in "cC":
            continue
        if "res_" in kind and len(nodes) == 3:
            resistors.append((nodes[0], nodes[1], (name, kind, values.get("l"))))
            continue
        if name[0] in "rR":
            raise ValueError(f"{name}: a plain resistor in {CORE} is not read")
        taps.update(nodes)
        if "pnp" in kind and len(nodes) == 3 and nodes[1] in units:
            units[nodes[1]] += 1

    # RB and R1 must be the fixture's own bars, so that their ratio follows the bars' body and ends
    bars = {}
    for label, start, end in (("rb_um", "b1", "bq1"), ("r1_um", "b2", "b1")):
        bars[label] = []
        for name, kind, length in _chain(resistors, taps, start, end):
            if kind != BAR_MODEL or length is None:
                raise ValueError(f"{name} between {start} and {end} is not a {BAR_MODEL} bar with a length")
            bars[label].append(float(length))
    if not units["b2"]:
        raise ValueError(f"no PNP unit has its base on b2 in {CORE}")
    return model.check_sizes({**bars, "units": units})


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
    shunt = [conductance for conductance, _ in model.shunt_points(runs[0])]
    for emit, pairs in runs.items():
        for level, run in pairs:
            check_string(run, emit, level, shunt)
    return runs[0], runs[1]


def check_string(run, emit, level, shunt):
    # every PNP conducts and every switch is in its state, or the fixture is not the circuit
    for index, temp in enumerate(run["temp"]):
        veb3 = run["eq3"][index]
        if not 0.3 < veb3 < 1.0:
            raise spice.SimulationError(f"string fixture: VEB3 {veb3} V at {temp} C, level {level}")
        if emit:
            veb2 = run["e2"][index] - run["b2"][index]
            current = model.string_current(level, temp)
            share = (current - veb2 * shunt[index]) / current
            if not 0.1 < share <= 1:
                raise spice.SimulationError(f"string fixture: rx takes {1 - share:.3f} of Q2's current at {temp} C")
            dvbe = (run["e1"][index] - run["bq1"][index]) - veb2
            ratio = dvbe / (model.thermal_voltage(temp) * math.log(8 / share))
            if not 0.9 < ratio < 1.1:
                raise spice.SimulationError(f"string fixture: dVBE is {ratio:.3f} of VT ln(8 IE1 / IE2) at {temp} C")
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
    sizes = core_sizes(env["SIGNOFF_NETLIST"])
    off, on = string_fixture(env, folder)
    parameters, residuals = model.fit_string(off, on, sizes)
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
