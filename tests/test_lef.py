import pytest

from aglet import lef, template
from aglet.geometry import LayoutError

PORTS = {"A": ("INPUT", "SIGNAL"), "VGND": ("INOUT", "GROUND"), "VPWR": ("INOUT", "POWER"),
         "VPB": ("INOUT", "POWER"), "VNB": ("INOUT", "GROUND")}


def probe():
    cell = template.frame("probe", 2, {"A": 1, "VGND": 2, "VNB": 3, "VPB": 4, "VPWR": 5})
    cell.rect("locali", 145, 1105, 315, 1275)
    cell.rect("locali", 145, 1275, 315, 1700)   # joined to the pin
    cell.rect("locali", 605, 1105, 775, 1275)   # apart: an obstruction
    cell.label("A", "locali", 145, 1105, 315, 1275, port=1)
    return cell


def test_pin_takes_its_connected_li1_and_the_rest_is_obstruction():
    text = lef.abstract(probe(), "aglet_dbl", PORTS)
    pin = text[text.index("PIN A"):text.index("END A")]
    assert "RECT 0.145 1.105 0.315 1.275" in pin and "RECT 0.145 1.275 0.315 1.700" in pin
    obs = text[text.index("OBS"):]
    assert "RECT 0.605 1.105 0.775 1.275" in obs


def test_pins_follow_port_order():
    text = lef.abstract(probe(), "aglet_dbl", PORTS)
    order = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN")]
    assert order == ["A", "VGND", "VNB", "VPB", "VPWR"]


def test_rails_are_abutment_pins():
    text = lef.abstract(probe(), "aglet_dbl", PORTS)
    vgnd = text[text.index("PIN VGND"):text.index("END VGND")]
    assert "SHAPE ABUTMENT" in vgnd and "RECT 0.000 -0.240 0.920 0.240" in vgnd and "RECT 0.000 5.200 0.920 5.680" in vgnd


def test_label_on_no_metal_fails():
    cell = probe()
    cell.label("B", "locali", 1000, 4000, 1100, 4100, port=6)
    with pytest.raises(LayoutError, match="B lies on no locali"):
        lef.abstract(cell, "aglet_dbl", {**PORTS, "B": ("INPUT", "SIGNAL")})


def test_port_without_label_fails():
    with pytest.raises(LayoutError, match="port Z has no label"):
        lef.abstract(probe(), "aglet_dbl", {**PORTS, "Z": ("INPUT", "SIGNAL")})


def test_outline_off_origin_fails():
    cell = probe()
    cell.rects = [r for r in cell.rects if r.layer != "areaid.sc"]
    cell.rect("areaid.sc", 460, 0, 1380, 5440)
    with pytest.raises(LayoutError, match="origin"):
        lef.abstract(cell, "aglet_dbl", PORTS)
