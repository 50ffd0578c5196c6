"""Model bench: the model fitted from block fixtures at the run's corner and sample, trimmed by the
product procedure, against the whole reference trimmed the same way, from -40 to 125 C."""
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


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
