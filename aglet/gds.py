"""GDSII writer through gdstk: one structure per cell, a reference per instance."""

import datetime
import os
from pathlib import Path

import gdstk

from . import layers

STAMP = datetime.datetime(2000, 1, 1)  # fixed, so that a rebuild gives the same bytes

# GDS keeps reflection about x, applied before rotation
REFERENCE = {
    "R0": (0, False), "R90": (90, False), "R180": (180, False), "R270": (270, False),
    "MX": (0, True), "MY": (180, True), "MXR90": (90, True), "MYR90": (270, True),
}


def um(value):
    return value / 1000


def structure(cell, made):
    out = gdstk.Cell(cell.name)

    # SHAPES
    for r in cell.rects:
        for layer, datatype in layers.gds_layers(r.layer):
            x0, y0, x1, y1 = r.coordinates()
            if r.layer == "via1" and (layer, datatype) == layers.VIA:
                inset = (layers.VIA1_SIZE - layers.VIA1_CUT) // 2
                x0, y0, x1, y1 = x0 + inset, y0 + inset, x1 - inset, y1 - inset
            out.add(gdstk.rectangle((um(x0), um(y0)), (um(x1), um(y1)), layer=layer, datatype=datatype))

    # LABELS
    for t in cell.labels:
        (text_layer, text_type), (pin_layer, pin_type) = layers.LABEL[t.layer]
        centre = (um((t.x0 + t.x1) / 2), um((t.y0 + t.y1) / 2))
        out.add(gdstk.Label(t.text, centre, layer=text_layer, texttype=text_type))
        if t.port is not None and t.x1 > t.x0 and t.y1 > t.y0:
            out.add(gdstk.rectangle((um(t.x0), um(t.y0)), (um(t.x1), um(t.y1)), layer=pin_layer, datatype=pin_type))

    # INSTANCES
    for instance in cell.instances:
        turn, mirror = REFERENCE[instance.orientation]
        out.add(gdstk.Reference(made[instance.cell.name], (um(instance.x), um(instance.y)),
                                rotation=turn * 3.141592653589793 / 180, x_reflection=mirror))
    return out


def write(cell, path):
    """Write the cell and every cell below it to one GDS file. Nothing is written on an error."""
    cell.check()
    library = gdstk.Library("aglet", unit=1e-6, precision=1e-9)
    made = {}
    for c in cell.children() + [cell]:
        made[c.name] = structure(c, made)
        library.add(made[c.name])
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(f".{path.name}.part")
    library.write_gds(str(part), timestamp=STAMP)
    os.replace(part, path)
    return path
