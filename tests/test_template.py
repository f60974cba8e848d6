import pytest

from aglet import template
from aglet.cells import CELLS, generate
from aglet.geometry import Cell, Rect


@pytest.mark.parametrize("name", CELLS)
def test_generated_cell_keeps_the_template(name):
    assert template.violations(generate(name)) == []


def framed(sites=2):
    return template.frame("probe", sites)


def test_frame_alone_is_clean():
    assert template.violations(framed()) == []


# LI1 UNDER THE MIDDLE RAIL
@pytest.mark.parametrize("left, broken", [(165, True), (170, False)])
def test_li1_in_middle_band_near_left_edge(left, broken):
    cell = framed()
    cell.rect("locali", left, 2600, left + 170, 2840)
    assert bool(template.violations(cell)) == broken


@pytest.mark.parametrize("right, broken", [(920 - 165, True), (920 - 170, False)])
def test_li1_in_middle_band_near_right_edge(right, broken):
    cell = framed()
    cell.rect("locali", right - 170, 2600, right, 2840)
    assert bool(template.violations(cell)) == broken


@pytest.mark.parametrize("top, broken", [(2470, True), (2465, False)])
def test_li1_just_below_the_band_may_reach_the_edge(top, broken):
    cell = framed()
    cell.rect("locali", 0, 2000, 170, top)
    assert bool(template.violations(cell)) == broken


# OUTLINE
def test_width_off_the_site_grid():
    cell = Cell("probe")
    cell.rects = [r for r in framed().rects if r.layer != "areaid.sc"] + [Rect("areaid.sc", 0, 0, 925, 5440)]
    assert any("sites" in v for v in template.violations(cell))


def test_missing_outline():
    cell = framed()
    cell.rects = [r for r in cell.rects if r.layer != "areaid.sc"]
    assert any("areaid.sc" in v for v in template.violations(cell))


# RAILS, WELL AND IMPLANTS
@pytest.mark.parametrize("layer, y0", [("metal1", -240), ("metal1", 2480), ("nsdm", -190), ("psdm", 1355)])
def test_missing_band(layer, y0):
    cell = framed()
    cell.rects = [r for r in cell.rects if not (r.layer == layer and r.y0 == y0)]
    assert template.violations(cell)


@pytest.mark.parametrize("low, broken", [(1300, True), (1305, False)])
def test_well_edge(low, broken):
    cell = framed()
    cell.rects = [r for r in cell.rects if r.layer != "nwell"] + [Rect("nwell", -190, low, 1110, 4135)]
    assert bool(template.violations(cell)) == broken


def test_well_short_of_the_side():
    cell = framed()
    cell.rects = [r for r in cell.rects if r.layer != "nwell"] + [Rect("nwell", -185, 1305, 1110, 4135)]
    assert template.violations(cell)


# PINS
@pytest.mark.parametrize("x0, broken", [(230, True), (145, False)])
def test_pin_must_cover_a_track_point(x0, broken):
    cell = framed()
    cell.rect("locali", x0, 1105, x0 + 170, 1275)
    cell.label("A", "locali", x0, 1105, x0 + 170, 1275, port=1)
    assert bool(template.violations(cell)) == broken


def test_pin_off_its_li1():
    cell = framed()
    cell.label("A", "locali", 145, 1105, 315, 1275, port=1)
    assert any("not on one li1" in v for v in template.violations(cell))
