"""Cell generators, one module per cell."""

import importlib

CELLS = ["aglet_tspcff_1"]


def generate(name):
    if name not in CELLS:
        raise KeyError(f"no generator for cell {name!r}; known: {', '.join(CELLS)}")
    return importlib.import_module(f"{__name__}.{name}").generate()
