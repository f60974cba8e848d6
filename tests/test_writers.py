import gdstk
import pytest

from aglet import gds, magic
from aglet.geometry import Cell, LayoutError


def unit(name="unit", x=0):
    cell = Cell(name)
    cell.rect("locali", x, 0, x + 170, 340)
    return cell


def written(folder):
    return sorted(p.name for p in folder.rglob("*") if p.is_file())


# GRID
def test_on_grid_is_written(tmp_path):
    cell = unit(x=5)
    magic.write(cell, tmp_path)
    gds.write(cell, tmp_path / "unit.gds")
    assert "rect 1 0 35 68" in (tmp_path / "unit.mag").read_text()


@pytest.mark.parametrize("writer", ["mag", "gds"])
def test_one_nm_off_grid_stops_the_writer(tmp_path, writer):
    cell = unit(x=6)
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        magic.write(cell, tmp_path) if writer == "mag" else gds.write(cell, tmp_path / "unit.gds")
    assert written(tmp_path) == []


# LAYERS
@pytest.mark.parametrize("writer", ["mag", "gds"])
def test_garbled_layer_stops_the_writer(tmp_path, writer):
    cell = unit()
    cell.rect("metall", 0, 0, 140, 140)
    with pytest.raises(LayoutError, match="unknown layer 'metall'"):
        magic.write(cell, tmp_path) if writer == "mag" else gds.write(cell, tmp_path / "unit.gds")
    assert written(tmp_path) == []


def test_contact_must_be_one_cut(tmp_path):
    cell = unit()
    cell.rect("viali", 0, 0, 170, 340)
    with pytest.raises(LayoutError, match="not one 170 nm cut"):
        magic.write(cell, tmp_path)


# EMPTY AND RECURSIVE CELLS
@pytest.mark.parametrize("writer", ["mag", "gds"])
def test_empty_cell_stops_the_writer(tmp_path, writer):
    with pytest.raises(LayoutError, match="is empty"):
        magic.write(Cell("blank"), tmp_path) if writer == "mag" else gds.write(Cell("blank"), tmp_path / "b.gds")
    assert written(tmp_path) == []


def test_empty_child_stops_the_writer(tmp_path):
    top = unit("top")
    top.place(Cell("blank"), "x1")
    with pytest.raises(LayoutError, match="blank is empty"):
        gds.write(top, tmp_path / "top.gds")
    assert written(tmp_path) == []


@pytest.mark.parametrize("writer", ["mag", "gds"])
def test_cell_that_instantiates_itself_stops_the_writer(tmp_path, writer):
    top, child = unit("top"), unit("child")
    top.place(child, "x1")
    child.place(top, "x2")
    with pytest.raises(LayoutError, match="instantiates itself"):
        magic.write(top, tmp_path) if writer == "mag" else gds.write(top, tmp_path / "top.gds")
    assert written(tmp_path) == []


def test_empty_cell_that_instantiates_itself_is_caught():
    loop = Cell("loop")
    loop.place(loop, "x1")
    with pytest.raises(LayoutError, match="instantiates itself"):
        loop.check()


# INSTANCES
def test_mirrored_instance_transform(tmp_path):
    # MX at (100, 2000) nm: x' = x + 100, y' = -y + 2000; in .mag units of 5 nm, c = 20 and f = 400
    child = unit("child")
    top = unit("top")
    top.place(child, "x1", "MX", 100, 2000)
    magic.write(top, tmp_path)
    text = (tmp_path / "top.mag").read_text()
    assert "use child x1\ntimestamp 0\ntransform 1 0 20 0 -1 400\nbox 0 0 34 68\n" in text

    gds.write(top, tmp_path / "top.gds")
    library = gdstk.read_gds(str(tmp_path / "top.gds"))
    reference = {c.name: c for c in library.cells}["top"].references[0]
    assert reference.x_reflection and reference.rotation == 0
    assert reference.origin == pytest.approx((0.1, 2.0))
    flat = {c.name: c for c in library.cells}["top"].copy("flat").flatten()
    boxes = sorted(tuple(round(v, 3) for v in p.bounding_box()[0] + p.bounding_box()[1]) for p in flat.polygons)
    assert (0.1, 1.66, 0.27, 2.0) in boxes  # child's (0, 0, 170, 340) mirrored and moved


def test_every_orientation_maps_like_gds(tmp_path):
    child = Cell("child")
    child.rect("metal1", 0, 0, 300, 100)
    for orientation in ("R0", "R90", "R180", "R270", "MX", "MY", "MXR90", "MYR90"):
        top = Cell("top")
        instance = top.place(child, "x1", orientation, 1000, 2000)
        gds.write(top, tmp_path / f"{orientation}.gds")
        library = gdstk.read_gds(str(tmp_path / f"{orientation}.gds"))
        flat = {c.name: c for c in library.cells}["top"].copy("flat").flatten()
        (low, high), = [p.bounding_box() for p in flat.polygons]
        mine = instance.apply_box(0, 0, 300, 100)
        assert tuple(round(v * 1000) for v in (*low, *high)) == mine, orientation


def test_two_cells_of_one_name_are_refused(tmp_path):
    top = unit("top")
    top.place(unit("child"), "x1")
    top.place(unit("child", x=500), "x2")
    with pytest.raises(LayoutError, match="two different cells are named child"):
        gds.write(top, tmp_path / "top.gds")
    assert written(tmp_path) == []


def test_unknown_orientation_is_refused():
    top = unit("top")
    top.place(unit("child"), "x1", "R45")
    with pytest.raises(LayoutError, match="unknown orientation"):
        top.check()


# LAYERS WRITTEN
def test_via1_makes_a_centred_cut(tmp_path):
    cell = Cell("v")
    cell.rect("via1", 0, 0, 260, 260)
    gds.write(cell, tmp_path / "v.gds")
    shapes = gdstk.read_gds(str(tmp_path / "v.gds")).cells[0].polygons
    cut = [p.bounding_box() for p in shapes if (p.layer, p.datatype) == (68, 44)]
    assert [tuple(round(v, 3) for v in (*low, *high)) for low, high in cut] == [(0.055, 0.055, 0.205, 0.205)]
    assert "<< via1 >>\nrect 0 0 52 52" in magic.text(cell)


def test_gds_only_layers_stay_out_of_mag():
    cell = unit()
    cell.rect("nsdm", 0, 0, 460, 1000)
    cell.rect("areaid.sc", 0, 0, 460, 5440)
    text = magic.text(cell)
    assert "nsdm" not in text and "areaid" not in text
    assert "string FIXED_BBOX 0 0 92 1088" in text


def test_port_label_makes_text_and_pin(tmp_path):
    cell = unit()
    cell.label("A", "locali", 0, 0, 170, 340, port=1)
    gds.write(cell, tmp_path / "u.gds")
    library_cell = gdstk.read_gds(str(tmp_path / "u.gds")).cells[0]
    assert [(t.text, t.layer, t.texttype) for t in library_cell.labels] == [("A", 67, 5)]
    assert any((p.layer, p.datatype) == (67, 16) for p in library_cell.polygons)
    assert "rlabel locali s 0 0 34 68 0 A\nport 1 nsew signal input" in magic.text(cell)
