"""Drawing steps shared by the cell generators: gates, diffusion, contacts and wires."""

CUT = 170           # licon1 and mcon
GATE = 150          # L
ENDCAP = 130        # poly past diffusion
LI_END = 80         # li1 past a licon, on one axis
M1_SIDE = 30        # met1 past an mcon
M1_END = 60
POLY_SIDE = 50      # poly past a licon
POLY_END = 80
NPC_MARGIN = 100


def box(cell, layer, x, y, width, height):
    """A rectangle centred on (x, y)."""
    return cell.rect(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def cut(cell, layer, x, y):
    return box(cell, layer, x, y, CUT, CUT)


def gate(cell, kind, x, y0, y1):
    """The channel of one transistor: nmos or pmoshvt, centred on x."""
    return cell.rect(kind, x - GATE // 2, y0, x + GATE // 2, y1)


def diffusion(cell, kind, edges, y0, y1):
    """Diffusion between consecutive x edges that are not gates: edges is [x0, x1, x2, ...], gates
    lie between pairs (x1, x2), (x3, x4) and so on."""
    for left, right in zip(edges[0::2], edges[1::2]):
        cell.rect(kind, left, y0, right, y1)


def diffusion_contact(cell, kind, x, y, reach_down=None, reach_up=None):
    """One licon on diffusion, with li1 running 80 nm past it on both vertical ends, or further."""
    cut(cell, kind, x, y)
    low = y - CUT // 2 - LI_END if reach_down is None else min(reach_down, y - CUT // 2 - LI_END)
    high = y + CUT // 2 + LI_END if reach_up is None else max(reach_up, y + CUT // 2 + LI_END)
    cell.rect("locali", x - CUT // 2, low, x + CUT // 2, high)


def poly_contact(cell, x, y, long_axis="y"):
    """One licon on a poly pad; the pad runs 80 nm past the cut on the long axis and 50 nm on the other."""
    cut(cell, "polycont", x, y)
    if long_axis == "y":
        box(cell, "poly", x, y, CUT + 2 * POLY_SIDE, CUT + 2 * POLY_END)
    else:
        box(cell, "poly", x, y, CUT + 2 * POLY_END, CUT + 2 * POLY_SIDE)


def via(cell, x, y):
    """One mcon with its met1 pad, 60 nm past the cut on the vertical ends."""
    cut(cell, "viali", x, y)
    box(cell, "metal1", x, y, CUT + 2 * M1_SIDE, CUT + 2 * M1_END)
