"""ngspice runs for the command benches"""

import os
import re
import subprocess
from pathlib import Path

ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"no such vector|unable to open|undefined parameter|too (few|many) parameters|"
                    r"could not find a valid modelname|measure\s+\S+\s+failed|failed!", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class SimulationError(RuntimeError):
    pass


def workdir():
    """The run folder that signoff gives the bench, or a local one when run by hand."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/bench"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def header(temp=None, vdd=None):
    """The corner's model header, optionally moved to another temperature and supply (trim at 27 C, 1.2 V)."""
    path = os.environ.get("SIGNOFF_HEADER")
    if not path or not Path(path).is_file():
        raise SimulationError("SIGNOFF_HEADER is not set or missing: run the bench through signoff")
    text = Path(path).read_text()
    if temp is None and vdd is None:
        return Path(path)
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
        if count != 1:
            raise SimulationError("the header has no single .temp line")
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param vdd=\S+", f".param vdd={vdd}", text)
        if count != 1:
            raise SimulationError("the header has no single .param vdd line")
    moved = workdir() / f"header_{temp}_{vdd}.spice"
    moved.write_text(text)
    return moved


def netlist():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        raise SimulationError("SIGNOFF_NETLIST is not set or missing: run the bench through signoff")
    return Path(path)


def corner():
    """Name, supply and temperature of the corner being run."""
    try:
        return os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: run the bench through signoff") from None


def run(name, body, head=None, cells=None):
    """Run one deck in the bench folder and return its log. Any ngspice error raises SimulationError.

    A deck has no time limit of its own: a wall-clock limit here failed whole runs on a loaded machine while
    ngspice was still stepping. The bench's time-out in its signoff configuration bounds the whole run."""
    folder = workdir()
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(f"* {name}\n.include \"{head or header()}\"\n.include \"{cells or netlist()}\"\n{body}\n.end\n")
    print(f"running {name}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    found = ERRORS.search(text)
    if done.returncode != 0 or found:
        raise SimulationError(f"{name}: ngspice failed ({found[0].strip() if found else 'exit ' + str(done.returncode)}), see {log}")
    return text


def values(text, names):
    """The last printed value of each name; a missing one raises SimulationError."""
    found = {match[1].lower(): float(match[2]) for match in VALUE.finditer(text)}
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"ngspice printed no value for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def table(path, columns):
    """Columns of a wrdata file as lists of floats. ngspice writes a time column before each vector."""
    rows = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    if not rows:
        raise SimulationError(f"{path} is empty")
    try:
        data = [[float(word) for word in row] for row in rows]
    except ValueError:
        raise SimulationError(f"{path} holds a line that is not numbers") from None
    if any(len(row) != 2 * columns for row in data):
        raise SimulationError(f"{path} does not hold {columns} vectors on every line")
    return [row[0] for row in data], [[row[2 * k + 1] for row in data] for k in range(columns)]
