import math
import os
import re
import subprocess
import sys
from pathlib import Path

FIGURES = ("d0_fj", "d1_fj", "a0_fj", "a05_fj", "a1_fj", "clk_a0_fj", "clk_a05_fj", "clk_a1_fj")
POSITIVE = ("d0_fj", "d1_fj", "a0_fj", "a05_fj", "a1_fj")
DONE = "energy bench done"
VDD_TOLERANCE = 1e-3  # relative, between the deck's supply and the corner's

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(r"(\w+)\s*=\s*(\S+)(.*)")
TROUBLE = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|failed!|Timestep too small|simulation\(s\) aborted|"
    r"iteration limit reached|singular matrix|Warning from checkvalid|no such vector|"
    r"Warning: (upper|lower) limit|IC on non-existent node|Unable to open|Undefined parameter|"
    r"redefinition of \.subckt")

# Figures without a prefix come from the kit's shipped netlist, as the limits name them.
NETLISTS = (("shipped", ""), ("extracted", "extracted_"))


class Unjudged(Exception):
    pass


def figures(text, vdd):
    """The figures of one run's log, after refusing any sign of a broken run."""
    found, supply, done = {}, None, False
    for line in text.splitlines():
        line = line.strip()
        if TROUBLE.search(line):
            raise Unjudged(f"ngspice reported: {line}")
        if line == DONE:
            done = True
            continue
        match = VALUE.fullmatch(line)
        if not match or match[1] not in (*FIGURES, "vsup"):
            continue
        name, word, rest = match.groups()
        if not re.fullmatch(NUMBER, word) or rest.strip() or not math.isfinite(float(word)):
            raise Unjudged(f"unparsed line: {line}")
        if name == "vsup":
            if supply is not None:
                raise Unjudged("vsup printed twice")
            supply = float(word)
        elif name in found:
            raise Unjudged(f"{name} printed twice")
        else:
            found[name] = float(word)
    if not done:
        raise Unjudged(f"the log ends before '{DONE}'")
    if missing := [name for name in FIGURES if name not in found]:
        raise Unjudged(f"missing: {', '.join(missing)}")
    if supply is None:
        raise Unjudged("missing: vsup")
    if abs(supply - vdd) > VDD_TOLERANCE * vdd:
        raise Unjudged(f"the deck ran at {supply:g} V, not the corner's {vdd:g} V")
    if not_positive := [name for name in POSITIVE if found[name] <= 0]:
        raise Unjudged(f"not positive: {', '.join(not_positive)}")
    return found


def run(deck, header, netlist, vdd, folder):
    """The deck on one netlist in its own folder, with the corner's header and supply: the log's text."""
    if not Path(netlist).is_file():
        raise Unjudged(f"no netlist at {netlist}")
    lines = Path(deck).read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    # The deck's own .param vdd is a default for runs by hand, so the corner's comes after it.
    text = [f"{lines[0]}, {folder.name} netlist", f'.include "{header}"', f'.include "{netlist}"', *body,
            f".param vdd={vdd}", ".end"]
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    return logged(["ngspice", "-b", "run.sp"], folder, "run.log")


def logged(command, folder, name):
    """Run a tool in folder and keep what it printed there under name: its text. A tool that does not start or
    exits non-zero raises."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise Unjudged(f"{command[0]} did not start: {error}") from None
    log = done.stdout + done.stderr
    (folder / name).write_text(log)
    if done.returncode != 0:
        raise Unjudged(f"{command[0]} exited with {done.returncode}; see {folder / name}")
    return log


def main(argv):
    if len(argv) != 3:
        print("energy: give the deck and the kit's shipped netlist", file=sys.stderr)
        return 2
    deck, shipped = argv[1:]
    try:
        folder, header, extracted = (Path(os.environ[f"SIGNOFF_{name}"]) for name in ("DIR", "HEADER", "NETLIST"))
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"energy: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set: {error}", file=sys.stderr)
        return 2
    results = []
    for (label, prefix), netlist in zip(NETLISTS, (shipped, extracted)):
        try:
            found = figures(run(deck, header, netlist, vdd, folder / label), vdd)
        except (OSError, Unjudged) as error:
            print(f"energy: {label} netlist {netlist}: {error}", file=sys.stderr)
            return 1
        results.append((label, prefix, netlist, found))
    for label, prefix, netlist, found in results:
        print(f"{label} netlist {netlist}, run in {folder / label}")
        print("\n".join(f"{prefix}{name} = {found[name]:.6g}" for name in FIGURES))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
