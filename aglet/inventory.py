"""Every drawn cell in every view and in every list that must name it, and one set of corners throughout.

The cells are the modules of aglet/cells and the corners those of aglet/characterise/corners.py. Lists that a tool
reads from its own file (signoff's configurations) are compared with them, and views are looked for both ways, so
that a view of a cell that the registry does not know fails as well as a missing one.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from . import cells
from .characterise import cells as setups
from .characterise.corners import CORNERS

CONFIG = "signoff/aglet.toml"
LIMITS = "signoff/aglet.limits.toml"
REFERENCE = "signoff/reference.toml"
VIEWS = {"schematic": "cells/{}.cdl", "LEF": "lef/{}.lef", "Verilog": "verilog/{}.v"}
STRAY = {"schematic": "cells/aglet_*.cdl", "LEF": "lef/aglet_*_[0-9].lef", "Verilog": "verilog/aglet_*.v"}
LIBERTY_CELL = re.compile(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)', re.M)


class InventoryError(Exception):
    pass


def toml(root, name):
    path = root / name
    if not path.is_file():
        raise InventoryError(f"no {name}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise InventoryError(f"{name}: {error}") from error


def corner_names(config, name):
    entries = config.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) and "name" in entry for entry in entries):
        raise InventoryError(f"{name}: a [[corner]] entry has no name")
    return [entry["name"] for entry in entries]


def library_cells(config, name):
    names = config.get("library", {}).get("cells")
    if not isinstance(names, list):
        raise InventoryError(f"{name}: no [library] cells list")
    return names


def compare(found, expected, what):
    """Problems of a list against the registry's: names missing from it and names it should not hold."""
    problems = [f"{what} lacks {name}" for name in expected if name not in found]
    problems += [f"{what} names {name}, which the registry does not hold" for name in found if name not in expected]
    if len(set(found)) != len(found):
        problems.append(f"{what} names a cell or corner twice")
    return problems


def views(root, drawn):
    problems = []
    for view, pattern in VIEWS.items():
        problems += [f"{name} has no {view} view {pattern.format(name)}" for name in drawn
                     if not (root / pattern.format(name)).is_file()]
        stray = sorted(path.stem for path in root.glob(STRAY[view]))
        problems += [f"{view} view {path} is of no registered cell" for path in stray if path not in drawn]
    return problems


def liberty(root, drawn):
    problems = []
    files = sorted(root.glob("lib/aglet__*.lib"))
    problems += compare([path.stem.removeprefix("aglet__") for path in files], list(CORNERS), "lib/")
    for path in files:
        held = LIBERTY_CELL.findall(path.read_text(errors="replace"))
        problems += compare(held, drawn, f"lib/{path.name}")
    return problems


def modules(drawn):
    problems = []
    for name in drawn:
        try:
            module = cells.module(name)
        except ImportError as error:
            problems.append(f"aglet/cells/{name}.py does not import: {error}")
            continue
        if not callable(getattr(module, "generate", None)):
            problems.append(f"aglet/cells/{name}.py has no generate()")
        if not isinstance(getattr(module, "SUMMARY", None), str):
            problems.append(f"aglet/cells/{name}.py has no SUMMARY line")
    return problems


def check(root):
    """Every problem found, as one line each; an empty list passes."""
    root = Path(root)
    drawn = list(cells.CELLS)
    if not drawn:
        raise InventoryError("aglet/cells holds no cell module")
    config, limits, reference = (toml(root, name) for name in (CONFIG, LIMITS, REFERENCE))

    problems = modules(drawn) + views(root, drawn) + liberty(root, drawn)
    problems += compare(library_cells(config, CONFIG), drawn, f"{CONFIG} [library] cells")
    problems += compare(library_cells(reference, REFERENCE), list(setups.KIT), f"{REFERENCE} [library] cells")
    for name, config_text in ((CONFIG, config), (LIMITS, limits), (REFERENCE, reference)):
        problems += compare(corner_names(config_text, name), list(CORNERS), f"{name} corners")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    try:
        problems = check(args.root)
    except (InventoryError, OSError, KeyError) as error:
        print(f"inventory: FAIL, {error}")
        return 1
    if problems:
        print("\n".join(f"inventory: {problem}" for problem in problems))
        print(f"inventory: FAIL, {len(problems)} problems")
        return 1
    print(f"inventory: pass, cells {len(cells.CELLS)}, corners {len(CORNERS)}, each in every view and list")
    return 0


if __name__ == "__main__":
    sys.exit(main())
