import os
import re
import subprocess
from pathlib import Path

PROJECT_DIR = Path(__file__).resolve().parent.parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# ngspice exits with 0 after most failures, so its log is read as well; a strict run also fails on
# warnings that leave a wrong result behind, but a failed stepping stage on the way to a good
# operating point is not one of them
ERROR_LINE = re.compile(r"^\s*error", re.IGNORECASE)
STRICT_LINE = re.compile(r"error|abort|fail|singular|timestep too small|transient op|interrupted|"
                         r"no convergence|not available|no such", re.IGNORECASE)
STEPPING = re.compile(r"(gmin|source) stepping failed", re.IGNORECASE)

# when source stepping fails too, ngspice takes the end of a transient as the operating point and
# says so only in a note. That point is not a DC solution, and a DC sweep carried on from it stayed
# millivolts off, so every run refuses it.
FALLBACK = re.compile(r"source stepping failed|transient op|simulation\(s\) aborted", re.IGNORECASE)

PARENTS = ("cells/storb_trim.spice", "cells/storb.spice")


class SimulationError(RuntimeError):
    pass


class OperatingPointError(SimulationError):
    pass


def signoff_env():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not started by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def netlist_lines(header, netlist):
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {PROJECT_DIR / parent}" for parent in PARENTS]
    return "\n".join(lines)


INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


def bench_text(path):
    """A bench file with its own includes of project files written out, because ngspice takes
    a relative include from its working folder, and a command bench runs in its run folder."""
    path = PROJECT_DIR / path
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not Path(match.group(1)).is_absolute():
            lines.append(bench_text(match.group(1)))
        else:
            lines.append(line)
    return "\n".join(lines)


def _kit_section(corner):
    """Cards of the kit's library section for corner in their order, each an included path or a line."""
    library = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    try:
        text = library.read_text()
    except OSError as error:
        raise SimulationError(f"cannot read the model library {library}: {error.strerror}") from None
    section = re.search(rf"^\.lib {re.escape(corner)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not section:
        raise SimulationError(f"{library} has no section {corner}")
    cards = []
    for line in section[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if not words or not line.startswith("."):
            continue
        if words[0].lower() == ".include":
            path = library.parent / words[1]
            if not path.is_file():
                raise SimulationError(f"section {corner} of {library} includes {path}, which is missing")
            cards.append(path)
        elif words[0].lower() == ".lib":
            raise SimulationError(f"section {corner} of {library} calls another section, which is not followed")
        else:
            cards.append(line)
    if not any(isinstance(card, Path) for card in cards):
        raise SimulationError(f"section {corner} of {library} loads no models")
    return cards


def kit_files(corner="tt"):
    return [card for card in _kit_section(corner) if isinstance(card, Path)]


def kit_lines(corner="tt"):
    """The kit's cards for corner with whole paths, as the sign-off runs load them."""
    return [f'.include "{card}"' if isinstance(card, Path) else card for card in _kit_section(corner)]


def run(deck, folder, name, strict=False, timeout_s=1200):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=timeout_s)
    except FileNotFoundError as error:
        raise SimulationError(f"ngspice not found: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice did not finish within {timeout_s} s") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {folder / name}.log")
    pattern = STRICT_LINE if strict else ERROR_LINE
    failures = [line.strip() for line in log.splitlines() if pattern.search(line) and not STEPPING.search(line)]
    if failures:
        raise SimulationError(f"{name}: " + "; ".join(failures[:5]) + f" (log in {folder / name}.log)")
    fallen = operating_point_failures(log)
    if fallen:
        raise OperatingPointError(f"{name}: an operating point failed and fell back to a transient one ("
                              + "; ".join(fallen[:3]) + f"), log in {folder / name}.log")
    return log


def operating_point_failures(log):
    """Lines of an ngspice log that show a failed operating point or its transient fallback."""
    return [line.strip() for line in log.splitlines() if FALLBACK.search(line)]


def figures(log, required=()):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in required if name not in found]
    if missing:
        raise SimulationError("missing figures: " + ", ".join(missing))
    return found
