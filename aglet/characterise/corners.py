"""The process corners that the library is characterised at, the typical one first.

The Makefile, block/timing.py and aglet/verilog.py take their corners from here. The signoff configurations must
write theirs out, and aglet/inventory.py checks that they agree with this list.
"""

import sys
from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float    # V
    temp: float   # C


CORNERS = {corner.name: corner for corner in (
    Corner("tt_025C_1v80", "tt", 1.8, 25.0),
    Corner("ss_100C_1v60", "ss", 1.6, 100.0),
)}
TYPICAL = next(iter(CORNERS))


def corner(name):
    if name not in CORNERS:
        raise KeyError(f"no corner named {name!r}; known: {', '.join(CORNERS)}")
    return CORNERS[name]


if __name__ == "__main__":
    print(TYPICAL if sys.argv[1:] == ["--typical"] else " ".join(CORNERS))
