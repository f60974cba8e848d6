"""Round trip of a cell through Magic: its GDS read back as .mag, compared with ours, then Magic's full DRC."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from . import layers

STYLE = "drc(full)"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
TAP_WIDTH = 460   # nm
ROW = 2720        # nm, one unithd row


class RoundTripError(Exception):
    pass


@dataclass(frozen=True)
class MagLabel:
    text: str
    layer: str
    box: tuple     # nm
    port: int | None


@dataclass
class MagCell:
    name: str
    unit: int                                      # nm per .mag unit
    paint: dict = field(default_factory=dict)      # type: [(x0, y0, x1, y1) nm]
    uses: list = field(default_factory=list)       # (child, (a, b, c, d, e, f)), c and f in nm
    labels: list = field(default_factory=list)
    properties: dict = field(default_factory=dict)


# .MAG READER

def read_mag(path):
    """One .mag file. Anything this reader does not know is an error, never skipped."""
    path = Path(path)
    if not path.is_file():
        raise RoundTripError(f"{path}: no such .mag file")
    lines = path.read_text(errors="replace").split("\n")
    where = lambda number: f"{path}:{number + 1}"

    # HEADER
    if lines[:2] != ["magic", "tech sky130A"]:
        raise RoundTripError(f"{path}: not a sky130A .mag file")
    cell, section, number = MagCell(path.stem, 10), None, 2
    ended = False
    while number < len(lines):
        line = lines[number]
        words = line.split()
        if not words:
            number += 1
            continue
        if ended:
            raise RoundTripError(f"{where(number)}: text after << end >>")

        # SECTIONS
        if match := re.fullmatch(r"<< (\S+) >>", line):
            section = match[1]
            ended = section == "end"
            if section not in ("labels", "properties", "end"):
                check_type(section, where(number))
        elif words[0] == "magscale" and section is None:
            scale = integers(words[1:], 2, where(number))
            if scale[1] <= 0 or 10 * scale[0] % scale[1]:
                raise RoundTripError(f"{where(number)}: magscale {line} gives no whole nm")
            cell.unit = 10 * scale[0] // scale[1]
        elif words[0] == "timestamp":
            integers(words[1:], 1, where(number))

        # INSTANCES
        elif words[0] == "use" and len(words) in (3, 4):
            number = read_use(cell, lines, number, where)
            continue

        # PAINT, LABELS, PROPERTIES
        elif words[0] == "rect" and section not in (None, "labels", "properties", "end"):
            box = [value * cell.unit for value in integers(words[1:], 4, where(number))]
            if box[0] >= box[2] or box[1] >= box[3]:
                raise RoundTripError(f"{where(number)}: rectangle {line} has no area")
            cell.paint.setdefault(section, []).append(tuple(box))
        elif words[0] in ("rlabel", "flabel") and section == "labels":
            cell.labels.append(read_label(words, cell.unit, where(number)))
        elif words[0] == "port" and section == "labels" and cell.labels and len(words) >= 3:
            if cell.labels[-1].port is not None:
                raise RoundTripError(f"{where(number)}: a second port line for label {cell.labels[-1].text}")
            port = integers(words[1:2], 1, where(number))[0]
            cell.labels[-1] = MagLabel(cell.labels[-1].text, cell.labels[-1].layer, cell.labels[-1].box, port)
        elif words[0] == "string" and section == "properties" and len(words) >= 3:
            cell.properties[words[1]] = " ".join(words[2:])
        else:
            raise RoundTripError(f"{where(number)}: can't read {line!r}")
        number += 1

    if not ended:
        raise RoundTripError(f"{path}: no << end >>, so the file is cut short")
    return cell


def integers(words, count, where):
    if len(words) != count or not all(re.fullmatch(r"-?\d+", word) for word in words):
        raise RoundTripError(f"{where}: expected {count} integers, found {' '.join(words)!r}")
    return [int(word) for word in words]


def check_type(name, where):
    if name not in layers.INFERRED:
        try:
            layers.compared_layers(name)
        except KeyError:
            raise RoundTripError(f"{where}: unknown Magic type {name!r}") from None


def read_use(cell, lines, number, where):
    """A use block: use, timestamp, transform and box lines. Arrays are not drawn by the core."""
    child = lines[number].split()[1]
    transform = None
    number += 1
    while number < len(lines) and lines[number].split()[:1] in (["timestamp"], ["transform"], ["box"], ["array"]):
        words = lines[number].split()
        if words[0] == "array":
            raise RoundTripError(f"{where(number)}: arrayed instance of {child} is not supported")
        if words[0] == "transform":
            a, b, c, d, e, f = integers(words[1:], 6, where(number))
            if sorted((abs(a), abs(b))) != [0, 1] or sorted((abs(d), abs(e))) != [0, 1] or a * d + b * e:
                raise RoundTripError(f"{where(number)}: transform {' '.join(words[1:])} is not a Manhattan turn or mirror")
            transform = (a, b, c * cell.unit, d, e, f * cell.unit)
        number += 1
    if transform is None:
        raise RoundTripError(f"{where(number - 1)}: use of {child} has no transform")
    cell.uses.append((child, transform))
    return number


def read_label(words, unit, where):
    # rlabel TYPE [s] x0 y0 x1 y1 POSITION TEXT; flabel TYPE [s] x0 y0 x1 y1 POSITION FONT SIZE ROTATION OX OY TEXT
    rest = words[3:] if words[2:3] == ["s"] else words[2:]
    count = 5 if words[0] == "rlabel" else 10
    if len(rest) != count + 1:
        raise RoundTripError(f"{where}: can't read label {' '.join(words)!r}")
    box = tuple(value * unit for value in integers(rest[:4], 4, where))
    check_type(words[1], where)
    return MagLabel(rest[-1], words[1], box, None)


# FLATTENING AND EXPANSION

def apply(transform, box):
    a, b, c, d, e, f = transform
    x0, y0, x1, y1 = box
    u0, v0 = a * x0 + b * y0 + c, d * x0 + e * y0 + f
    u1, v1 = a * x1 + b * y1 + c, d * x1 + e * y1 + f
    return (min(u0, u1), min(v0, v1), max(u0, u1), max(v0, v1))


def flatten(folder, name, above=()):
    """Every painted rectangle of a cell and the cells below it, by Magic type, in the cell's coordinates."""
    if name in above:
        raise RoundTripError(f"{name} instantiates itself")
    cell = read_mag(Path(folder) / f"{name}.mag")
    paint = {kind: list(boxes) for kind, boxes in cell.paint.items()}
    for child, transform in cell.uses:
        for kind, boxes in flatten(folder, child, (*above, name)).items():
            paint.setdefault(kind, []).extend(apply(transform, box) for box in boxes)
    return paint


