#!/usr/bin/env python3
"""Check that an extracted storb_core carries the input pair's n-well capacitance from the tail to VSS.

The schematic cannot hold the estimate (an ideal capacitor fails LVS), so the extracted netlist is the
only place the well appears; this check keeps a layout change from dropping it unseen."""
import argparse
import sys
from pathlib import Path

# the drawn well, 79 x 111 um with its tap ring, is about 1.0 pF at zero bias
WELL_MIN_F = 0.7e-12
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    text = text.lower()
    try:
        if text[-1] in SUFFIX:
            return float(text[:-1]) * SUFFIX[text[-1]]
        return float(text)
    except (ValueError, IndexError):
        raise ValueError(f"capacitance {text!r} is not a number") from None


def well_capacitance(path, net="tail", ground="vss"):
    """Sum of the capacitors between net and ground inside the subcircuit storb_core."""
    inside, total, found = False, 0.0, False
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == "storb_core":
            inside, found = True, True
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "cC":
            if len(fields) < 4:
                raise ValueError(f"{path}: capacitor line {line!r} is cut short")
            if {fields[1], fields[2]} == {net, ground}:
                total += value(fields[3])
    if not found:
        raise ValueError(f"{path}: no subcircuit storb_core")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    args = parser.parse_args(argv)
    try:
        farad = well_capacitance(args.netlist)
    except (OSError, ValueError) as error:
        print(f"well check: {error}", file=sys.stderr)
        return 1
    print(f"well capacitance tail to vss = {farad * 1e15:.1f} fF")
    if farad < WELL_MIN_F:
        print(f"well check: below {WELL_MIN_F * 1e15:.0f} fF", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
