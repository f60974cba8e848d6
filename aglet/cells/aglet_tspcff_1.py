"""aglet_tspcff_1: true single-phase clock D flip-flop, rising edge, on two aglet_dbl rows."""

from .. import draw, template
from ..template import HEIGHT, MIDDLE

NAME = "aglet_tspcff_1"
SITES = 6

# DEVICE WIDTHS (nm), as in cells/aglet_tspcff_1.cdl
W = {
    "P1": 420, "P2": 420, "N1": 420,               # stage 1, D and CLK
    "P3": 420, "N2": 420, "N3": 420,               # stage 2, precharged node y
    "P4": 420, "N5": 420, "N4": 420,               # stage 3, node qn
    "P5": 420, "N6": 650,                          # output inverter
}

# GATE COLUMNS (nm)
CA, CB, CC, CD, CE = 475, 985, 1445, 1905, 2265
END = 215        # gate centre to an end contact
REACH = 340      # gate centre to the end of the diffusion past an end contact
EDGE = 235       # diffusion to the nearer rail centre line
TO_DIFF = 190    # poly licon to diffusion
POLY_TO_DIFF = 75


def strip(cell, kind, gates, contacts, anchor, upward):
    """One diffusion strip. gates: [(x, width)], contacts: [x]. The strip's rail-side edge is at anchor.
    Returns {x: y} of every contact centre."""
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
        draw.gate(cell, gate_kind, x, *span(width))

    # SOURCE AND DRAIN
    edges = [left]
    for x, _ in sorted(gates):
        edges += [x - draw.GATE // 2, x + draw.GATE // 2]
    edges.append(right)
    ordered = sorted(gates)
    centres = {}
    for n, (x0, x1) in enumerate(zip(edges[0::2], edges[1::2])):
        near = [width_at[g] for g, _ in ordered[max(0, n - 1):n + 1]]
        width = max(near)
        y0, y1 = span(width)
        if len(near) == 2 and near[0] != near[1]:
            # Step down 75 nm (poly.4) short of the narrower gate's poly
            step = x1 - POLY_TO_DIFF if near[0] > near[1] else x0 + POLY_TO_DIFF
            narrow = span(min(near))
            wide = (x0, step) if near[0] > near[1] else (step, x1)
            cell.rect(kind, wide[0], y0, wide[1], y1)
            low, high = (step, x1) if near[0] > near[1] else (x0, step)
            cell.rect(kind, low, narrow[0], high, narrow[1])
        else:
            cell.rect(kind, x0, y0, x1, y1)
        for x in contacts:
            if x0 < x < x1:
                # A stepped piece takes its contact in the narrower part, which runs its whole length
                low, high = span(min(near))
                centres[x] = (low + high) // 2
                draw.diffusion_contact(cell, kind + "c", x, centres[x])

    # ENDCAPS
    for x, width in gates:
        y0, y1 = span(width)
        cell.rect("poly", x - draw.GATE // 2, y0 - draw.ENDCAP, x + draw.GATE // 2, y0)
        cell.rect("poly", x - draw.GATE // 2, y1, x + draw.GATE // 2, y1 + draw.ENDCAP)
    return centres


def poly(cell, x, y0, y1):
    """A vertical poly wire on gate column x, broken where a channel already lies."""
    channels = sorted((r.y0, r.y1) for r in cell.rects
                      if r.layer in ("nmos", "pmoshvt") and r.x0 == x - draw.GATE // 2 and r.y1 > y0 and r.y0 < y1)
    start = y0
    for low, high in channels + [(y1, y1)]:
        if low > start:
            cell.rect("poly", x - draw.GATE // 2, start, x + draw.GATE // 2, low)
        start = max(start, high)


def li(cell, x0, y0, x1, y1):
    cell.rect("locali", x0, y0, x1, y1)


def generate():
    cell = template.frame(NAME, SITES)
    half = draw.CUT // 2

    # BOTTOM HALF: stage 1 and the output inverter
    n_low = strip(cell, "ndiff", [(CA, W["N6"]), (CB, W["N1"])], [CA - END, (CA + CB) // 2, CB + END], EDGE, True)
    p_low = strip(cell, "pdiff", [(CA, W["P5"]), (CB, W["P1"]), (CC, W["P2"])],
                  [CA - END, (CA + CB) // 2, CC + END], MIDDLE - EDGE, False)

    # TOP HALF: stages 2 and 3
    p_high = strip(cell, "pdiff", [(CB, W["P4"]), (CC, W["P3"])], [CB - END, (CB + CC) // 2, CC + END],
                   MIDDLE + EDGE, True)
    n_high = strip(cell, "ndiff", [(CB, W["N5"]), (CC, W["N4"]), (CD, W["N3"]), (CE, W["N2"])],
                   [CB - END, (CC + CD) // 2, CE + END], HEIGHT - EDGE, False)
    n_high_bottom = HEIGHT - EDGE - max(W["N5"], W["N4"], W["N3"], W["N2"])

    # SUPPLY CONTACTS
    middle = (CA + CB) // 2
    li(cell, middle - half, 0, middle + half, n_low[middle])
    li(cell, middle - half, p_low[middle], middle + half, MIDDLE + half)
    draw.cut(cell, "viali", middle, MIDDLE)
    middle = (CB + CC) // 2
    li(cell, middle - half, MIDDLE - half, middle + half, p_high[middle])
    draw.cut(cell, "viali", middle, MIDDLE)
    middle = (CC + CD) // 2
    li(cell, middle - half, n_high[middle], middle + half, HEIGHT)

    # Q: output drains, one li1 column on a track
    x = CA - END
    li(cell, x - half, n_low[x], x + half, p_low[x])
    cell.label("Q", "locali", x - half, 1105, x + half, 1275, template.PORTS["Q"], "signal", "output")

    # D: gate column CB in the bottom half
    d_y = 1190
    poly(cell, CB, EDGE, MIDDLE - EDGE)
    draw.poly_contact(cell, CB, d_y, "x")
    li(cell, 605, d_y - half, CB + half + draw.LI_END, d_y + half)
    cell.label("D", "locali", 605, d_y - half, 775, d_y + half, template.PORTS["D"], "signal", "input")

    # CLK: column CC runs from the pin through both pfets to stage 3, with a branch to CD
    clk_y = 1700
    draw.poly_contact(cell, CC, clk_y, "y")
    poly(cell, CC, clk_y, HEIGHT - EDGE)
    li(cell, CC - half, clk_y - half - draw.LI_END, CC + half, clk_y + half + draw.LI_END)
    li(cell, 1065, 1445, CC + half, 1615)
    cell.label("CLK", "locali", 1065, 1445, 1235, 1615, template.PORTS["CLK"], "clock", "input")
    bridge = 4400
    cell.rect("poly", CC - draw.GATE // 2, bridge, CD + draw.GATE // 2, bridge + draw.GATE)
    poly(cell, CD, bridge, n_high_bottom)

    # x: stage 1 drains to the stage 2 nfet at CE, on met1
    x_y = 1190
    poly(cell, CE, x_y, n_high_bottom)
    draw.poly_contact(cell, CE, x_y, "y")
    li(cell, CE - half, x_y - half - draw.LI_END, CE + half, x_y + half + draw.LI_END)
    draw.via(cell, CE, x_y)
    x_n = CB + END
    li(cell, x_n - half, n_low[x_n], x_n + half, 865)
    draw.via(cell, x_n, 780)
    x_p = CC + END
    draw.via(cell, x_p, p_low[x_p] - 80)
    cell.rect("metal1", x_n - 115, 695, CE + 115, 865)
    cell.rect("metal1", CE - 115, 695, CE + 115, p_low[x_p] - 80 + 145)
    cell.rect("metal1", x_p - 115, p_low[x_p] - 80 - 85, CE + 115, p_low[x_p] - 80 + 85)

    # qn: stage 3 drains to the output inverter's gate column CA
    x = CB - END
    low_qn, high_qn = 3735, 4425
    poly(cell, CA, EDGE, high_qn)
    for y in (low_qn, high_qn):
        draw.poly_contact(cell, CA, y, "y")
        li(cell, CA - half - draw.LI_END, y - half, x + half, y + half)
    li(cell, x - half, p_high[x], x + half, low_qn + half)
    li(cell, x - half, high_qn - half, x + half, n_high[x])

    # y: stage 2 drains to stage 3's gate column CB in the top half
    y_y = 4085
    poly(cell, CB, MIDDLE + EDGE, HEIGHT - EDGE)
    draw.poly_contact(cell, CB, y_y, "y")
    x_right = CE + END
    li(cell, CB - half - draw.LI_END, y_y - half, x_right + half, y_y + half)
    x = CC + END
    li(cell, x - half, p_high[x], x + half, y_y + half)
    li(cell, x_right - half, y_y - half, x_right + half, n_high[x_right])

    # NPC over the poly contacts
    cell.rect("npc", CB - half - draw.NPC_MARGIN, d_y - half - draw.NPC_MARGIN, CE + half + draw.NPC_MARGIN, clk_y + half + draw.NPC_MARGIN)
    cell.rect("npc", CA - half - draw.NPC_MARGIN, low_qn - half - draw.NPC_MARGIN, CB + half + draw.NPC_MARGIN, high_qn + half + draw.NPC_MARGIN)
    return cell
