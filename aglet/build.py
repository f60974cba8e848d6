"""Build the layout views of cells: build/gds, build/mag and build/lef."""

import argparse
import sys
from pathlib import Path

from . import cdl, gds, lef, magic
from .cells import CELLS, generate
from .geometry import LayoutError

DIRECTIONS = {"CLK": ("INPUT", "CLOCK"), "D": ("INPUT", "SIGNAL"), "Q": ("OUTPUT", "SIGNAL"),
              "VGND": ("INOUT", "GROUND"), "VNB": ("INOUT", "GROUND"), "VPB": ("INOUT", "POWER"),
              "VPWR": ("INOUT", "POWER")}


def build(name, root):
    cell = generate(name)
    gds.write(cell, root / "build" / "gds" / f"{name}.gds")
    magic.write(cell, root / "build" / "mag")
    ports = {port: DIRECTIONS[port] for port in {t.text for t in cell.labels if t.port is not None}}
    _, devices = cdl.read(root / "cells" / f"{name}.cdl", name)
    antenna = {port: cdl.gate_area(devices, port) for port, (direction, _) in ports.items() if direction == "INPUT"}
    lef.write(cell, root / "build" / "lef" / f"{name}.lef", "aglet_dbl", ports,
              f"aglet/build.py from the layout of {name}", antenna)
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--root", default=".", help="project root")
    args = parser.parse_args(argv)
    root = Path(args.root)
    try:
        for name in args.cells or CELLS:
            build(name, root)
            print(f"built {name}")
    except (LayoutError, KeyError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
