"""Running one ngspice deck in batch mode in its own folder, and reading what it printed."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\nset numdgt=10\n"

# An error line voids the whole run. A failed measure is judged by the deck that asked for it, because a search
# expects some of its measures to find nothing.
FAILED_MEASURE = re.compile(r"^\s*Error: measure\s")
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|is not a valid .* line|^Undefined parameter|Unable to open|"
                   r"doAnalyses: |no convergence|singular matrix|iteration limit reached", re.M)
VALUE = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\S+)")


END = "end of characterisation"


class SimulationError(RuntimeError):
    pass


INCLUDE = re.compile(r"^\.include\s+\"?([^\s\"]+)\"?\s*$", re.I)


def models(corner):
    """The corner's section of the kit's model library, with its includes made absolute.

    ngspice reads every section of a library named by .lib, which takes some 5 s a run, so the section's own lines
    go into the deck instead.
    """
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SimulationError(f"no sky130A device models at {library}")
    name = re.escape(corner.process)
    section = re.search(rf"^\.lib\s+{name}\s*$(.*?)^\.endl\s+{name}\s*$", library.read_text(), re.M | re.S | re.I)
    if not section:
        raise SimulationError(f"no section {corner.process} in {library}")
    lines = [f"* section {corner.process} of {library}"]
    for line in section.group(1).splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        if re.match(r"^\.lib\b", line, re.I):
            raise SimulationError(f"section {corner.process} of {library} names another library: {line.strip()}")
        if match := INCLUDE.match(line):
            path = library.parent / match.group(1)
            if not path.is_file():
                raise SimulationError(f"section {corner.process} of {library} includes {path}, which is missing")
            line = f".include {path}"
        lines.append(line)
    return "\n".join(lines)


def header(corner, netlist, temp=None):
    """Title, models, temperature, vdd and the cell's netlist."""
    return "\n".join([
        f"* {Path(netlist).stem} at {corner.name}",
        models(corner),
        f".temp {corner.temp if temp is None else temp}",
        f".param vdd={corner.vdd}",
        f".include {Path(netlist).resolve()}",
        "",
    ])


def run(folder, deck):
    """Run the deck in folder; return what ngspice printed. Any error, or a run that did not reach its end, raises."""
    if not shutil.which("ngspice"):
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "deck.sp"], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    (folder / "run.log").write_text(done.stdout)
    check(done.stdout, done.returncode, folder / "run.log")
    return done.stdout


def check(text, code, log="ngspice output"):
    found = [line.strip() for line in text.splitlines() if ERROR.search(line) and not FAILED_MEASURE.match(line)]
    if found:
        raise SimulationError(f"ngspice failed: {found[0]} (see {log})")
    if code != 0:
        raise SimulationError(f"ngspice exited with code {code} (see {log})")
    if END not in text:
        raise SimulationError(f"ngspice stopped before the end of the deck (see {log})")


BLOCK = re.compile(r"^begin results$(.*?)^end results$", re.M | re.S)


def values(text):
    """{name: value} of the 'name = number' lines between 'begin results' and 'end results'. A name printed twice,
    a value that is no number, or a line in a block that is neither, raises."""
    found = {}
    lines = [line.strip() for block in BLOCK.findall(text) for line in block.splitlines() if line.strip()]
    for line in lines:
        match = VALUE.fullmatch(line)
        if not match:
            raise SimulationError(f"cannot read the line {line!r}")
        name, value = match.groups()
        name = name.lower()
        try:
            number = float(value)
        except ValueError:
            raise SimulationError(f"ngspice printed {name} = {value}, which is no number") from None
        if not math.isfinite(number):
            raise SimulationError(f"ngspice printed {name} = {value}")
        if name in found:
            raise SimulationError(f"ngspice printed {name} twice")
        found[name] = number
    return found


def take(found, name):
    if name not in found:
        raise SimulationError(f"ngspice printed no value for {name}")
    return found[name]
