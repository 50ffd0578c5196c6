"""Model against the transistors on trimmed VREF from -40 to 125 C."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from storb import blocks, measure, model, reference, spice, trim  # noqa: E402


def main():
    env = spice.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    table = trim.load_table(trim.DEFAULT_TABLE)
    constants = trim.load_constants(trim.DEFAULT_CONSTANTS)
    parameters, residuals = blocks.fit(env, folder)

    fitted = model.Model(parameters)
    part = model.trimmed(fitted, table, constants)
    transistors = reference.trimmed_part(env, folder, prefix="transistor")
    for label, found in transistors.checks:
        print(f"{label}: {found}")
    reading, code = transistors.reading_v, transistors.result.code
    temps, volts = transistors.temps_c, transistors.volts
    err_at_c, worst = measure.largest_difference(dict(zip(part.temps, part.volts)), dict(zip(temps, volts)))

    point = fitted.solve(model.TRIM_C, trim.MEAS_CODE)
    r1 = fitted.resistor("r1", model.TRIM_C)
    print(f"err_mv = {abs(worst) * 1e3:.4f}")
    print(f"err_signed_mv = {worst * 1e3:.4f}")
    print(f"err_at_c = {err_at_c:.0f}")
    print(f"box_ppm = {part.box_ppm:.4f}")
    print(f"box_transistors_ppm = {measure.box_tc_ppm(temps, volts):.4f}")
    print(f"vref_meas_model_v = {part.reading:.6f}")
    print(f"vref_meas_transistors_v = {reading:.6f}")
    print(f"code_model = {part.code}")
    print(f"code_transistors = {code}")
    print(f"vref_trim_model_v = {part.vref_trim:.6f}")
    print(f"vref_trim_transistors_v = {transistors.vref_trim_v:.6f}")

    # the fitted terms go to the log as text, not as figures
    ratio = model.polynomial(parameters["mirror"]["e1"], 27) / model.polynomial(parameters["mirror"]["e2"], 27)
    body, end = parameters["bar"]["body_ohm_per_um"], parameters["bar"]["end_ohm"]
    print(f"at 27 C, code 128: dVBE {point.dvbe * 1e3:.4f} mV, string {point.current * 1e6:.4f} uA, "
          f"offset {point.offset * 1e3:.4f} mV, IB1 {point.ib1 * 1e9:.3f} nA, IB2 {point.ib2 * 1e9:.3f} nA, "
          f"E1/E2 {ratio:.6f}, R1 {r1 / 1e3:.4f} kohm")
    print(f"bar first-order TC: body {body[1] / body[0] * 1e4:.2f} ppm/C, head {end[1] / end[0] * 1e4:.2f} ppm/C")
    shunt = parameters["shunt"]["gx"]
    if shunt[0] > 0:
        print(f"rx at 27 C {1 / shunt[0] / 1e6:.4f} Mohm, first-order TC {-shunt[1] / shunt[0] * 1e4:.1f} ppm/C; "
              f"at 27 C, code 128: Ix {point.ix * 1e9:.2f} nA, IE2 {point.ie2 * 1e6:.4f} uA of "
              f"{(point.ie2 + point.ix) * 1e6:.4f} uA")
    units = parameters["units"]
    print(f"leakage at 125 C: {model.leakage(parameters['leakage']['unit'], 125) * 1e12:.1f} pA a unit, "
          f"{units['bq1']} units on bq1, {units['b2']} on b2")
    print("fit residuals: " + ", ".join(f"{name} {residuals[name] * 1e6:.3f} uV" for name in
                                         ("junction.q1", "junction.q2", "junction.q3", "amplifier.offset_v"))
          + f", shunt.gx {residuals['shunt.gx'] / shunt[0] * 1e6 if shunt[0] else 0:.2f} ppm"
          + f", leakage.bq1 {residuals['leakage.bq1']:.3f} ln")

if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