def expand(paint):
    """GDS layer: rectangles, from Magic types; and the inferred types left out, with their counts."""
    shapes, left_out = {}, {}
    for kind, boxes in paint.items():
        if kind in layers.INFERRED:
            left_out[kind] = len(boxes)
            continue
        for layer in layers.compared_layers(kind):
            shapes.setdefault(layer, []).extend(boxes)
    return shapes, left_out


LAYER_NAMES = {value: name.lower() for name, value in vars(layers).items()
               if name.isupper() and isinstance(value, tuple) and len(value) == 2 and all(isinstance(part, int) for part in value)}


def layer_name(layer):
    return f"{LAYER_NAMES.get(layer, '?')} {layer[0]}/{layer[1]}"


def difference(ours, theirs):
    """The area (nm2) and bounding box of the symmetric difference of two sets of rectangles."""
    polygons = gdstk.boolean([gdstk.rectangle(box[:2], box[2:]) for box in ours],
                             [gdstk.rectangle(box[:2], box[2:]) for box in theirs], "xor", precision=0.1)
    area = sum(polygon.area() for polygon in polygons)
    if not polygons:
        return 0.0, None
    corners = [polygon.bounding_box() for polygon in polygons]
    box = (min(c[0][0] for c in corners), min(c[0][1] for c in corners), max(c[1][0] for c in corners), max(c[1][1] for c in corners))
    return area, tuple(round(value) for value in box)


def outline(cell):
    """FIXED_BBOX in nm, or None."""
    if "FIXED_BBOX" not in cell.properties:
        return None
    return tuple(value * cell.unit for value in integers(cell.properties["FIXED_BBOX"].split(), 4, f"{cell.name} FIXED_BBOX"))


# COMPARISON

@dataclass
class Comparison:
    cells: list = field(default_factory=list)
    layers: dict = field(default_factory=dict)     # layer: (rectangles ours, rectangles theirs, area nm2)
    labels: int = 0
    left_out: Counter = field(default_factory=Counter)
    faults: list = field(default_factory=list)


