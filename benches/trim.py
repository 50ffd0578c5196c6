"""Trim bench: one reading at code 128 and 27 C, the product trim procedure, then VREF
from -40 to 125 C at the code it chose."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from storb import measure, spice, trim  # noqa: E402

TRIM_TEMP_C = 27
# 5 C steps: the bow of a trimmed part is a few mV over 165 C, so the box misses at most a few uV
SWEEP = (-40, 125, 5)


def deck(title, body, code, env):
    return "\n".join([
        title,
        spice.netlist_lines(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]),
        spice.bench_text("benches/drive.spice"),
        ".control",
        f"alterparam code = {code}",
        "reset",
        body,
        ".endc",
        ".end",
        "",
    ])


LIVE = """
let dvbe = 8.617333e-5 * (v(tk) + 273.15) * ln(8)
let ratio = (v(xdut.xloops.xcore.b2) - v(xdut.xloops.xcore.b1)) / dvbe
let margin = min(vecmin(v(vdda) - v(xdut.xloops.gate)), vecmin(v(xdut.xloops.gate))) - 0.3
let vmin = vecmin(v(vref))
let vmax = vecmax(v(vref))
let rmin = vecmin(ratio)
let rmax = vecmax(ratio)
print vmin vmax rmin rmax margin
"""


# the reading is taken at code 128 and the trimmed part is aimed at 1.200 V, so both windows sit there
LIVE_CENTRE_V = 1.200
LIVE_HALF_WIDTH_V = 0.080


def live(found):
    return (LIVE_CENTRE_V - LIVE_HALF_WIDTH_V < found["vmin"] and found["vmax"] < LIVE_CENTRE_V + LIVE_HALF_WIDTH_V
            and found["rmin"] > 0.5 and found["rmax"] < 1.5 and found["margin"] > 0)


def main():
    env = spice.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])

    # tester reading at code 128
    body = f"set temp = {TRIM_TEMP_C}\nop\nlet vref_meas = v(vref)\nprint vref_meas\n" + LIVE
    log = spice.run(deck("STORB trim reading at code 128", body, 128, env), folder, "trim_reading")
    found = spice.figures(log, ["vref_meas", "vmin", "vmax", "rmin", "rmax", "margin"])
    if not live(found):
        raise spice.SimulationError(f"reading taken from a dead operating point: {found}")
    vmeas = found["vref_meas"]

    # product procedure, with the committed typical table only
    table = trim.load_table(trim.DEFAULT_TABLE)
    constants = trim.load_constants(trim.DEFAULT_CONSTANTS)
    result = trim.choose_code(vmeas, table, constants)
    code = result.code

    # trimmed part over temperature
    start, stop, step = SWEEP
    body = (f"dc temp {start} {stop} {step}\nwrdata vref_temp v(vref)\n" + LIVE
            + f"set temp = {TRIM_TEMP_C}\nop\nlet vref_trim = v(vref)\nprint vref_trim\n")
    log = spice.run(deck("STORB trimmed VREF over temperature", body, code, env), folder, "trim_sweep")
    found = spice.figures(log, ["vmin", "vmax", "rmin", "rmax", "margin", "vref_trim"])
    if not live(found):
        raise spice.SimulationError(f"trimmed part not live over temperature: {found}")
    columns = measure.read_table(folder / "vref_temp")
    temps, volts = columns[0], columns[1]
    if len(temps) != (stop - start) // step + 1:
        raise spice.SimulationError(f"temperature sweep has {len(temps)} points")

    # the trim temperature is off the sweep's grid, so its point comes from its own operating point
    at_trim = [found["vref_trim"]]
    if not abs(at_trim[0] - 1.200) < 0.08:
        raise spice.SimulationError(f"trimmed VREF at {TRIM_TEMP_C} C is {at_trim[0]} V, not live")
    temps, volts = temps + [TRIM_TEMP_C], volts + at_trim

    print(f"vref_meas_v = {vmeas:.6f}")
    print(f"code = {code}")
    print(f"vref_pred_v = {result.vref_pred_v:.6f}")
    print(f"rail_miss = {int(result.rail_miss)}")
    print(f"vref_v = {at_trim[0]:.6f}")
    print(f"box_mv = {(max(volts) - min(volts)) * 1000:.4f}")
    print(f"tc_ppm = {measure.box_tc_ppm(temps, volts):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        sys.exit(1)
