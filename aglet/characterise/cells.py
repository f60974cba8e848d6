"""What the characteriser must know of each cell: its ports, its index grid, and the nodes that hold its state."""

import sys
from dataclasses import dataclass, field

from .. import cells as library

FLOP_PORTS = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")


def none(clock, data, output):
    return {}


def dfxtp_storage(clock, data, output):
    """{node: level} of the latch loop that holds the state of sky130_fd_sc_hd__dfxtp_1, named as Magic extracts
    the kit's layout: the slave loop while CLK is low, the master loop while it is high."""
    if not clock:
        return {"a_891_413": output, "a_1059_315": 1 - output}
    return {"a_634_159": output, "a_466_413": 1 - output}


@dataclass(frozen=True)
class Flop:
    floating: callable = none     # dynamic nodes, {node: level} in each state
    storage: callable = none      # static latch nodes, {node: level} in each state
    clock_slews: tuple = (0.01, 0.05, 0.15, 0.4, 1.0)      # ns
    loads: tuple = (0.0005, 0.002, 0.005, 0.012, 0.03)      # pF
    constraint_slews: tuple = (0.01, 0.3, 1.0)              # ns
    max_transition: dict = field(default_factory=lambda: {"CLK": 1.0, "D": 1.0, "Q": 1.5})
    ports: tuple = FLOP_PORTS


def drawn(name):
    """A drawn cell's set-up, from the floating and storage functions of its module in aglet/cells."""
    module = library.module(name)
    return Flop(floating=getattr(module, "floating", none), storage=getattr(module, "storage", none))


# The kit's cells that the reference run characterises by our own method
KIT = {
    "sky130_fd_sc_hd__dfxtp_1": Flop(storage=dfxtp_storage),
}

CELLS = {**{name: drawn(name) for name in library.CELLS}, **KIT}


def cell(name):
    if name not in CELLS:
        raise KeyError(f"no characterisation set-up for cell {name!r}; known: {', '.join(CELLS)}")
    return CELLS[name]


if __name__ == "__main__":
    print(" ".join(KIT if sys.argv[1:] == ["--kit"] else CELLS))