def hierarchy(folder, name, found=None):
    found = [] if found is None else found
    if name not in found:
        found.append(name)
        for child, _ in read_mag(Path(folder) / f"{name}.mag").uses:
            hierarchy(folder, child, found)
    return found


def compare(ours, theirs, top):
    """Compare every cell of top's hierarchy in folder ours with the same cell in folder theirs."""
    result = Comparison(hierarchy(ours, top))
    for name in result.cells:
        our_shapes, our_left = expand(flatten(ours, name))
        their_shapes, their_left = expand(flatten(theirs, name))
        result.left_out.update(their_left)
        result.left_out.update(our_left)
        if not our_shapes:
            result.faults.append(f"{name}: our .mag has no paint, so there is nothing to compare")
        if not their_shapes:
            result.faults.append(f"{name}: Magic's copy has no paint")

        # MASK LAYERS
        for layer in sorted(set(our_shapes) | set(their_shapes)):
            area, box = difference(our_shapes.get(layer, []), their_shapes.get(layer, []))
            if name == top:
                result.layers[layer] = (len(our_shapes.get(layer, [])), len(their_shapes.get(layer, [])), area)
            if area > 0:
                result.faults.append(f"{name}: {layer_name(layer)} differs by {area:.0f} nm2 within {box} nm")

        # LABELS
        mine, copy = read_mag(Path(ours) / f"{name}.mag"), read_mag(Path(theirs) / f"{name}.mag")
        our_labels, their_labels = Counter(mine.labels), Counter(copy.labels)
        for label in sorted((our_labels - their_labels).elements(), key=str):
            result.faults.append(f"{name}: label {label.text} on {label.layer} at {label.box} nm, port {label.port}, is not in Magic's copy")
        for label in sorted((their_labels - our_labels).elements(), key=str):
            result.faults.append(f"{name}: Magic's copy has label {label.text} on {label.layer} at {label.box} nm, port {label.port}, which ours lacks")
        result.labels += sum(our_labels.values())

        # OUTLINE
        if outline(mine) != outline(copy):
            result.faults.append(f"{name}: outline {outline(mine)} nm against {outline(copy)} nm in Magic's copy")
    return result


# MAGIC

def magic(script, folder):
    """Run a Tcl script in Magic in batch with the kit's magicrc; its output."""
    if not shutil.which("magic"):
        raise RoundTripError("magic is not on PATH")
    rcfile = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rcfile.is_file():
        raise RoundTripError(f"no sky130A magicrc at {rcfile}")
    (folder / "run.tcl").write_text(script + "\nputs \"ROUNDTRIP DONE\"\nquit -noprompt\n")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "run.tcl"], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "magic.log").write_text(output)
    if done.returncode or "ROUNDTRIP DONE" not in output:
        raise RoundTripError(f"Magic stopped before the end of its script (exit {done.returncode}); see {folder / 'magic.log'}")
    return output


