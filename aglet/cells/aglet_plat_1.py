"""aglet_plat_1: pulsed latch with its own pulse generator, rising edge, on two aglet_dbl rows."""

from .. import draw, template
from ..template import HEIGHT, MIDDLE, SITE_WIDTH, TRACK_X

NAME = "aglet_plat_1"
SUMMARY = "rising-edge pulsed latch with its own pulse generator"
STAGES = 1  # inverter pairs in the delay chain after tap0


def widths():
    """Device widths (nm) as in cells/aglet_plat_1.cdl, with every stage as wide as stage 1."""
    table = {"Xp_tap0": 420, "Xn_tap0": 420}
    for stage in range(1, STAGES + 1):
        table.update({f"Xp_mid{stage}": 420, f"Xn_mid{stage}": 420, f"Xp_tap{stage}": 420, f"Xn_tap{stage}": 420})
    table.update({
        "Xp_nand_clk": 420, "Xp_nand_tap": 640, "Xn_nand_clk": 1000, "Xn_nand_tap": 1000,
        "Xp_p": 420, "Xn_p": 420,
        "Xp_in_d": 840, "Xp_in_pb": 840, "Xn_in_p": 640, "Xn_in_d": 640,
        "Xp_m": 420, "Xn_m": 420,
        "Xp_keep_m": 420, "Xp_keep_p": 420, "Xn_keep_pb": 420, "Xn_keep_m": 420,
        "Xp_q": 420, "Xn_q": 420,
    })
    return table


W = widths()
FINGER = W["Xn_nand_clk"] // 2  # each NAND nfet is two fingers, too wide for one between the rail and the n-well

# GATE COLUMNS (nm), from the CLK column
CLOCK = 0           # tap0 inverter on top, the NAND's CLK pfet and first CLK finger below
D_GATE = 550        # input pair on top, contacted in the bottom half
D_PAD = 695         # in the bottom half, between the NAND pfets and the p inverter
P_PAD = 970         # the input nfet's p contact, midway between the D and pb poly
PB_GATE = 1390      # p inverter below, input pfet on top, then a jog to the keeper nfet
P_GATE = 1940       # keeper pfet on top, contacted below the middle rail
M_GATE = 2300
N_GATE = 2860       # m inverter on top, Q inverter below; far enough right for its pad's npc to clear the side
TAP_FINGERS = (-480, 860)
CLOCK_FINGERS = (0, 430)
STAGE_STEP = 950    # from a gate to the input gate of the next stage, across a diffusion break
PAIR = 610          # between the gates of one stage, so that their poly contacts clear each other
LAST_TAP = -1035    # where tap0 goes down to the NAND when there is no stage

# HEIGHTS (nm)
EDGE = 235
HALF = draw.CUT // 2
BOTTOM_N, BOTTOM_P = EDGE, MIDDLE - EDGE
TOP_P, TOP_N = MIDDLE + EDGE, HEIGHT - EDGE
ROUTE_LOW, ROUTE_MID, ROUTE_HIGH = 3695, 4100, 4490   # top channel
CLOCK_Y, JOG_Y, P_PAD_Y, STUB_Y = 4250, 3945, 4290, 4305
BRIDGE_Y, PD_Y, TAP_Y, PB_Y, P_Y, Q_Y, D_Y = 885, 905, 1335, 1675, 930, 1530, 2210   # bottom half

OVERHANG = 250      # diffusion past a wide gate before it steps down (poly.7)
NPC_GAP = 270       # npc.2
EDGE_MARGIN = 135   # diffusion to a side, half of diff/tap.3
PB_VIA_Y = 525      # lowest mcon whose met1 clears the VGND rail

# PIN SPANS (nm), from the CLK column
CLOCK_PIN = (40, 480)
D_PIN = (D_PAD - 225, D_PAD + 225)


