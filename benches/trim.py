"""Trim bench: one reading at code 128 and 27 C, the product trim procedure, then VREF
from -40 to 125 C at the code it chose."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from storb import live, measure, spice, trim, vectors  # noqa: E402

TRIM_TEMP_C = 27
# 5 C steps: the bow of a trimmed part is a few mV over 165 C, so the box misses at most a few uV
SWEEP = (-40, 125, 5)


def deck(title, body, code, env):
    return "\n".join([
        title,
        spice.netlist_lines(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]),
        spice.bench_text("benches/drive.spice"),
        ".control",
        "set filetype=ascii",
        "set wr_singlescale",
        "set wr_vecnames",
        f"alterparam code = {code}",
        "reset",
        body,
        ".endc",
        ".end",
        "",
    ])


NODES = " ".join(live.node_names("xdut.xloops").values())

# the reading is taken at code 128 and the trimmed part is aimed at 1.200 V, so both windows sit there
TARGET_V = 1.200


def main():
    env = spice.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])

    # tester reading at code 128
    body = f"set temp = {TRIM_TEMP_C}\nop\nwrite trim_reading.raw {NODES}\n"
    spice.run(deck("STORB trim reading at code 128", body, 128, env), folder, "trim_reading")
    point = vectors.read_raw_plot(folder / "trim_reading.raw")
    print(f"reading: {live.check_vectors(point, 'xdut.xloops', TARGET_V)}")
    vmeas = float(point["v(vref)"][0])

    # product procedure, with the committed typical table only
    table = trim.load_table(trim.DEFAULT_TABLE)
    constants = trim.load_constants(trim.DEFAULT_CONSTANTS)
    result = trim.choose_code(vmeas, table, constants)
    code = result.code

    # trimmed part over temperature; the trim temperature is off the sweep's grid, so its point
    # comes from its own operating point
    start, stop, step = SWEEP
    body = (f"dc temp {start} {stop} {step}\nwrdata trim_sweep.txt {NODES}\n"
            f"set temp = {TRIM_TEMP_C}\nop\nwrite trim_point.raw {NODES}\n")
    spice.run(deck("STORB trimmed VREF over temperature", body, code, env), folder, "trim_sweep")
    sweep = vectors.read_wrdata(folder / "trim_sweep.txt")
    print(f"trimmed part over temperature: {live.check_vectors(sweep, 'xdut.xloops', TARGET_V)}")
    point = vectors.read_raw_plot(folder / "trim_point.raw")
    print(f"trimmed part at {TRIM_TEMP_C} C: {live.check_vectors(point, 'xdut.xloops', TARGET_V)}")
    temps, volts = sweep["v(tk)"], sweep["v(vref)"]
    if len(temps) != (stop - start) // step + 1:
        raise spice.SimulationError(f"temperature sweep has {len(temps)} points")
    at_trim = [float(point["v(vref)"][0])]
    temps, volts = list(temps) + [TRIM_TEMP_C], list(volts) + at_trim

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
