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
END = 215           # gate centre to an end contact
REACH = 340         # gate centre to the end of the diffusion past an end contact
POLY_TO_DIFF = 75


def box(cell, layer, x, y, width, height):
    """A rectangle centred on (x, y)."""
    return cell.rect(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def cut(cell, layer, x, y):
    return box(cell, layer, x, y, CUT, CUT)


def gate(cell, kind, x, y0, y1):
    """The channel of one transistor: nmos or pmoshvt, centred on x."""
    return cell.rect(kind, x - GATE // 2, y0, x + GATE // 2, y1)


def diffusion_contact(cell, kind, x, y, long_axis="y"):
    """One licon on diffusion, with li1 running 80 nm past it at both ends of long_axis."""
    cut(cell, kind, x, y)
    if long_axis == "y":
        cell.rect("locali", x - CUT // 2, y - CUT // 2 - LI_END, x + CUT // 2, y + CUT // 2 + LI_END)
    else:
        cell.rect("locali", x - CUT // 2 - LI_END, y - CUT // 2, x + CUT // 2 + LI_END, y + CUT // 2)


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


def strip(cell, kind, gates, contacts, anchor, upward, overhang=None, wide_contacts=()):
    """One diffusion strip. gates: [(x, width)], contacts: [x]. The strip's rail-side edge is at anchor. Where two
    gates differ in width, the wider one keeps its width for overhang (default: up to 75 nm short of the narrower
    gate's poly). The li1 of wide_contacts runs along x. Returns {x: y} of every contact centre."""
    gate_kind = "nmos" if kind == "ndiff" else "pmoshvt"
    xs = sorted([x for x, _ in gates] + list(contacts))
    left, right = xs[0] - (REACH - END), xs[-1] + (REACH - END)
    if xs[0] in [x for x, _ in gates]:
        left = xs[0] - REACH
    if xs[-1] in [x for x, _ in gates]:
        right = xs[-1] + REACH

    def span(width):
        return (anchor, anchor + width) if upward else (anchor - width, anchor)

    # CHANNELS
    width_at = dict(gates)
    for x, width in gates:
        gate(cell, gate_kind, x, *span(width))

    # SOURCE AND DRAIN
    edges = [left]
    for x, _ in sorted(gates):
        edges += [x - GATE // 2, x + GATE // 2]
    edges.append(right)
    ordered = sorted(gates)
    centres = {}
    for n, (x0, x1) in enumerate(zip(edges[0::2], edges[1::2])):
        near = [width_at[g] for g, _ in ordered[max(0, n - 1):n + 1]]
        width = max(near)
        y0, y1 = span(width)
        if len(near) == 2 and near[0] != near[1]:
            # Step down at least 75 nm (poly.4) short of the narrower gate's poly
            reach = x1 - x0 - POLY_TO_DIFF if overhang is None else min(overhang, x1 - x0 - POLY_TO_DIFF)
            if near[0] > near[1]:
                wide, narrow = (x0, x0 + reach), (x0 + reach, x1)
            else:
                wide, narrow = (x1 - reach, x1), (x0, x1 - reach)
            cell.rect(kind, wide[0], y0, wide[1], y1)
            cell.rect(kind, narrow[0], span(min(near))[0], narrow[1], span(min(near))[1])
        else:
            cell.rect(kind, x0, y0, x1, y1)
        for x in contacts:
            if x0 < x < x1:
                # A stepped piece takes its contact in the narrower part, which runs its whole length
                low, high = span(min(near))
                centres[x] = (low + high) // 2
                diffusion_contact(cell, kind + "c", x, centres[x], "x" if x in wide_contacts else "y")

    # ENDCAPS
    for x, width in gates:
        y0, y1 = span(width)
        cell.rect("poly", x - GATE // 2, y0 - ENDCAP, x + GATE // 2, y0)
        cell.rect("poly", x - GATE // 2, y1, x + GATE // 2, y1 + ENDCAP)
    return centres


def column(cell, x, y0, y1):
    """A vertical poly wire on gate column x, broken where a channel already lies."""
    channels = sorted((r.y0, r.y1) for r in cell.rects
                      if r.layer in ("nmos", "pmoshvt") and r.x0 == x - GATE // 2 and r.y1 > y0 and r.y0 < y1)
    start = y0
    for low, high in channels + [(y1, y1)]:
        if low > start:
            cell.rect("poly", x - GATE // 2, start, x + GATE // 2, low)
        start = max(start, high)
