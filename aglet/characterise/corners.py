"""The process corners that the library is characterised at."""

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


def corner(name):
    if name not in CORNERS:
        raise KeyError(f"no corner named {name!r}; known: {', '.join(CORNERS)}")
    return CORNERS[name]
