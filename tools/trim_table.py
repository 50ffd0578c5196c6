#!/usr/bin/env python3
"""Write trim/ladder_tt.csv, the resistance of storb_trim at every code, from one ngspice run at tt and 27 C."""

import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = (ROOT / "cells" / "storb_trim_bit.spice", ROOT / "cells" / "storb_trim.spice")
TABLE = ROOT / "trim" / "ladder_tt.csv"

BITS = 8
CODES = 2**BITS
CORNER = "tt"
TEMP_C = 27
VDDA_V = 3.3
VDDD_V = 1.8
VREF_V = 1.2
CURRENT_A = 1.0e-6
TIMEOUT_S = 600

# levels that show the operating point is the intended one
VREF_TOLERANCE_V = 1e-3
VF_DROP_MAX_V = 0.05
GATE_MARGIN_V = 0.05

# the start-up settings of the sign-off runs; the tolerances are tightened because the
# default ones leave errors of 0.1 ohm at a few codes
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=12
set ngbehavior=hsa
"""
OPTIONS = ".option reltol=1e-5 vntol=1e-9"

# a stepping stage may fail on the way to a good operating point; the final outcome is what counts
ERRORS = re.compile(r"error|abort|fail|singular|timestep too small|transient op", re.I)
STAGES = re.compile(r"(gmin|source) stepping failed", re.I)
VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class TableError(Exception):
    pass


def kit_lines(pdk_root):
    """The cards of the kit's library section for the corner, with whole paths, as the sign-off runs load them."""
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    try:
        text = library.read_text()
    except OSError as error:
        raise TableError(f"cannot read the model library {library}: {error.strerror}") from None
    section = re.search(rf"^\.lib {CORNER}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not section:
        raise TableError(f"{library} has no section {CORNER}")
    lines = []
    for line in section[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if not words or not line.startswith("."):
            continue
        if words[0].lower() == ".include":
            lines.append(f'.include "{library.parent / words[1]}"')
        elif words[0].lower() == ".lib":
            raise TableError(f"section {CORNER} of {library} calls another section, which this script does not follow")
        else:
            lines.append(line)
    if not any(line.startswith(".include") for line in lines):
        raise TableError(f"section {CORNER} of {library} loads no models")
    return lines


def deck(pdk_root):
    for cell in CELLS:
        if not cell.is_file():
            raise TableError(f"missing cell netlist {cell}")
    pins = " ".join(f"t{bit}" for bit in range(BITS))
    gates = " ".join(f"v(xdut.on{bit}) v(xdut.onb{bit})" for bit in range(BITS))
    lines = [
        f"* storb_trim ladder table, {CORNER}, {TEMP_C} C",
        *kit_lines(pdk_root),
        ".option seed=1",
        OPTIONS,
        f".temp {TEMP_C}",
        f".param vdd={VDDA_V}",
        f".param vddd={VDDD_V}",
        *(f'.include "{cell}"' for cell in CELLS),
        "",
        f"vdda vdda 0 {VDDA_V}",
        f"vddd vddd 0 {VDDD_V}",
        "",
        "* vref held near its working level, string current forced through the ladder",
        f"vhold vref 0 {VREF_V}",
        f"iladder bot vref {CURRENT_A}",
        "",
        *(f"vt{bit} t{bit} 0 0" for bit in range(BITS)),
        f"xdut vref bot vdda vddd 0 {pins} storb_trim",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "foreach code " + " ".join(str(code) for code in range(CODES)),
    ]
    for bit in range(BITS):
        lines += [f"  let level = {VDDD_V} * (floor($code / {2**bit}) % 2)", f"  alter vt{bit} dc = $&level"]
    lines += [
        "  op",
        '  echo "row = $code"',
        f"  let r_ohm = (v(vref) - v(bot)) / {CURRENT_A}",
        f"  print r_ohm v(vref) v(xdut.vf) {gates}",
        "  destroy all",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(text):
    with tempfile.TemporaryDirectory(prefix="storb_trim_table_") as folder:
        Path(folder, ".spiceinit").write_text(SPICEINIT)
        Path(folder, "table.sp").write_text(text)
        environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
        try:
            done = subprocess.run(
                ["ngspice", "-b", "table.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=TIMEOUT_S
            )
        except FileNotFoundError:
            raise TableError("ngspice is not on the PATH") from None
        except subprocess.TimeoutExpired:
            raise TableError(f"ngspice did not finish within {TIMEOUT_S} s") from None
    log = done.stdout + done.stderr
    if done.returncode != 0:
        raise TableError(f"ngspice exited with {done.returncode}:\n{tail(log)}")
    errors = [line for line in log.splitlines() if ERRORS.search(line) and not STAGES.search(line)]
    if errors:
        raise TableError("ngspice reported a problem:\n" + "\n".join(errors[:10]))
    return log


def tail(log, count=20):
    return "\n".join(log.strip().splitlines()[-count:])


def rows(log):
    found, values = {}, None
    for line in log.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        name, text = match[1].lower(), match[2]
        if name == "row":
            if not text.isdigit() or int(text) >= CODES or int(text) in found:
                raise TableError(f"unexpected row marker {line.strip()!r} in the ngspice output")
            values = found[int(text)] = {}
            continue
        if values is None:
            continue
        try:
            values[name] = float(text)
        except ValueError:
            raise TableError(f"cannot read {line.strip()!r} in the ngspice output") from None
    return found


def check(code, values):
    def value(name):
        number = values.get(name)
        if number is None or not math.isfinite(number):
            raise TableError(f"code {code}: {name} is missing from the ngspice output")
        return number

    resistance, vref, vf = value("r_ohm"), value("v(vref)"), value("v(xdut.vf)")
    if abs(vref - VREF_V) > VREF_TOLERANCE_V:
        raise TableError(f"code {code}: vref is {vref} V, not {VREF_V} V")
    if not 0 <= VDDA_V - vf <= VF_DROP_MAX_V:
        raise TableError(f"code {code}: the filtered supply is {vf} V with VDDA at {VDDA_V} V")
    for bit in range(BITS):
        closed = not code >> bit & 1
        on, onb = value(f"v(xdut.on{bit})"), value(f"v(xdut.onb{bit})")
        high, low = (on, onb) if closed else (onb, on)
        if high < vf - GATE_MARGIN_V or low > GATE_MARGIN_V:
            raise TableError(f"code {code}: switch {bit} should be {'closed' if closed else 'open'}, on = {on} V, onb = {onb} V")
    if resistance <= 0:
        raise TableError(f"code {code}: ladder resistance {resistance} ohm is not positive")
    return resistance


def table(log):
    found = rows(log)
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise TableError(f"{len(missing)} of {CODES} codes missing from the ngspice output (first: code {missing[0]})")
    resistances = [check(code, found[code]) for code in range(CODES)]
    for code in range(1, CODES):
        if resistances[code] <= resistances[code - 1]:
            raise TableError(f"ladder resistance falls from code {code - 1} to {code}")
    return resistances


def write(resistances):
    lines = [
        f"# generated by tools/trim_table.py ({CORNER}, {TEMP_C} C, VDDA {VDDA_V} V, VDDD {VDDD_V} V, "
        f"{CURRENT_A * 1e6:.1f} uA), do not edit",
        "code,r_ohm",
        *(f"{code},{resistance:.4f}" for code, resistance in enumerate(resistances)),
    ]
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    TABLE.write_text("\n".join(lines) + "\n")


def main():
    try:
        resistances = table(run(deck(os.environ.get("PDK_ROOT", "/opt/pdk"))))
    except TableError as error:
        print(f"trim_table: {error}", file=sys.stderr)
        return 1
    write(resistances)
    print(f"trim_table: wrote {TABLE.relative_to(ROOT)}, {resistances[0]:.1f} to {resistances[-1]:.1f} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
