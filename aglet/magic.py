"""Magic .mag writer for sky130A at magscale 1 2."""

import os
from pathlib import Path

from . import geometry, layers

UNIT = 5  # nm per .mag unit


def units(value):
    if value % UNIT:
        raise geometry.LayoutError(f"{value} nm is off the {UNIT} nm grid")
    return value // UNIT


def text(cell):
    """The .mag file of one cell, without its children."""
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]

    # PAINT
    for layer in layers.MAGIC:
        rects = [r for r in cell.rects if r.layer == layer]
        if rects:
            lines.append(f"<< {layer} >>")
            lines += [f"rect {' '.join(str(units(v)) for v in r.coordinates())}" for r in rects]

    # INSTANCES
    for instance in cell.instances:
        a, b, c, d, e, f = instance.transform()
        box = " ".join(str(units(v)) for v in instance.cell.bbox())
        lines += [f"use {instance.cell.name} {instance.name}", "timestamp 0",
                  f"transform {a} {b} {units(c)} {d} {e} {units(f)}", f"box {box}"]

    # LABELS
    if cell.labels:
        lines.append("<< labels >>")
        for t in cell.labels:
            lines.append(f"rlabel {t.layer} s {' '.join(str(units(v)) for v in t.coordinates())} 0 {t.text}")
            if t.port is not None:
                lines.append(f"port {t.port} nsew {t.use} {t.direction}")

    # PROPERTIES
    outline = [r for r in cell.rects if r.layer == "areaid.sc"]
    if outline:
        lines += ["<< properties >>", f"string FIXED_BBOX {' '.join(str(units(v)) for v in cell.outline())}"]
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"


def write(cell, folder):
    """Write the cell and every cell below it as NAME.mag in folder. Nothing is written on an error."""
    cell.check()
    files = {f"{c.name}.mag": text(c) for c in cell.children() + [cell]}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, body in files.items():
        part = folder / f".{name}.part"
        part.write_text(body)
        os.replace(part, folder / name)
    return [folder / name for name in files]
