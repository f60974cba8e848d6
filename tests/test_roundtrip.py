import re
import shutil
from pathlib import Path

import gdstk
import pytest

from aglet import gds, magic, roundtrip
from aglet.cells import generate
from aglet.geometry import Cell
from aglet.roundtrip import RoundTripError

ROOT = Path(__file__).resolve().parent.parent
CDL = ROOT / "cells" / "aglet_tspcff_1.cdl"


def written(cell, folder):
    """Our .mag files and GDS of a cell, in folder/mag and folder/cell.gds."""
    magic.write(cell, folder / "mag")
    return gds.write(cell, folder / f"{cell.name}.gds")


def trip(cell, folder, cdl=None, edit=None):
    """Read the GDS back through Magic and compare; edit(text) may change our .mag first."""
    path = written(cell, folder)
    if edit:
        mag = folder / "mag" / f"{cell.name}.mag"
        mag.write_text(edit(mag.read_text()))
    roundtrip.read_back(path, cell.name, folder / "back", cdl)
    return roundtrip.compare(folder / "mag", folder / "back", cell.name)


def outlined(name, width=920):
    cell = Cell(name)
    cell.rect("areaid.sc", 0, 0, width, 5440)
    cell.rect("nwell", -190, 1305, width + 190, 4135)  # joins the taps' n-well
    return cell


# THE LIBRARY'S CELL

def test_tspcff_round_trip_is_clean(tmp_path):
    result = trip(generate("aglet_tspcff_1"), tmp_path, CDL)
    assert result.faults == []
    assert result.labels == 9
    assert {"pwell", "checkpaint"} <= set(result.left_out)
    assert roundtrip.drc(tmp_path / "back", "aglet_tspcff_1") == 0


# COMPARISON

def test_rectangle_moved_by_one_grid_step_fails(tmp_path):
    def move(text):
        head, poly = text.split("<< poly >>\n", 1)
        first, rest = poly.split("\n", 1)
        x0, y0, x1, y1 = map(int, first.split()[1:])
        return f"{head}<< poly >>\nrect {x0 + 1} {y0} {x1 + 1} {y1}\n{rest}"

    result = trip(generate("aglet_tspcff_1"), tmp_path, CDL, move)
    assert len(result.faults) == 1
    assert re.search(r"poly 66/20 differs by \d+ nm2", result.faults[0])


@pytest.mark.parametrize("edit, fault", [
    (lambda text: text.replace("port 7 nsew", "port 6 nsew"), "label Q on locali at (175, 1105, 345, 1275) nm, port 7"),
    (lambda text: text.replace("rlabel locali s 35 221 69 255 0 Q", "rlabel locali s 36 221 70 255 0 Q"), "label Q on locali at (180"),
    (lambda text: text.replace("rlabel locali s 121 221 155 255 0 D", "rlabel metal1 s 121 221 155 255 0 D"), "label D on metal1"),
    (lambda text: text.replace("0 CLK", "0 CK"), "label CK on locali"),
])
def test_label_out_of_place_fails(tmp_path, edit, fault):
    result = trip(generate("aglet_tspcff_1"), tmp_path, CDL, edit)
    assert len(result.faults) == 2  # missing from one side, extra on the other
    assert any(fault in line for line in result.faults), result.faults


def mirrored():
    child = Cell("child")
    child.rect("locali", 0, 0, 340, 170)
    child.rect("locali", 0, 170, 170, 680)  # an L, so that a mirror shows
    parent = outlined("parent")
    parent.place(child, "x1", "MX", 230, 2000)
    return parent


def test_mirrored_instance_with_its_right_transform_passes(tmp_path):
    assert trip(mirrored(), tmp_path).faults == []


def test_mirrored_instance_with_the_wrong_transform_fails(tmp_path):
    def unmirror(text):
        return re.sub(r"transform 1 0 (\d+) 0 -1 (\d+)", r"transform 1 0 \1 0 1 \2", text)

    result = trip(mirrored(), tmp_path, edit=unmirror)
    assert any("parent: li1 67/20 differs" in fault for fault in result.faults)


def test_missing_layer_fails(tmp_path):
    cell = generate("aglet_tspcff_1")
    path = written(cell, tmp_path)
    library = gdstk.read_gds(str(path))
    for structure in library.cells:
        structure.filter([(67, 20)], remove=True)
    library.write_gds(str(path))
    roundtrip.read_back(path, cell.name, tmp_path / "back", CDL)
    result = roundtrip.compare(tmp_path / "mag", tmp_path / "back", cell.name)
    assert any("li1 67/20 differs" in fault for fault in result.faults)