# DATASHEET
DESCRIPTION = (
    "Q takes the value of D at each rising edge of CLK. The cell is a static latch with a keeper, made transparent "
    "for a short pulse p that a NAND of CLK and a delayed, inverted CLK makes after each rising edge. The latch is "
    "static, so it keeps its state through a clock stop of any length."
)
PLOTTED = ("pb", "p", "n")
CAVEATS = (
    "The pulse generator switches six nodes on every cycle whatever D does, so at activity 0 the cell takes more "
    "energy than dfxtp_1 (energy table). The library's least-energy claim rests on the cells that share one "
    "generator among several latches, not on this one.",
    "As for any pulsed latch, setup is negative and hold is long (timing table, and the hold penalty among the "
    "bench figures). Every path into D must be slower than the hold time, or be excluded by design as in the "
    "deserialiser (doc/deser.md).",
    "The pulse width depends on CLK's slew. The pulse bench judges it at a 0.01 ns CLK slew and at CLK's "
    "max_transition in the pin table, and a slower CLK edge is outside what was measured.",
)


def storage(clock, data, output):
    """{node: level} of the static latch loop in each stable state."""
    return {"n": 1 - output, "m": output}


def chain():
    """(input gate, mid gate) of each stage, leftwards from the tap0 inverter."""
    stages, previous = [], CLOCK
    for _ in range(STAGES):
        first = previous - STAGE_STEP
        stages.append((first, first - PAIR))
        previous = first - PAIR
    return stages


def drop():
    """x of the li1 that takes the last tap down to the NAND."""
    return chain()[-1][1] - 215 if STAGES else LAST_TAP


def placement():
    """(sites, x of the CLK column), with a track point inside the CLK and D pins."""
    stages = chain()
    diffusion = (stages[-1][1] if stages else TAP_FINGERS[0]) - draw.REACH
    # The drop crosses the middle band, where li1 keeps 170 nm from the sides
    left = min(drop() - HALF - template.MIDDLE_CLEARANCE, diffusion - EDGE_MARGIN)
    right = N_GATE + draw.REACH + EDGE_MARGIN
    sites = -(-(right - left) // SITE_WIDTH)
    while True:
        options = []
        for start in range(left, right - sites * SITE_WIDTH - 1, -5):
            tracks = [start + TRACK_X[0] + k * TRACK_X[1] for k in range(sites)]
            inside = [[t for t in tracks if low + 20 <= t <= high - 20] for low, high in (CLOCK_PIN, D_PIN)]
            if all(inside):
                options.append((abs(inside[0][0] - CLOCK - 125), -start))
        if options:
            return sites, min(options)[1]
        sites += 1


SITES = placement()[0]


# DRAWING HELPERS

def li(cell, x0, y0, x1, y1):
    cell.rect("locali", x0, y0, x1, y1)


def across(cell, y, xa, xb):
    """A 170 nm li1 wire on y, from centre line xa to xb."""
    li(cell, min(xa, xb) - HALF, y - HALF, max(xa, xb) + HALF, y + HALF)


def upright(cell, x, ya, yb):
    li(cell, x - HALF, min(ya, yb) - HALF, x + HALF, max(ya, yb) + HALF)


def contact_li(cell, x, y, long_axis="y"):
    """The li1 of a licon, 80 nm past it at both ends of long_axis (li.5)."""
    if long_axis == "y":
        li(cell, x - HALF, y - HALF - draw.LI_END, x + HALF, y + HALF + draw.LI_END)
    else:
        li(cell, x - HALF - draw.LI_END, y - HALF, x + HALF + draw.LI_END, y + HALF)


def strip(*args, **options):
    """A diffusion strip whose wide gates keep their width for OVERHANG before it steps down (poly.7)."""
    return draw.strip(*args, overhang=OVERHANG, **options)


def npc(cell, pads, width):
    """NPC over every poly contact, one box for contacts that stand closer than npc.2 allows."""
    margin = HALF + draw.NPC_MARGIN
    boxes = [[x - margin, y - margin, x + margin, y + margin] for x, y in pads]
    joined = True
    while joined:
        joined = False
        for i, a in enumerate(boxes):
            for j in range(i + 1, len(boxes)):
                b = boxes[j]
                if max(a[0], b[0]) - min(a[2], b[2]) < NPC_GAP and max(a[1], b[1]) - min(a[3], b[3]) < NPC_GAP:
                    boxes[i] = [min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3])]
                    del boxes[j]
                    joined = True
                    break
            if joined:
                break
    for box in boxes:
        # Kit cells draw npc up to their sides, so ours must keep npc.2 from them
        if box[0] < NPC_GAP or box[2] > width - NPC_GAP:
            raise ValueError(f"{NAME}: npc {box} is within {NPC_GAP} nm of a side")
        cell.rect("npc", *box)


