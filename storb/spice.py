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

PARENTS = ("cells/storb_trim.spice", "cells/storb.spice")


class SimulationError(RuntimeError):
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


def run(deck, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=1200)
    except FileNotFoundError as error:
        raise SimulationError(f"ngspice not found: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice timed out") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {folder / name}.log")
    for line in log.splitlines():
        if line.lstrip().lower().startswith("error"):
            raise SimulationError(f"{name}: {line.strip()}")
    return log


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
