from aglet import draw
from aglet.geometry import Cell


def diffusion(cell):
    return sorted((r.x0, r.y0, r.x1, r.y1) for r in cell.rects if r.layer == "ndiff")


def two_gates(**options):
    cell = Cell("strip")
    centres = draw.strip(cell, "ndiff", [(0, 650), (1000, 420)], [-215, 500, 1215], 0, True, **options)
    return cell, centres


def test_step_sits_75_nm_short_of_the_narrow_gate_by_default():
    cell, _ = two_gates()
    assert (75, 0, 850, 650) in diffusion(cell)
    assert (850, 0, 925, 420) in diffusion(cell)


def test_overhang_bounds_the_wide_part():
    cell, _ = two_gates(overhang=250)
    assert (75, 0, 325, 650) in diffusion(cell)
    assert (325, 0, 925, 420) in diffusion(cell)


def test_overhang_past_the_gap_keeps_75_nm():
    assert diffusion(two_gates(overhang=5000)[0]) == diffusion(two_gates()[0])


def test_wide_contact_li_runs_along_x():
    cell, centres = two_gates(wide_contacts=[500])
    y = centres[500]
    li = [(r.x0, r.y0, r.x1, r.y1) for r in cell.rects if r.layer == "locali"]
    assert (500 - 85 - draw.LI_END, y - 85, 500 + 85 + draw.LI_END, y + 85) in li
    assert (-215 - 85, centres[-215] - 85 - draw.LI_END, -215 + 85, centres[-215] + 85 + draw.LI_END) in li