def read_back(gds, cell, folder, cdl=None):
    """Magic reads the GDS and writes each structure as .mag in folder. Port numbers come from the CDL."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise RoundTripError(f"{gds}: no such GDS file")
    names = [structure.name for structure in gdstk.read_gds(str(gds)).cells]
    if cell not in names:
        raise RoundTripError(f"{gds} has no structure {cell}")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    script = [f"gds read {gds}", f"load {cell}"]
    if cdl is not None:
        script.append(f"readspice {Path(cdl).resolve()}")
    script.append(f"writeall force {' '.join(names)}")
    output = magic("\n".join(script), folder)
    trouble = [line for line in output.split("\n") if re.search(r"\bError\b|Unknown layer|not found|Can't", line)]
    if trouble:
        raise RoundTripError(f"Magic reading {gds.name}: {trouble[0]}")
    if missing := [name for name in names if not (folder / f"{name}.mag").is_file()]:
        raise RoundTripError(f"Magic wrote no .mag for {', '.join(missing)}")
    return names


def drc(folder, cell, style=STYLE):
    """Magic's DRC count of the cell read back, between two stacks of the kit's tap cell."""
    copy = read_mag(folder / f"{cell}.mag")
    if not copy.paint and not copy.uses:
        raise RoundTripError(f"{cell}: Magic's copy is empty, so DRC has nothing to check")
    if outline(copy) is None:
        raise RoundTripError(f"{cell}: Magic's copy has no FIXED_BBOX, so the taps can't be placed")
    x0, y0, width, height = outline(copy)
    if height % ROW or (x0, y0) != (0, 0):
        raise RoundTripError(f"{cell}: outline {outline(copy)} nm is not whole rows from the origin")

    # TAP STACKS
    wrapper = f"{cell}_roundtrip_drc"
    script = ["drc off", "snap internal", f"load {wrapper} -silent", "box values 0 0 0 0", f"getcell {cell}"]
    unit = 5  # nm per internal unit
    for x in (-TAP_WIDTH, width):
        for row in range(height // ROW):
            script += [f"box values {x // unit} {row * ROW // unit} {x // unit} {row * ROW // unit}",
                       f"getcell {TAP}" + (" v" if row % 2 else "")]

    # CHECK
    script += [f"puts \"DRC CHILDREN [lsort -unique [cellname list children {wrapper}]]\"",
               f"drc style {style}", "puts \"DRC STYLE [drc list style]\"",
               "drc on", "select top cell", "drc check", "drc catchup",
               "puts \"DRC COUNT [drc list count total]\""]
    output = magic("\n".join(script), folder)

    # READING
    children = re.findall(r"^DRC CHILDREN (.*)$", output, re.M)
    if children != [" ".join(sorted({cell, TAP}))]:
        raise RoundTripError(f"{cell}: the DRC wrapper holds {children}, not the cell and the tap")
    styles = re.findall(r"^DRC STYLE (\S+)$", output, re.M)
    if styles != [STYLE]:
        raise RoundTripError(f"{cell}: DRC ran in style {styles}, not {STYLE}")
    counts = re.findall(r"^DRC COUNT (.*)$", output, re.M)
    if len(counts) != 1 or not re.fullmatch(r"\d+", counts[0].strip()):
        raise RoundTripError(f"{cell}: no DRC count could be read ({counts})")
    return int(counts[0])


# REPORT

def report(cell, comparison, count, annotated):
    lines = [f"Round trip of {cell}: build/gds/{cell}.gds read by Magic and written as .mag, against build/mag/{cell}.mag",
             "", "Mask layers of the top cell, merged, with the cells below it flattened:", "",
             "| layer | rectangles ours | rectangles Magic | area differing (nm2) |", "|---|---|---|---|"]
    lines += [f"| {layer_name(layer)} | {mine} | {theirs} | {area:.0f} |" for layer, (mine, theirs, area) in comparison.layers.items()]
    lines += ["", f"Cells compared: {', '.join(comparison.cells)}.",
              f"Labels compared in text, layer, position and port number: {comparison.labels}.",
              "nsdm, psdm and hvtp are compared as the diffusion, gate and tap area that each marks, since a .mag keeps no implant outline.",
              "Port numbers: GDS carries none. " + (f"Magic took them from {annotated} with readspice." if annotated else "No CDL was given, so Magic numbered the pins in reading order.")]
    for kind, boxes in sorted(comparison.left_out.items()):
        lines.append(f"Left out: {kind} ({boxes} rectangles), {layers.INFERRED[kind]}.")
    lines += ["", f"Magic DRC, style {STYLE}, the copy between two stacks of {TAP}, after drc catchup: {count} errors.",
              "", "Faults:" if comparison.faults or count else "Faults: none."]
    lines += [f"- {fault}" for fault in comparison.faults]
    if count:
        lines.append(f"- {count} DRC errors")
    return "\n".join(lines) + "\n"


def round_trip(cell, root):
    """Run the whole round trip of one built cell; the report, and whether it passed."""
    root = Path(root)
    folder = root / "build" / "roundtrip" / cell
    cdl = root / "cells" / f"{cell}.cdl"
    read_back(root / "build" / "gds" / f"{cell}.gds", cell, folder, cdl)
    comparison = compare(root / "build" / "mag", folder, cell)
    count = drc(folder, cell)
    text = report(cell, comparison, count, f"cells/{cell}.cdl")
    (root / "build" / "roundtrip" / f"{cell}.txt").write_text(text)
    return text, not comparison.faults and count == 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    failed = []
    for cell in args.cells:
        try:
            text, passed = round_trip(cell, args.root)
        except (RoundTripError, OSError) as error:
            print(f"round trip of {cell}: error: {error}", file=sys.stderr)
            failed.append(cell)
            continue
        print(text)
        if not passed:
            failed.append(cell)
    if failed:
        print(f"round trip failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
