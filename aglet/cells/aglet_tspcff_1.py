"""aglet_tspcff_1: true single-phase clock D flip-flop, rising edge, on two aglet_dbl rows."""

from .. import draw, template
from ..template import HEIGHT, MIDDLE

NAME = "aglet_tspcff_1"
SUMMARY = "rising-edge D flip-flop, true single-phase clock"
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
END = draw.END
EDGE = 235       # diffusion to the nearer rail centre line


# DATASHEET
DESCRIPTION = (
    "Q takes the value of D at each rising edge of CLK. The cell is a true single-phase clock (TSPC) flip-flop: "
    "three clocked stages and an output inverter, with no local clock inverter. While CLK is high, x and y are held "
    "by charge alone, and while CLK is low qn is, so the cell keeps its state only for a limited time when the clock "
    "stops."
)
PLOTTED = ("x", "y", "qn")
CAVEATS = (
    "The clock may stop, high or low, only for the safe interval of the retention table. At ff_100C_1v95 and 125 C, "
    "which CI does not run, the least interval is 4.07 us, in the case CLK high, Q at 1, D changed after the edge "
    "(doc/tspcff_1_retention.md, `signoff sim signoff/fast.toml retention_tspcff_1 --corner ff_100C_1v95 --at "
    "temp=125` at commit 116c8db). After a longer stop the stored value is lost, and Q may be wrong until a rising "
    "edge takes D again.",
    "CLK's slew must stay within its max_transition in the pin table, because a slow edge opens two stages at once.",
    "The Liberty's leakage is the current after a long clock stop, when x, y or qn has drifted. With Q at 1 and CLK "
    "low, or Q at 0 and CLK high with D at 1, qn or y settles near mid-supply and the next stage conducts, which "
    "gives the states of hundreds of nW in the leakage table. With the clock running, these nodes are refreshed "
    "every cycle and that current does not flow.",
)


def floating(clock, data, output):
    """{node: level} of the nodes that nothing drives in a stable state of the TSPC flip-flop."""
    if not clock:
        return {"qn": 1 - output}
    nodes = {}
    if not data:
        nodes["x"] = 1 - output
    if output or data:
        nodes["y"] = output
    return nodes


def li(cell, x0, y0, x1, y1):
    cell.rect("locali", x0, y0, x1, y1)


def generate():
    cell = template.frame(NAME, SITES)
    half = draw.CUT // 2

    # BOTTOM HALF: stage 1 and the output inverter
    n_low = draw.strip(cell, "ndiff", [(CA, W["N6"]), (CB, W["N1"])], [CA - END, (CA + CB) // 2, CB + END], EDGE, True)
    p_low = draw.strip(cell, "pdiff", [(CA, W["P5"]), (CB, W["P1"]), (CC, W["P2"])],
                       [CA - END, (CA + CB) // 2, CC + END], MIDDLE - EDGE, False)

    # TOP HALF: stages 2 and 3
    p_high = draw.strip(cell, "pdiff", [(CB, W["P4"]), (CC, W["P3"])], [CB - END, (CB + CC) // 2, CC + END],
                        MIDDLE + EDGE, True)
    n_high = draw.strip(cell, "ndiff", [(CB, W["N5"]), (CC, W["N4"]), (CD, W["N3"]), (CE, W["N2"])],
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
    draw.column(cell, CB, EDGE, MIDDLE - EDGE)
    draw.poly_contact(cell, CB, d_y, "x")
    li(cell, 605, d_y - half, CB + half + draw.LI_END, d_y + half)
    cell.label("D", "locali", 605, d_y - half, 775, d_y + half, template.PORTS["D"], "signal", "input")

    # CLK: column CC runs from the pin through both pfets to stage 3, with a branch to CD
    clk_y = 1700
    draw.poly_contact(cell, CC, clk_y, "y")
    draw.column(cell, CC, clk_y, HEIGHT - EDGE)
    li(cell, CC - half, clk_y - half - draw.LI_END, CC + half, clk_y + half + draw.LI_END)
    li(cell, 1065, 1445, CC + half, 1615)
    cell.label("CLK", "locali", 1065, 1445, 1235, 1615, template.PORTS["CLK"], "clock", "input")
    bridge = 4400
    cell.rect("poly", CC - draw.GATE // 2, bridge, CD + draw.GATE // 2, bridge + draw.GATE)
    draw.column(cell, CD, bridge, n_high_bottom)

    # x: stage 1 drains to the stage 2 nfet at CE, on met1
    x_y = 1190
    draw.column(cell, CE, x_y, n_high_bottom)
    draw.poly_contact(cell, CE, x_y, "y")
    li(cell, CE - half, x_y - half - draw.LI_END, CE + half, x_y + half + draw.LI_END)
    draw.via(cell, CE, x_y)
    x_n = CB + END
    li(cell, x_n - half, n_low[x_n], x_n + half, 865)
    draw.via(cell, x_n, 780)
    x_p = CC + END
    via_y = p_low[x_p] - 80
    draw.via(cell, x_p, via_y)
    cell.rect("metal1", x_n - 115, 695, CE + 115, 865)
    cell.rect("metal1", CE - 115, 695, CE + 115, via_y + 145)
    cell.rect("metal1", x_p - 115, via_y - 85, CE + 115, via_y + 85)

    # qn: stage 3 drains to the output inverter's gate column CA
    x = CB - END
    low_qn, high_qn = 3735, 4425
    draw.column(cell, CA, EDGE, high_qn)
    for y in (low_qn, high_qn):
        draw.poly_contact(cell, CA, y, "y")
        li(cell, CA - half - draw.LI_END, y - half, x + half, y + half)
    li(cell, x - half, p_high[x], x + half, low_qn + half)
    li(cell, x - half, high_qn - half, x + half, n_high[x])

    # y: stage 2 drains to stage 3's gate column CB in the top half
    y_y = 4085
    draw.column(cell, CB, MIDDLE + EDGE, HEIGHT - EDGE)
    draw.poly_contact(cell, CB, y_y, "y")
    x_right = CE + END
    li(cell, CB - half - draw.LI_END, y_y - half, x_right + half, y_y + half)
    x = CC + END
    li(cell, x - half, p_high[x], x + half, y_y + half)
    li(cell, x_right - half, y_y - half, x_right + half, n_high[x_right])

    # NPC over the poly contacts
    margin = half + draw.NPC_MARGIN
    cell.rect("npc", CB - margin, d_y - margin, CE + margin, clk_y + margin)
    cell.rect("npc", CA - margin, low_qn - margin, CB + margin, high_qn + margin)
    return cell
