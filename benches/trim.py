"""Trim bench: one reading at code 128 and 27 C, the product trim procedure, then VREF
from -40 to 125 C at the code it chose."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from storb import measure, reference, spice  # noqa: E402


def main():
    env = spice.signoff_env()
    part = reference.trimmed_part(env, env["SIGNOFF_DIR"])
    for label, found in part.checks:
        print(f"{label}: {found}")

    print(f"vref_meas_v = {part.reading_v:.6f}")
    print(f"code = {part.result.code}")
    print(f"vref_pred_v = {part.result.vref_pred_v:.6f}")
    print(f"rail_miss = {int(part.result.rail_miss)}")
    print(f"vref_v = {part.vref_trim_v:.6f}")
    print(f"tc_ppm = {measure.box_tc_ppm(part.temps_c, part.volts):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        sys.exit(1)