def generate():
    sites, origin = placement()
    cell = template.frame(NAME, sites)
    pads = []

    def x(offset):
        return origin + offset

    def pad(px, py, long_axis=None):
        """A poly contact on a long-y pad; its li1 runs along long_axis, or is left to the caller."""
        draw.poly_contact(cell, x(px), py, "y")
        pads.append((x(px), py))
        if long_axis:
            contact_li(cell, x(px), py, long_axis)

    stages = chain()
    tap = drop()
    tap_left, tap_right = TAP_FINGERS
    clock_left, clock_right = CLOCK_FINGERS
    rail, right_rail = (CLOCK + D_GATE) // 2, (M_GATE + N_GATE) // 2
    spine = (PB_GATE + P_GATE) // 2
    stack_nodes = (tap_left + clock_left) // 2, clock_right + 215
    pb_low, pb_high = clock_left + 215, (tap_left + clock_left) // 2   # the nfets' and the pfets' drain
    inverter_left, inverter_right = PB_GATE - 215, PB_GATE + 215
    q = m = N_GATE + 215   # drains of the Q inverter below and the m inverter on top

    # TOP STRIPS: tap0 inverter, latch and m inverter, with the stages on the left
    top_gates = [(CLOCK, "Xp_tap0", "Xn_tap0"), (D_GATE, "Xp_in_d", "Xn_in_d"), (PB_GATE, "Xp_in_pb", "Xn_in_p"),
                 (P_GATE, "Xp_keep_p", "Xn_keep_pb"), (M_GATE, "Xp_keep_m", "Xn_keep_m"), (N_GATE, "Xp_m", "Xn_m")]
    top_contacts = [x(c) for c in (CLOCK - 215, rail, spine, right_rail, m)]
    p_high = strip(cell, "pdiff", [(x(g), W[p]) for g, p, _ in top_gates], top_contacts, TOP_P, True, wide_contacts=[x(rail)])
    n_high = strip(cell, "ndiff", [(x(g), W[n]) for g, _, n in top_gates], top_contacts, TOP_N, False)
    for number, (first, second) in enumerate(stages, 1):
        ends = [x(c) for c in (second - 215, second + PAIR // 2, first + 215)]
        p_high.update(strip(cell, "pdiff", [(x(second), W[f"Xp_tap{number}"]), (x(first), W[f"Xp_mid{number}"])],
                            ends, TOP_P, True))
        n_high.update(strip(cell, "ndiff", [(x(second), W[f"Xn_tap{number}"]), (x(first), W[f"Xn_mid{number}"])],
                            ends, TOP_N, False))

    # BOTTOM STRIPS: the folded NAND shares VGND with the p inverter
    fingers = [(x(g), FINGER) for g in (tap_left, clock_left, clock_right, tap_right)] + [(x(PB_GATE), W["Xn_p"])]
    bottom_contacts = [tap_left - 215, stack_nodes[0], pb_low, stack_nodes[1], tap_right + 215, inverter_right]
    n_low = strip(cell, "ndiff", fingers, [x(c) for c in bottom_contacts], BOTTOM_N, True)
    n_low.update(strip(cell, "ndiff", [(x(N_GATE), W["Xn_q"])], [x(right_rail), x(q)], BOTTOM_N, True))
    p_low = strip(cell, "pdiff", [(x(tap_left), W["Xp_nand_tap"]), (x(clock_left), W["Xp_nand_clk"])],
                  [x(tap_left - 215), x(pb_high), x(clock_left + 215)], BOTTOM_P, False)
    p_low.update(strip(cell, "pdiff", [(x(PB_GATE), W["Xp_p"])], [x(inverter_left), x(inverter_right)],
                       BOTTOM_P, False))
    p_low.update(strip(cell, "pdiff", [(x(N_GATE), W["Xp_q"])], [x(right_rail), x(q)], BOTTOM_P, False))

    # SUPPLIES
    top_rails = [rail, right_rail] + [second + PAIR // 2 for _, second in stages]
    bottom_rails = [tap_left - 215, clock_left + 215, inverter_right, right_rail]
    for c in [tap_left - 215, tap_right + 215, right_rail]:
        li(cell, x(c) - HALF, 0, x(c) + HALF, n_low[x(c)])
    for c in top_rails:
        li(cell, x(c) - HALF, n_high[x(c)], x(c) + HALF, HEIGHT)
        upright(cell, x(c), MIDDLE, p_high[x(c)])
    for c in bottom_rails:
        upright(cell, x(c), p_low[x(c)], MIDDLE)
    # One viali where a top and a bottom contact stand close, since their li1 already merges
    vias = []
    for c in sorted(top_rails + bottom_rails):
        if not vias or c - vias[-1] >= draw.CUT + 190:
            vias.append(c)
    for c in vias:
        draw.cut(cell, "viali", x(c), MIDDLE)

    # CLK
    # One column from the tap0 inverter down through the NAND's CLK pfet to its bridged fingers
    draw.column(cell, x(CLOCK), BOTTOM_N + FINGER, TOP_N - W["Xn_tap0"])
    cell.rect("poly", x(clock_left) - draw.GATE // 2, BRIDGE_Y - 75, x(clock_right) + draw.GATE // 2, BRIDGE_Y + 75)
    pad(CLOCK + 125, CLOCK_Y, "y")
    clock_pin = (x(CLOCK + CLOCK_PIN[0]), CLOCK_Y - HALF, x(CLOCK + CLOCK_PIN[1]), CLOCK_Y + HALF)
    li(cell, *clock_pin)

    # DELAY CHAIN
    upright(cell, x(CLOCK - 215), p_high[x(CLOCK - 215)], n_high[x(CLOCK - 215)])
    previous = CLOCK - 215
    for number, (first, second) in enumerate(stages, 1):
        # Input across the middle of the channel
        pad(first, ROUTE_MID)
        li(cell, x(first) - HALF - draw.LI_END, ROUTE_MID - HALF, x(previous) + HALF, ROUTE_MID + HALF)
        draw.column(cell, x(first), TOP_P + W[f"Xp_mid{number}"], TOP_N - W[f"Xn_mid{number}"])
        # Each mid drain reaches its own end of the next gate's column, so that the input can pass between
        middle = first + 215
        for y, drain in ((ROUTE_LOW, p_high[x(middle)]), (ROUTE_HIGH, n_high[x(middle)])):
            pad(second + 125, y, "y")
            across(cell, y, x(second + 125), x(middle))
            upright(cell, x(middle), drain, y)
        draw.column(cell, x(second), TOP_P + W[f"Xp_tap{number}"], TOP_N - W[f"Xn_tap{number}"])
        previous = second - 215
        upright(cell, x(previous), p_high[x(previous)], n_high[x(previous)])
    if STAGES:
        upright(cell, x(tap), p_high[x(tap)], TAP_Y)
    else:
        across(cell, ROUTE_MID, x(CLOCK - 215), x(tap))
        upright(cell, x(tap), ROUTE_MID, TAP_Y)

    # LAST TAP
    # Across the NAND's channel to both tap fingers; the left one also gates the tap pfet
    across(cell, TAP_Y, x(tap), x(tap_right - 125))
    draw.column(cell, x(tap_left), BOTTOM_N + FINGER, BOTTOM_P - W["Xp_nand_tap"])
    pad(tap_left, TAP_Y)
    draw.column(cell, x(tap_right), BOTTOM_N + FINGER, TAP_Y)
    pad(tap_right - 125, TAP_Y, "y")

    # nand_pd
    for c in stack_nodes:
        upright(cell, x(c), n_low[x(c)], PD_Y)
    across(cell, PD_Y, x(stack_nodes[0]), x(stack_nodes[1]))

    # pb
    # The nfets' middle contact rises on met1 over nand_pd and the tap wire, then runs over to the pb column
    draw.via(cell, x(pb_low), PB_VIA_Y)
    draw.via(cell, x(pb_low), PB_Y)
    upright(cell, x(pb_high), p_low[x(pb_high)], PB_Y)
    across(cell, PB_Y, x(pb_high), x(pb_low))
    pad(PB_GATE + 125, PB_Y, "y")
    draw.via(cell, x(PB_GATE + 125), PB_Y)
    cell.rect("metal1", x(pb_low) - 115, PB_VIA_Y - 145, x(pb_low) + 115, PB_Y + 145)
    cell.rect("metal1", x(pb_low) - 115, PB_Y - 115, x(PB_GATE + 125) + 115, PB_Y + 115)
    # Up through the p inverter and the input pfet, then over to the keeper nfet
    draw.column(cell, x(PB_GATE), BOTTOM_N + W["Xn_p"], JOG_Y + 75)
    cell.rect("poly", x(PB_GATE) - draw.GATE // 2, JOG_Y - 75, x(P_GATE) + draw.GATE // 2, JOG_Y + 75)
    draw.column(cell, x(P_GATE), JOG_Y - 75, TOP_N - W["Xn_keep_pb"])

    # p
    # The keeper pfet's column comes down to the inverter's drains. A riser through the input pfets'
    # stack node takes p up to the input nfet. Between the pb jog (poly.2) and the wide nfet (licon.14) the
    # nfet's column has no room for a contact, so the pad stands to the left and a stub joins it to the column.
    upright(cell, x(inverter_right), n_low[x(inverter_right)], P_Y)
    across(cell, P_Y, x(inverter_left), x(P_GATE))
    pad(P_GATE, P_Y, "x")
    draw.column(cell, x(P_GATE), P_Y, TOP_P)
    upright(cell, x(inverter_left), P_Y, P_PAD_Y)
    across(cell, P_PAD_Y, x(P_PAD), x(inverter_left))
    pad(P_PAD, P_PAD_Y, "x")
    cell.rect("poly", x(P_PAD), STUB_Y - 75, x(PB_GATE), STUB_Y + 75)
    draw.column(cell, x(PB_GATE), STUB_Y - 75, TOP_N - W["Xn_in_p"])

    # D
    # Beside the wide input pair the top channel has room only for the CLK and p pads, so the D column runs
    # down past the middle rail to its pad
    draw.column(cell, x(D_GATE), D_Y, TOP_N)
    pad(D_PAD, D_Y)
    d_pin = (x(CLOCK + D_PIN[0]), D_Y - HALF, x(CLOCK + D_PIN[1]), D_Y + HALF)
    li(cell, *d_pin)

    # n
    # A spine joins the latch's two n contacts; the m and Q inverters share one column
    upright(cell, x(spine), p_high[x(spine)], n_high[x(spine)])
    across(cell, ROUTE_MID, x(spine), x(N_GATE + 10))
    pad(N_GATE + 10, ROUTE_MID)
    li(cell, x(N_GATE + 10) + HALF, ROUTE_MID - HALF, x(N_GATE + 10) + HALF + draw.LI_END, ROUTE_MID + HALF)
    draw.column(cell, x(N_GATE), BOTTOM_N + W["Xn_q"], TOP_N - W["Xn_m"])

    # m
    # Each drain reaches its own end of the keeper's m column, which leaves the middle of the channel to n
    draw.column(cell, x(M_GATE), TOP_P + W["Xp_keep_m"], TOP_N - W["Xn_keep_m"])
    for y, drain in ((ROUTE_LOW, p_high[x(m)]), (ROUTE_HIGH, n_high[x(m)])):
        pad(M_GATE + 60, y)
        across(cell, y, x(M_GATE + 60) - draw.LI_END, x(m))
        upright(cell, x(m), drain, y)

    # Q
    upright(cell, x(q), n_low[x(q)], p_low[x(q)])
    across(cell, Q_Y, x(q) - SITE_WIDTH, x(q))
    q_pin = (x(q) - SITE_WIDTH - HALF, Q_Y - HALF, x(q) + HALF, Q_Y + HALF)

    # PINS
    def pin(name, box, use, direction):
        x0, y0, x1, y1 = box
        points = [(tx, ty) for tx, ty in template.tracks(sites * SITE_WIDTH)
                  if x0 + 20 <= tx <= x1 - 20 and y0 + 20 <= ty <= y1 - 20]
        if not points:
            raise ValueError(f"{NAME}: no track point inside the {name} pin")
        tx, ty = points[0]
        cell.label(name, "locali", max(x0, tx - HALF), max(y0, ty - HALF), min(x1, tx + HALF), min(y1, ty + HALF),
                   template.PORTS[name], use, direction)

    pin("CLK", clock_pin, "clock", "input")
    pin("D", d_pin, "signal", "input")
    pin("Q", q_pin, "signal", "output")

    npc(cell, pads, sites * SITE_WIDTH)
    return cell