def test_pdiff_under_nsdm_fails(tmp_path):
    cell = outlined("implant")
    cell.rect("pdiff", 200, 1000, 700, 1420)
    cell.rect("nsdm", 75, 875, 825, 1545)
    result = trip(cell, tmp_path)
    assert any("psdm 94/20 differs" in fault for fault in result.faults)
    assert any("nsdm 93/44 differs" in fault for fault in result.faults)


def test_metal1_rail_over_its_viali_passes(tmp_path):
    cell = outlined("rail")
    cell.rect("locali", 0, -85, 920, 85)
    cell.rect("viali", 145, -85, 315, 85)
    cell.rect("viali", 605, -85, 775, 85)
    cell.rect("metal1", 0, -240, 920, 240)
    result = trip(cell, tmp_path)
    assert result.faults == []
    ours, magics, _ = result.layers[(68, 20)]
    assert magics > ours  # Magic splits the rail around each viali


# GARBLED AND MISSING INPUT

@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("rect 27 47 80 177", "rect 27 47 80", 1), "expected 4 integers"),
    (lambda text: text.replace("<< end >>\n", ""), "cut short"),
    (lambda text: text.replace("<< ndiff >>", "<< ndifff >>"), "unknown Magic type"),
    (lambda text: text.replace("magic\n", "", 1), "not a sky130A"),
    (lambda text: text.replace("port 7 nsew", "port seven nsew"), "expected 1 integers"),
])
def test_garbled_mag_fails(tmp_path, edit, message):
    path = tmp_path / "aglet_tspcff_1.mag"
    magic.write(generate("aglet_tspcff_1"), tmp_path)
    path.write_text(edit(path.read_text()))
    with pytest.raises(RoundTripError, match=message):
        roundtrip.read_mag(path)


def test_missing_mag_fails(tmp_path):
    with pytest.raises(RoundTripError, match="no such .mag"):
        roundtrip.read_mag(tmp_path / "absent.mag")


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RoundTripError, match="magic is not on PATH"):
        roundtrip.magic("puts hello", tmp_path)


def test_empty_cell_fails(tmp_path):
    library = gdstk.Library("aglet", unit=1e-6, precision=1e-9)
    library.new_cell("empty")
    library.write_gds(str(tmp_path / "empty.gds"))
    (tmp_path / "mag").mkdir()
    (tmp_path / "mag" / "empty.mag").write_text("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< end >>\n")
    roundtrip.read_back(tmp_path / "empty.gds", "empty", tmp_path / "back")
    result = roundtrip.compare(tmp_path / "mag", tmp_path / "back", "empty")
    assert any("no paint" in fault for fault in result.faults)
    with pytest.raises(RoundTripError, match="empty"):
        roundtrip.drc(tmp_path / "back", "empty")


# DRC ON THE COPY

def spaced(gap):
    cell = outlined("li_gap")
    cell.rect("locali", 200, 1000, 700, 1400)
    cell.rect("locali", 200, 1400 + gap, 700, 1800 + gap)
    return cell


def test_li1_spaced_under_li3_is_counted(tmp_path):
    trip(spaced(160), tmp_path)
    assert roundtrip.drc(tmp_path / "back", "li_gap") > 0


def test_li1_spaced_at_li3_is_clean(tmp_path):
    trip(spaced(170), tmp_path)
    assert roundtrip.drc(tmp_path / "back", "li_gap") == 0


@pytest.mark.parametrize("style", ["drc(fast)", "drc(nokit)"])
def test_wrong_drc_style_fails(tmp_path, style):
    trip(spaced(170), tmp_path)
    with pytest.raises(RoundTripError, match="not drc\\(full\\)"):
        roundtrip.drc(tmp_path / "back", "li_gap", style)


def test_unread_drc_count_fails(tmp_path, monkeypatch):
    trip(spaced(170), tmp_path)
    real = roundtrip.magic
    monkeypatch.setattr(roundtrip, "magic", lambda script, folder: real(script, folder).replace("DRC COUNT", "DRC TALLY"))
    with pytest.raises(RoundTripError, match="no DRC count"):
        roundtrip.drc(tmp_path / "back", "li_gap")


def test_whole_step_writes_its_report(tmp_path):
    for part in ("gds", "mag"):
        (tmp_path / "build" / part).mkdir(parents=True)
    cell = generate("aglet_tspcff_1")
    gds.write(cell, tmp_path / "build" / "gds" / "aglet_tspcff_1.gds")
    magic.write(cell, tmp_path / "build" / "mag")
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    assert roundtrip.main(["--root", str(tmp_path), "aglet_tspcff_1"]) == 0
    text = (tmp_path / "build" / "roundtrip" / "aglet_tspcff_1.txt").read_text()
    assert "0 errors" in text and "Faults: none." in text
    (tmp_path / "build" / "gds" / "aglet_tspcff_1.gds").unlink()
    assert roundtrip.main(["--root", str(tmp_path), "aglet_tspcff_1"]) == 1
