"""Logic bench: the trim register and its reference model in Icarus, judged by the testbench's own
summary."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [
    ROOT / "rtl" / "storb_trim_reg.sv",
    ROOT / "benches" / "logic" / "storb_trim_model.sv",
    ROOT / "benches" / "logic" / "storb_trim_reg_tb.sv",
]
TOP = "storb_trim_reg_tb"
NAMES = ("failures", "checks")

# the whole run takes about a second; a hang must not pass as a slow run
COMPILE_TIMEOUT_S = 120
RUN_TIMEOUT_S = 600


class BenchError(Exception):
    pass


def parse_summary(text):
    """failures and checks from the testbench's closing lines; anything missing, repeated or garbled fails."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        name = line.split("=")[0].strip()
        if name not in NAMES:
            continue
        match = re.fullmatch(r"(\w+) = (\d+)", line)
        if not match:
            raise BenchError(f"garbled summary line: {line!r}")
        if name in found:
            raise BenchError(f"{name} printed twice")
        found[name] = int(match.group(2))
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise BenchError(f"no summary line for {', '.join(missing)}")
    if found["checks"] == 0:
        raise BenchError("the testbench made no checks")
    if found["failures"] > found["checks"]:
        raise BenchError("more failures than checks")
    return found


def run(command, folder, timeout, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} did not finish in {timeout} s")
    (folder / f"{what}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{what} exited with status {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def gate_sources(netlist):
    """The routed netlist with the kit's functional cell models in place of the RTL."""
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    found = [models / "primitives.v", models / "sky130_fd_sc_hd.v", Path(netlist).resolve()]
    for path in found:
        if not path.is_file():
            raise BenchError(f"no {path}")
    return found + SOURCES[1:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", help="gate-level netlist to simulate in place of the RTL")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")

    sources = SOURCES
    options = ["-Wall"]
    if args.netlist:
        sources = gate_sources(args.netlist)
        options = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
    image = folder / "storb_trim_reg_tb.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", *options, "-Wno-timescale", "-s", TOP, "-o", str(image)] + [str(source) for source in sources],
        folder, COMPILE_TIMEOUT_S, "compile")
    output = run(["vvp", "-n", str(image)], folder, RUN_TIMEOUT_S, "simulation")

    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    summary = parse_summary(output)
    for name in NAMES:
        print(f"{name} = {summary[name]}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
