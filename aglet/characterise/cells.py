"""What the characteriser must know of each cell: its ports, its index grid, and its floating nodes."""

from dataclasses import dataclass, field

FLOP_PORTS = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")


def tspc_floating(clock, data, output):
    """{node: level} of the nodes that nothing drives in a stable state of the TSPC flip-flop."""
    if not clock:
        return {"qn": 1 - output}
    floating = {}
    if not data:
        floating["x"] = 1 - output
    if output or data:
        floating["y"] = output
    return floating


@dataclass(frozen=True)
class Flop:
    floating: callable
    clock_slews: tuple = (0.01, 0.05, 0.15, 0.4, 1.0)      # ns
    loads: tuple = (0.0005, 0.002, 0.005, 0.012, 0.03)      # pF
    constraint_slews: tuple = (0.01, 0.3, 1.0)              # ns
    max_transition: dict = field(default_factory=lambda: {"CLK": 1.0, "D": 1.0, "Q": 1.5})
    ports: tuple = FLOP_PORTS


CELLS = {
    "aglet_tspcff_1": Flop(tspc_floating),
}


def cell(name):
    if name not in CELLS:
        raise KeyError(f"no characterisation set-up for cell {name!r}; known: {', '.join(CELLS)}")
    return CELLS[name]
