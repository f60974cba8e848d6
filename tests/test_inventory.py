import re
import shutil
import subprocess
from pathlib import Path

import pytest

from aglet import cells, inventory
from aglet.characterise import corners

ROOT = Path(__file__).resolve().parent.parent
CELL = cells.CELLS[0]
LISTED = re.search(r"^cells = \[.*\]$", (ROOT / "signoff" / "aglet.toml").read_text(), re.M).group(0)


@pytest.fixture
def root(tmp_path):
    for folder in ("cells", "lef", "verilog", "lib", "signoff"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def problems(root):
    return inventory.check(root)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# THE PROJECT AS COMMITTED

def test_project_passes():
    assert problems(ROOT) == []


def test_command_passes_and_fails(root):
    assert inventory.main(["--root", str(ROOT)]) == 0
    (root / "lef" / f"{CELL}.lef").unlink()
    assert inventory.main(["--root", str(root)]) == 1


def test_makefile_and_flow_take_the_registry():
    printed = subprocess.run(["make", "-s", "-n", "-p"], cwd=ROOT, capture_output=True, text=True).stdout
    values = dict(line.split(" := ", 1) for line in printed.splitlines() if " := " in line)
    assert values["CELLS"].split() == cells.CELLS
    assert values["CORNERS"].split() == list(corners.CORNERS)
    assert values["TYPICAL"] == corners.TYPICAL
    flow = subprocess.run(["make", "-s", "-f", "-", "show"], cwd=ROOT, capture_output=True, text=True,
                          input="include block/flow/config.mk\nshow:\n\t@echo $(ADDITIONAL_LEFS)\n").stdout
    assert [Path(path).stem for path in flow.split()[1:]] == cells.CELLS


# A DRAWN CELL MISSING FROM A VIEW OR A LIST

@pytest.mark.parametrize("view", ["cells/{}.cdl", "lef/{}.lef", "verilog/{}.v"])
def test_missing_view_fails(root, view):
    (root / view.format(CELL)).unlink()
    assert any(CELL in problem and view.format(CELL) in problem for problem in problems(root))


def test_cell_missing_from_a_liberty_corner_fails(root):
    path = root / "lib" / f"aglet__{corners.TYPICAL}.lib"
    edit(path, f'cell ("{CELL}")', 'cell ("aglet_other_1")')
    found = problems(root)
    assert any(f"lacks {CELL}" in problem and path.name in problem for problem in found)
    assert any("aglet_other_1" in problem for problem in found)


def test_cell_missing_from_signoff_fails(root):
    edit(root / "signoff" / "aglet.toml", LISTED, "cells = []")
    assert any("signoff/aglet.toml [library] cells lacks" in problem for problem in problems(root))


def test_extra_cell_in_signoff_fails(root):
    edit(root / "signoff" / "aglet.toml", LISTED, LISTED[:-1] + ', "aglet_other_1"]')
    assert any("aglet_other_1" in problem for problem in problems(root))


def test_cell_named_twice_fails(root):
    edit(root / "signoff" / "aglet.toml", LISTED, LISTED[:-1] + f', "{CELL}"]')
    assert any("twice" in problem for problem in problems(root))


def test_registered_cell_without_views_fails(root, monkeypatch):
    monkeypatch.setattr(cells, "CELLS", [*cells.CELLS, "aglet_other_1"])
    found = problems(root)
    assert any("aglet/cells/aglet_other_1.py does not import" in problem for problem in found)
    assert any("aglet_other_1 has no LEF view" in problem for problem in found)


@pytest.mark.parametrize("view", ["cells/aglet_other_1.cdl", "lef/aglet_other_1.lef", "verilog/aglet_other_1.v"])
def test_view_of_an_unregistered_cell_fails(root, view):
    (root / view).write_text("\n")
    assert any("aglet_other_1" in problem and "no registered cell" in problem for problem in problems(root))


def test_site_lef_is_no_cell(root):
    assert (root / "lef" / "aglet_site.lef").is_file()
    assert problems(root) == []


# ONE SET OF CORNERS

def test_corner_missing_from_a_configuration_fails(root):
    edit(root / "signoff" / "reference.toml", 'name = "ss_100C_1v60"', 'name = "ss_n40C_1v60"')
    found = problems(root)
    assert any("signoff/reference.toml corners lacks ss_100C_1v60" in problem for problem in found)
    assert any("ss_n40C_1v60" in problem for problem in found)


def test_registry_corner_without_liberty_fails(root, monkeypatch):
    extra = corners.Corner("ff_n40C_1v95", "ff", 1.95, -40.0)
    monkeypatch.setattr(inventory, "CORNERS", {**corners.CORNERS, extra.name: extra})
    found = problems(root)
    assert any("lib/ lacks ff_n40C_1v95" in problem for problem in found)
    assert any("signoff/aglet.toml corners lacks ff_n40C_1v95" in problem for problem in found)


def test_liberty_of_an_unknown_corner_fails(root):
    shutil.copy(root / "lib" / f"aglet__{corners.TYPICAL}.lib", root / "lib" / "aglet__ff_n40C_1v95.lib")
    assert any("ff_n40C_1v95" in problem for problem in problems(root))


# MISSING OR GARBLED INPUTS

def test_missing_configuration_fails(root):
    (root / "signoff" / "aglet.toml").unlink()
    with pytest.raises(inventory.InventoryError, match="no signoff/aglet.toml"):
        problems(root)


def test_garbled_configuration_fails(root):
    (root / "signoff" / "aglet.toml").write_text("[library\ncells = 3\n")
    with pytest.raises(inventory.InventoryError, match="signoff/aglet.toml"):
        problems(root)


def test_configuration_without_cells_list_fails(root):
    edit(root / "signoff" / "aglet.toml", LISTED, "cell_" + LISTED.replace("cells", "list", 1))
    with pytest.raises(inventory.InventoryError, match="no \\[library\\] cells list"):
        problems(root)


def test_empty_registry_fails(root, monkeypatch):
    monkeypatch.setattr(cells, "CELLS", [])
    with pytest.raises(inventory.InventoryError, match="no cell module"):
        problems(root)
