"""The library's drawn cells, one module each: aglet/cells/NAME.py holds the generator and what the tools must know.

Every list of cells in the project comes from here. The Makefile and the flow's configuration take the same names
from the module files, and aglet/inventory.py checks each view and each list that signoff needs written out.
"""

import importlib
import pkgutil

CELLS = sorted(module.name for module in pkgutil.iter_modules(__path__) if module.name.startswith("aglet_"))


def module(name):
    if name not in CELLS:
        raise KeyError(f"no cell {name!r}; known: {', '.join(CELLS)}")
    return importlib.import_module(f"{__name__}.{name}")


def generate(name):
    return module(name).generate()


def summary(name):
    """One line on what the cell does, for the Verilog view."""
    return module(name).SUMMARY
