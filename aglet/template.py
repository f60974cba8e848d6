"""The aglet_dbl double-height template: rails, wells, implants, outline and supply labels."""

from .geometry import Cell

SITE_WIDTH = 460
HEIGHT = 5440
MIDDLE = 2720
RAIL = 480               # met1 rail width
LI_RAIL = 170            # li1 rail width under the outer rails
WELL = (1305, 4135)      # n-well band
WELL_OVERHANG = 190
NSDM_LOW = (-190, 1015)  # bottom half
PSDM = (1355, 4085)
HVTP = (1250, 4190)
TRACK_X = (230, 460)     # li1 track points: first, pitch
TRACK_Y = (170, 340)
MIDDLE_BAND = (2465, 2975)  # li1 here keeps li.3 from a kit cell's li1 rail
MIDDLE_CLEARANCE = 170

PORTS = {"CLK": 1, "D": 2, "VGND": 3, "VNB": 4, "VPB": 5, "VPWR": 6, "Q": 7}


def mirror(y):
    """The top half's coordinate for a bottom-half y."""
    return HEIGHT - y


def frame(name, sites, ports=PORTS):
    """An empty cell of the given width in sites, with everything that every cell carries."""
    width = sites * SITE_WIDTH
    cell = Cell(name)

    # OUTLINE
    cell.rect("areaid.sc", 0, 0, width, HEIGHT)

    # RAILS
    for y in (0, HEIGHT):
        cell.rect("metal1", 0, y - RAIL // 2, width, y + RAIL // 2)
        cell.rect("locali", 0, y - LI_RAIL // 2, width, y + LI_RAIL // 2)
        for x in range(TRACK_X[0], width, TRACK_X[1]):
            cell.rect("viali", x - 85, y - 85, x + 85, y + 85)
    cell.rect("metal1", 0, MIDDLE - RAIL // 2, width, MIDDLE + RAIL // 2)

    # WELL AND IMPLANTS
    cell.rect("nwell", -WELL_OVERHANG, WELL[0], width + WELL_OVERHANG, WELL[1])
    cell.rect("nsdm", 0, NSDM_LOW[0], width, NSDM_LOW[1])
    cell.rect("nsdm", 0, mirror(NSDM_LOW[1]), width, mirror(NSDM_LOW[0]))
    cell.rect("psdm", 0, PSDM[0], width, PSDM[1])
    cell.rect("hvtp", 0, HVTP[0], width, HVTP[1])

    # SUPPLY LABELS
    pin = 85
    x = TRACK_X[0]
    cell.label("VGND", "metal1", x - pin, -pin, x + pin, pin, ports["VGND"], "ground", "bidirectional")
    cell.label("VGND", "metal1", x - pin, HEIGHT - pin, x + pin, HEIGHT + pin, ports["VGND"], "ground", "bidirectional")
    cell.label("VPWR", "metal1", x - pin, MIDDLE - pin, x + pin, MIDDLE + pin, ports["VPWR"], "power", "bidirectional")
    cell.label("VPB", "nwell", x - pin, MIDDLE - pin, x + pin, MIDDLE + pin, ports["VPB"], "power", "bidirectional")
    cell.label("VNB", "pwell", x - pin, -pin, x + pin, pin, ports["VNB"], "ground", "bidirectional")
    cell.label("VNB", "pwell", x - pin, HEIGHT - pin, x + pin, HEIGHT + pin, ports["VNB"], "ground", "bidirectional")
    return cell


def tracks(width):
    """The li1 track points inside a cell of this width."""
    xs = range(TRACK_X[0], width, TRACK_X[1])
    ys = range(TRACK_Y[0], HEIGHT, TRACK_Y[1])
    return [(x, y) for x in xs for y in ys]


# RULES
# Every generated cell must keep these; tests/test_template.py runs them on each one.

def violations(cell):
    """The template rules that a cell breaks, as sentences."""
    found = []
    rects, labels = cell.flat()
    try:
        x0, y0, x1, y1 = cell.outline()
    except ValueError as error:
        return [str(error)]
    width = x1 - x0

    # OUTLINE AND SITE
    if (x0, y0, y1) != (0, 0, HEIGHT):
        found.append(f"outline {cell.outline()} is not 0 0 W {HEIGHT}")
    if width <= 0 or width % SITE_WIDTH:
        found.append(f"width {width} nm is not a whole number of {SITE_WIDTH} nm sites")

    def layer(name):
        return [r for r in rects if r.layer == name]

    def spans(name, low, high, left=0, right=width):
        return any(r.x0 <= left and r.x1 >= right and r.y0 == low and r.y1 == high for r in layer(name))

    # RAILS
    for centre in (0, HEIGHT):
        if not spans("metal1", centre - RAIL // 2, centre + RAIL // 2):
            found.append(f"no {RAIL} nm VGND rail on metal1 centred on y = {centre}")
    if not spans("metal1", MIDDLE - RAIL // 2, MIDDLE + RAIL // 2):
        found.append(f"no {RAIL} nm VPWR rail on metal1 centred on y = {MIDDLE}")

    # WELL
    if not spans("nwell", *WELL, -WELL_OVERHANG, width + WELL_OVERHANG):
        found.append(f"no n-well band from y = {WELL[0]} to {WELL[1]}, {WELL_OVERHANG} nm past both edges")
    if (WELL[0] + WELL[1]) // 2 != MIDDLE:
        found.append("the n-well band is not centred on the middle rail")
    for r in layer("nwell"):
        if (r.y0, r.y1) != WELL:
            found.append(f"n-well {r.coordinates()} lies outside the band")

    # IMPLANTS AND OUTLINE LAYER
    if not spans("areaid.sc", 0, HEIGHT):
        found.append("areaid.sc does not cover the whole cell")
    for name, low, high in (("nsdm", *NSDM_LOW), ("nsdm", mirror(NSDM_LOW[1]), mirror(NSDM_LOW[0])), ("psdm", *PSDM)):
        if not spans(name, low, high):
            found.append(f"no full-width {name} band from y = {low} to {high}")

    # PINS ON TRACKS
    points = [(x, y) for x in range(TRACK_X[0], width, TRACK_X[1]) for y in range(TRACK_Y[0], HEIGHT, TRACK_Y[1])]
    for t in labels:
        if t.port is None or t.layer != "locali":
            continue
        if not any(t.x0 < x < t.x1 and t.y0 < y < t.y1 for x, y in points):
            found.append(f"pin {t.text} {t.coordinates()} covers no li1 track point")
        if not any(r.x0 <= t.x0 and r.y0 <= t.y0 and r.x1 >= t.x1 and r.y1 >= t.y1 for r in rects
                   if r.layer in ("locali", "viali", "ndiffc", "pdiffc", "polycont")):
            found.append(f"pin {t.text} {t.coordinates()} is not on one li1 rectangle")

    # LI1 UNDER THE MIDDLE RAIL
    low, high = MIDDLE_BAND
    for r in rects:
        if r.layer in ("locali", "viali", "ndiffc", "pdiffc", "polycont") and r.y1 > low and r.y0 < high:
            if r.x0 < MIDDLE_CLEARANCE or r.x1 > width - MIDDLE_CLEARANCE:
                found.append(f"li1 {r.coordinates()} between y = {low} and {high} is within {MIDDLE_CLEARANCE} nm of a side edge")
    return found
