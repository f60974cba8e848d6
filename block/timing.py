"""OpenSTA on the routed deserialiser at tt and ss, with our Liberty and the kit's, parasitics from the layout."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aglet.characterise.corners import CORNERS  # noqa: E402

SCRIPT = ROOT / "block" / "flow" / "sta.tcl"
KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
SLACKS = ("setup_slack", "hold_slack", "shift_gate_setup_slack", "word_gate_setup_slack")
LIMITS = ("slew_violations", "capacitance_violations")
FIGURES = (*SLACKS, "period", *LIMITS)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"figure (\w+) (\S+)")
TROUBLE = re.compile(r"^(Error|Warning: .*(not found|unannotated|no liberty|unknown))", re.IGNORECASE)


class Unjudged(Exception):
    pass


def figures(text):
    """Figures printed by sta.tcl, after refusing any sign of a broken run."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if TROUBLE.search(line):
            raise Unjudged(f"sta reported: {line}")
        match = FIGURE.fullmatch(line)
        if not match:
            if line.startswith("figure"):
                raise Unjudged(f"unparsed line: {line}")
            continue
        name, word = match.groups()
        if name not in FIGURES:
            raise Unjudged(f"unknown figure: {name}")
        if name in found:
            raise Unjudged(f"{name} printed twice")
        if not re.fullmatch(NUMBER, word) or not math.isfinite(float(word)):
            raise Unjudged(f"unparsed line: {line}")
        found[name] = float(word)
    if missing := [name for name in FIGURES if name not in found]:
        raise Unjudged(f"missing: {', '.join(missing)}")
    return found


def faults(found, period):
    """Slacks under zero, Liberty slew and capacitance limits broken, and a clock that is not the stated one."""
    problems = [f"{name} {found[name]:.3f} ns" for name in SLACKS if found[name] < 0]
    problems += [f"{found[name]:g} {name.replace('_', ' ')}" for name in LIMITS if found[name] != 0]
    if not math.isclose(found["period"], period, rel_tol=1e-6):
        problems.append(f"clock period {found['period']:g} ns, not {period:g} ns")
    return problems


def run(corner, netlist, spef, sdc, out):
    """One OpenSTA run; the log and the SDF go in out."""
    sta = shutil.which("sta")
    if sta is None:
        raise Unjudged("sta is not on PATH")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise Unjudged("PDK_ROOT is not set")
    libs = [Path(pdk) / KIT_LIB.format(corner=corner), ROOT / "lib" / f"aglet__{corner}.lib"]
    for path in (*libs, netlist, spef, sdc):
        if not Path(path).is_file():
            raise Unjudged(f"missing: {path}")
    out.mkdir(parents=True, exist_ok=True)
    sdf = out / "deser.sdf"
    sdf.unlink(missing_ok=True)
    environment = dict(os.environ, AGLET_LIBS=" ".join(str(path) for path in libs),
                       AGLET_NETLIST=str(netlist), AGLET_SPEF=str(spef), AGLET_SDC=str(sdc), AGLET_SDF=str(sdf))
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)], env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (out / "sta.log").write_text(log)
    if result.returncode != 0:
        raise Unjudged(f"sta exited with {result.returncode}")
    found = figures(log)
    if not sdf.is_file() or not sdf.read_text().lstrip().startswith("(DELAYFILE"):
        raise Unjudged(f"no SDF in {sdf}")
    return found


def report(results, period):
    lines = [f"Routed deserialiser, OpenSTA at clock period {period:g} ns (block/timing.py)", "",
             "| corner | setup slack (ns) | hold slack (ns) | shift_gate enable setup (ns) | word_gate enable setup (ns) |",
             "|---|---|---|---|---|"]
    for corner, found in results.items():
        lines.append(f"| {corner} | " + " | ".join(f"{found[name]:.3f}" for name in SLACKS) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=ROOT / "build/block/deser.v")
    parser.add_argument("--spef", type=Path, default=ROOT / "build/block/deser.spef")
    parser.add_argument("--sdc", type=Path, default=ROOT / "block/flow/deser.sdc")
    parser.add_argument("--period", type=float, default=10.0)
    parser.add_argument("--out", type=Path, default=ROOT / "build/block/timing")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    options = parser.parse_args(argv)

    results, problems = {}, []
    for corner in options.corners:
        try:
            results[corner] = run(corner, options.netlist, options.spef, options.sdc, options.out / corner)
        except Unjudged as error:
            problems.append(f"{corner}: {error}")
            continue
        problems += [f"{corner}: {problem}" for problem in faults(results[corner], options.period)]

    if results:
        text = report(results, options.period)
        (options.out / "timing.md").write_text(text)
        print(text, end="")
    for problem in problems:
        print(f"timing: FAIL {problem}", file=sys.stderr)
    if problems or len(results) != len(options.corners):
        return 1
    print("timing: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
