"""Datasheets of the drawn cells, written after a whole signoff run, and the check of the committed ones against it.

Bench figures, areas and energies come from the run's folder (report.json, spec/values.csv and the logs of the
benches), timing, capacitance and leakage from the committed Liberty, and devices from the cell's schematic.
"""

import argparse
import csv
import functools
import hashlib
import importlib.util
import json
import math
import os
import re
import subprocess
import sys
import tomllib
import zlib
from dataclasses import dataclass, field
from pathlib import Path

from . import cdl, cells, liberty
from .characterise import flop, ngspice
from .characterise.corners import CORNERS, TYPICAL
from .liberty import LibertyError

KIT_CELL = "sky130_fd_sc_hd__dfxtp_1"
KIT_SHORT = "dfxtp_1"
WHOLE = ("PASS", "OPEN")
TOLERANCE = 0.01
PICTURE_LIMIT = 150_000   # bytes
DIGITS = 4                # significant digits of every figure

# TABLE POINT
# The first point of every table, in ours and in the kit's Liberty alike
CLOCK_SLEW = 0.01   # ns
DATA_SLEW = 0.01    # ns
LOAD = 0.0005       # pF
AXES = {"input_net_transition": CLOCK_SLEW, "related_pin_transition": CLOCK_SLEW,
        "constrained_pin_transition": DATA_SLEW, "total_output_net_capacitance": LOAD}

# CAPTURE PLOT
CAPTURE_LOAD = 2e-15   # F on Q
CAPTURE_SLEW = 0.05    # ns, 20% to 80%
CAPTURE_EDGES = (1.0, 3.0, 5.0)   # ns: CLK rises with D at 0, falls, rises again after D has risen at D_RISE
D_RISE = 4.0
WINDOW = (3.8, 6.0)    # ns shown

STAMP = "build/signoff_commit.txt"
RUN_LINE = re.compile(r"at commit ([0-9a-f]{7,40})( with uncommitted changes)?")
NUMBER = re.compile(r"(?<![\w.])[-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?(?![\w.])")


class DatasheetError(Exception):
    pass


def significant(value, digits=DIGITS):
    """A figure with a fixed number of significant digits, in plain notation."""
    if value == 0:
        return "0"
    places = max(digits - 1 - math.floor(math.log10(abs(value))), 0)
    text = f"{value:.{places}f}"
    return "0" if float(text) == 0 else text


# SOURCES

@dataclass
class Sources:
    root: Path = Path(".")
    config: str = "signoff/aglet.toml"
    pending: str = "signoff/pending"
    liberty: str = "lib/aglet__{corner}.lib"
    schematic: str = "cells/{cell}.cdl"
    kit_liberty: str = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
    kit_lef: str = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
    kit_site: str = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    corners: tuple = tuple(CORNERS)

    def path(self, text, **names):
        text = text.format(**names)
        if "$PDK_ROOT" in text:
            if not os.environ.get("PDK_ROOT"):
                raise DatasheetError("PDK_ROOT is not set, so the kit's Liberty and LEF cannot be found")
            text = text.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
        path = Path(text)
        return path if path.is_absolute() else self.root / path


# THE RUN

class Run:
    """A whole signoff run: its report, the spec rows' values and the benches' logs."""

    def __init__(self, folder, root):
        self.folder = Path(folder)
        report = self.folder / "report.json"
        if not report.is_file():
            raise DatasheetError(f"no report at {report}; run make first, so that signoff run writes it")
        try:
            self.report = json.loads(report.read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{report}: not JSON: {error}") from None
        if not isinstance(self.report, dict):
            raise DatasheetError(f"{report}: not a signoff report")
        self.verdict = self.report.get("verdict")
        if self.verdict not in WHOLE:
            raise DatasheetError(f"{report}: the run's verdict is {self.verdict}; a datasheet needs a whole run "
                                 f"that ended {' or '.join(WHOLE)}")
        checks = self.report.get("checks")
        if not isinstance(checks, dict) or "spec" not in checks:
            raise DatasheetError(f"{report}: no spec check")
        self.figures = self.report.get("figures")
        if not isinstance(self.figures, dict):
            raise DatasheetError(f"{report}: no figures")
        self.check_inputs(root)
        self.values = self.read_values()

    def check_inputs(self, root):
        """Every file the run read must be unchanged, so that the datasheet describes the tree it was written in."""
        inputs = self.report.get("inputs")
        if not isinstance(inputs, dict) or not inputs:
            raise DatasheetError(f"{self.folder / 'report.json'}: lists no inputs")
        for name, digest in sorted(inputs.items()):
            path = Path(root) / name
            if not path.is_file():
                raise DatasheetError(f"the run read {name}, which is no longer there")
            if hashlib.sha256(path.read_bytes()).hexdigest() != digest:
                raise DatasheetError(f"{name} has changed since the run read it; run make again")

    def read_values(self):
        path = self.folder / "spec" / "values.csv"
        if not path.is_file():
            raise DatasheetError(f"no {path}: the run wrote no spec values")
        values = {}
        with path.open(newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise DatasheetError(f"{path}: expected the columns row, where and value")
            for line, entry in enumerate(reader, 2):
                try:
                    value = float(entry["value"])
                except (TypeError, ValueError):
                    raise DatasheetError(f"{path}:{line}: {entry['value']!r} is not a number") from None
                if not math.isfinite(value) or not entry["where"]:
                    raise DatasheetError(f"{path}:{line}: cannot read {entry}")
                corner = entry["where"].split()[0]
                values.setdefault(entry["row"], {}).setdefault(corner, []).append(value)
        return values

    def figure(self, name):
        value = self.figures.get(name)
        if isinstance(value, dict):
            value = value.get("value")
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise DatasheetError(f"the report has no figure {name}")
        return float(value)

    def value(self, row, corner):
        """The one value of a spec row at a corner, checked against the report's worst of that row."""
        found = self.values.get(row, {}).get(corner, [])
        if len(found) != 1:
            what = "no value" if not found else f"{len(found)} values"
            raise DatasheetError(f"the run has {what} of bench figure {row} at {corner}")
        worst = self.figure(f"spec.{row}")
        if not any(math.isclose(worst, value, rel_tol=1e-9) for values in self.values[row].values()
                   for value in values):
            raise DatasheetError(f"the report's {row} of {worst} is none of spec/values.csv's values")
        return found[0]

    def log(self, bench, corner, name):
        """The text of a bench's log at a corner."""
        folders = sorted(path for path in (self.folder / "spec" / bench).glob(f"{corner}*") if path.is_dir())
        if len(folders) != 1:
            raise DatasheetError(f"the run has {len(folders)} folders of bench {bench} at {corner}, expected 1")
        path = folders[0] / name
        if not path.is_file():
            raise DatasheetError(f"the run has no {name} of bench {bench} at {corner}")
        return path.read_text(errors="replace")


@functools.cache
def energy_bench():
    """benches/energy.py, whose reader of the energy deck's log the held figures go through."""
    path = Path(__file__).resolve().parent.parent / "benches" / "energy.py"
    spec = importlib.util.spec_from_file_location("energy_bench", path)
    if spec is None or not path.is_file():
        raise DatasheetError(f"no energy bench at {path}")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


PRINTED = re.compile(r"^(\w+) = (\S+)$")


def printed(text, name, where):
    """The figure a bench printed once as 'name = value'."""
    found = [match[2] for match in (PRINTED.match(line.strip()) for line in text.splitlines())
             if match and match[1] == name]
    if len(found) != 1:
        raise DatasheetError(f"{where} printed {name} {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise DatasheetError(f"{where} printed {name} = {found[0]}, which is no number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where} printed {name} = {found[0]}")
    return value


def printed_with_notes(text, name, where):
    """[(value, note)] of a figure that a bench prints several times, each followed by a note in parentheses."""
    lines = [line.strip() for line in text.splitlines()]
    found = []
    for number, line in enumerate(lines):
        match = PRINTED.match(line)
        if not match or match[1] != name:
            continue
        note = lines[number + 1] if number + 1 < len(lines) else ""
        if not (note.startswith("(") and note.endswith(")")):
            raise DatasheetError(f"{where}: {name} = {match[2]} has no note after it")
        try:
            found.append((float(match[2]), note[1:-1]))
        except ValueError:
            raise DatasheetError(f"{where} printed {name} = {match[2]}, which is no number") from None
    if not found:
        raise DatasheetError(f"{where} printed no {name}")
    return found


# CONFIGURATION AND PENDING ROWS

def rows_of(sources, cell):
    """{row name: [[spec]] entry} of the rows that judge a cell, from the configuration and what it includes."""
    def load(name, seen):
        path = sources.root / name
        if not path.is_file():
            raise DatasheetError(f"no {name}")
        try:
            config = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{name}: {error}") from None
        entries = list(config.get("spec", []))
        if "include" in config and config["include"] not in seen:
            entries += load(config["include"], seen | {name})
        return entries

    return {entry["name"]: entry for entry in load(sources.config, set()) if entry.get("cell") == cell}


def pending_rows(sources, cell):
    """(key, reason) of the open items whose key names the cell."""
    path = sources.root / sources.pending
    if not path.is_file():
        raise DatasheetError(f"no {sources.pending}")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if re.search(rf"(^|[:/]){re.escape(cell)}($|[:/])", key):
            rows.append((key, reason.strip()))
    return rows


# LIBERTY

def library(path):
    """A Liberty file's library group. The kit's files take seconds each to read, so each version is read once."""
    try:
        stamp = Path(path).stat().st_mtime_ns
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    return read_library(str(path), stamp)


@functools.lru_cache(maxsize=8)
def read_library(path, stamp):
    try:
        return liberty.read(path)
    except LibertyError as error:
        raise DatasheetError(str(error)) from None


def cell_group(group, name, path):
    try:
        return liberty.cell_of(group, name)
    except LibertyError:
        raise DatasheetError(f"{path} has no cell {name}") from None


def at_point(group, cell, key):
    """A table's entry at the stated table point."""
    tables = liberty.tables(cell)
    if key not in tables:
        raise DatasheetError(f"cell {cell.args[0]} has no table {'/'.join(key)}")
    table = tables[key]
    names = liberty.variables(group, table)
    position = []
    for axis, (name, points) in enumerate(zip(names, table.index), 1):
        if name not in AXES:
            raise DatasheetError(f"cell {cell.args[0]} {'/'.join(key)}: no table point for {name}")
        matches = [k for k, point in enumerate(points) if math.isclose(point, AXES[name], rel_tol=1e-6)]
        if len(matches) != 1:
            raise DatasheetError(f"cell {cell.args[0]} {'/'.join(key)}: index_{axis} has no point {AXES[name]}")
        position.append(matches[0])
    if len(position) == 1:
        return table.values[position[0]]
    return table.values[position[0]][position[1]]


TIMING = (
    ("CLK to Q, Q rising", ("Q", "rising_edge", "cell_rise")),
    ("CLK to Q, Q falling", ("Q", "rising_edge", "cell_fall")),
    ("setup, D rising", ("D", "setup_rising", "rise_constraint")),
    ("setup, D falling", ("D", "setup_rising", "fall_constraint")),
    ("hold, D rising", ("D", "hold_rising", "rise_constraint")),
    ("hold, D falling", ("D", "hold_rising", "fall_constraint")),
    ("minimum pulse width, CLK high", ("CLK", "min_pulse_width", "rise_constraint")),
    ("minimum pulse width, CLK low", ("CLK", "min_pulse_width", "fall_constraint")),
)


def function_rows(cell):
    """The function table of a flip-flop's ff group."""
    groups = cell.each("ff")
    if len(groups) != 1:
        raise DatasheetError(f"cell {cell.args[0]}: expected one ff group, found {len(groups)}")
    group = groups[0]
    if group.attributes.get("clocked_on") != "CLK" or group.attributes.get("next_state") != "D":
        raise DatasheetError(f"cell {cell.args[0]}: no function table for an ff clocked on "
                             f"{group.attributes.get('clocked_on')} with next state {group.attributes.get('next_state')}")
    return [("rising", "0", "0"), ("rising", "1", "1"), ("not rising", "any", "unchanged")]


def write_stamp(path, root):
    """Record the commit and whether it has uncommitted changes, before the signoff run that it names."""
    head, dirty = commit(root)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(f"{head}\n" + ("uncommitted changes\n" if dirty else ""))


def read_stamp(path):
    """(commit, dirty) that make recorded before its signoff run."""
    if not Path(path).is_file():
        raise DatasheetError(f"no {path}; make writes it before signoff run, so run make first")
    lines = Path(path).read_text().splitlines()
    if not lines or not re.fullmatch(r"[0-9a-f]{7,40}", lines[0]) or lines[1:] not in ([], ["uncommitted changes"]):
        raise DatasheetError(f"{path}: expected a commit, and 'uncommitted changes' on a second line if any")
    return lines[0], len(lines) == 2


def commit(root):
    """The commit the tree is at, and whether tracked files other than the datasheets differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=root, capture_output=True, text=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                 ":(exclude)doc/cells"], cwd=root, capture_output=True, text=True)
    except OSError as error:
        raise DatasheetError(f"cannot run git to name the run's commit: {error}") from None
    if head.returncode != 0 or status.returncode != 0:
        raise DatasheetError(f"cannot name the run's commit: {(head.stderr or status.stderr).strip()}")
    return head.stdout.strip(), bool(status.stdout.strip())


# THE SHEET

@dataclass
class Sheet:
    lines: list = field(default_factory=list)

    def add(self, *lines):
        self.lines.extend(lines)

    def table(self, header, rows):
        self.add("| " + " | ".join(header) + " |", "|" + "---|" * len(header))
        for row in rows:
            self.add("| " + " | ".join(row) + " |")
        self.add("")

    def text(self):
        return "\n".join(self.lines).rstrip("\n") + "\n"


@dataclass
class Cell:
    """What the sections of one datasheet read: the cell's module, rows, Liberty groups and schematic."""
    name: str
    sources: Sources
    run: Run

    def __post_init__(self):
        self.module = cells.module(self.name)
        self.short = self.name.removeprefix("aglet_")
        self.corners = self.sources.corners
        self.rows = rows_of(self.sources, self.name)
        self.kit_rows = rows_of(self.sources, KIT_CELL)
        self.libraries = {corner: library(self.sources.path(self.sources.liberty, corner=corner))
                          for corner in self.corners}
        self.kit_libraries = {corner: library(self.sources.path(self.sources.kit_liberty, corner=corner))
                              for corner in self.corners}
        self.own = {corner: cell_group(self.libraries[corner], self.name, self.sources.liberty.format(corner=corner))
                    for corner in self.corners}
        self.kit = {corner: cell_group(self.kit_libraries[corner], KIT_CELL,
                                       self.sources.path(self.sources.kit_liberty, corner=corner))
                    for corner in self.corners}
        self.schematic = self.sources.schematic.format(cell=self.name)
        try:
            self.ports, self.devices = cdl.read(self.sources.path(self.schematic), self.name)
        except (OSError, ValueError) as error:
            raise DatasheetError(f"{self.schematic}: {error}") from None

    def row(self, name, owner=None):
        rows = self.kit_rows if owner == KIT_CELL else self.rows
        if name not in rows:
            raise DatasheetError(f"the configuration has no row {name} for {owner or self.name}")
        return name

    def pin(self, corner, name):
        found = [pin for pin in self.own[corner].each("pin") if pin.args == [name]]
        if len(found) != 1:
            raise DatasheetError(f"{self.sources.liberty.format(corner=corner)}: {self.name} has no pin {name}")
        return found[0]


def function(sheet, cell):
    sheet.add("## Function", "")
    sheet.table(("CLK", "D", "Q after"), function_rows(cell.own[TYPICAL]))
    pins = {pin: cell.pin(TYPICAL, pin) for pin in cell.ports if pin in direction_pins(cell)}
    inputs = [pin for pin in pins if pins[pin].attributes.get("direction") == "input"]
    outputs = [pin for pin in pins if pins[pin].attributes.get("direction") == "output"]
    if not inputs or not outputs:
        raise DatasheetError(f"{cell.name}: the Liberty gives no input or no output among the schematic's ports")
    sheet.add("```", *symbol(inputs, outputs, pins), "```", "")


def direction_pins(cell):
    return {pin.args[0] for pin in cell.own[TYPICAL].each("pin") if "direction" in pin.attributes}


def pins(sheet, cell):
    sheet.add("## Pins", "")
    rows = []
    for name in [pin for pin in cell.ports if pin in direction_pins(cell)]:
        typical = cell.pin(TYPICAL, name)
        direction = typical.value("direction")
        if typical.attributes.get("clock") == "true":
            direction += ", clock"
        inputs = direction.startswith("input")
        capacitance = [significant(cell.pin(corner, name).number("capacitance") * 1e3) if inputs else ""
                       for corner in cell.corners]
        load = "" if inputs else f'{typical.number("max_capacitance") * 1e3:g}'
        rows.append((name, direction, *capacitance, f'{typical.number("max_transition"):g}', load))
    sheet.table(("pin", "direction", *(f"capacitance at {corner} (fF)" for corner in cell.corners),
                 "max transition (ns)", "max load (fF)"), rows)
    sheet.add("VPWR and VGND are the supply pins, VPB the n-well and VNB the p-substrate, as in the kit. "
              f"The limits are those of {TYPICAL}.", "")


def size_section(sheet, cell):
    sheet.add("## Size", "")
    root, sources = cell.sources.root, cell.sources
    width, height = size(root / f"lef/{cell.name}.lef", cell.name)
    site, _ = size(root / "lef/aglet_site.lef", "aglet_dbl", "SITE")
    kit_width, kit_height = size(sources.path(sources.kit_lef), KIT_CELL)
    kit_site, _ = size(sources.path(sources.kit_site), "unithd", "SITE")
    sheet.table(("figure", cell.name, KIT_CELL), [
        ("area (um2)", significant(cell.run.figure(f"{cell.name}.area_um2")),
         significant(cell.kit[TYPICAL].number("area"))),
        ("width by height (um)", f"{width:g} by {height:g}", f"{kit_width:g} by {kit_height:g}"),
        ("width in sites", f"{sites(width, site)} of aglet_dbl", f"{sites(kit_width, kit_site)} of unithd"),
    ])
    sheet.add(f"The area is the figure {cell.name}.area_um2 of the run, and dfxtp_1's is from the kit's Liberty.", "")


def devices(sheet, cell):
    sheet.add("## Devices", "")
    models = sorted({device.model for device in cell.devices})
    sheet.table(("model", "devices", "width (um)", "length (um)"), [
        (model, str(sum(device.model == model for device in cell.devices)),
         spread([device.width for device in cell.devices if device.model == model]),
         spread([device.length for device in cell.devices if device.model == model])) for model in models])
    clock_gates = [device for device in cell.devices if device.gate == "CLK"]
    summary = (f"{len(cell.devices)} devices in {cell.schematic}. CLK drives {len(clock_gates)} gates "
               f"({sum(device.width for device in clock_gates):g} um of gate width).")
    low_threshold = [device.name for device in cell.devices if device.model == "sky130_fd_pr__pfet_01v8"]
    if low_threshold:
        record = getattr(cell.module, "PFET_01V8", None)
        if not record:
            raise DatasheetError(f"{cell.name} uses sky130_fd_pr__pfet_01v8 ({', '.join(low_threshold)}) but its "
                                 "module records no extracted energy-delay figure that justifies it (PFET_01V8)")
        summary += f" {', '.join(low_threshold)} are sky130_fd_pr__pfet_01v8. {record}"
    elif any(device.model.startswith("sky130_fd_pr__pfet") for device in cell.devices):
        summary += " Every pfet is sky130_fd_pr__pfet_01v8_hvt."
    sheet.add(summary, "")


def timing(sheet, cell):
    sheet.add("## Timing", "")
    rows = []
    for label, key in TIMING:
        row = [label]
        for corner in cell.corners:
            row += [significant(at_point(cell.libraries[corner], cell.own[corner], key) * 1e3),
                    significant(at_point(cell.kit_libraries[corner], cell.kit[corner], key) * 1e3)]
        rows.append(row)
    sheet.table(("figure (ps)", *(f"{who} at {corner}" for corner in cell.corners
                                  for who in (cell.short, KIT_SHORT))), rows)
    sheet.add(f"All figures are read at the first point of each table, a CLK and D slew of {CLOCK_SLEW:g} ns and "
              f"{LOAD * 1e3:g} fF on Q, from lib/aglet__CORNER.lib and the kit's Liberty of the same corner.", "")


def energy(sheet, cell):
    sheet.add("## Energy per cycle", "")
    run, rows = cell.run, []
    for corner in cell.corners:
        for activity, suffix in (("0", "a0"), ("0.5", "a05"), ("1", "a1")):
            value = run.value(cell.row(f"energy_{cell.short}_{suffix}"), corner)
            extracted = run.value(cell.row(f"energy_{KIT_SHORT}_extracted_{suffix}", KIT_CELL), corner)
            shipped = run.value(cell.row(f"energy_{KIT_SHORT}_{suffix}", KIT_CELL), corner)
            rows.append((corner, activity, significant(value), significant(extracted), significant(shipped),
                         significant(value / extracted)))
    sheet.table(("corner", "D activity", f"{cell.name} (fJ)", "dfxtp_1 extracted (fJ)", "dfxtp_1 shipped (fJ)",
                 "over extracted dfxtp_1"), rows)

    held = []
    for corner in cell.corners:
        text = run.log(f"energy_{cell.short}", corner, "run.log")
        bench = energy_bench()
        try:
            found = bench.figures(text, CORNERS[corner].vdd)
        except bench.Unjudged as error:
            raise DatasheetError(f"bench energy_{cell.short} at {corner}: {error}") from None
        held.append((corner, *(significant(found[figure]) for figure in ("d0_fj", "d1_fj", "clk_a0_fj"))))
    sheet.table(("corner", "D held at 0 (fJ)", "D held at 1 (fJ)", "into CLK at activity 0 (fJ)"), held)
    sheet.add("Energy is the charge from VPWR and into CLK on its rising edges, times VDD, a cycle at 100 MHz with Q "
              "driving one sky130_fd_sc_hd__inv_1 (doc/energy.md). Activity 0 is the mean of D held at 0 and held "
              "at 1. The Liberty's CLK tables hold the mean over D's two levels, so report_power reads a cell with "
              "D mostly at one level by that mean. dfxtp_1 runs the same bench on the kit's netlist extracted by "
              "signoff and on its shipped netlist.", "")


def leakage(sheet, cell):
    sheet.add("## Leakage", "")
    states = {corner: {group.value("when"): group.number("value") for group in cell.own[corner].each("leakage_power")}
              for corner in cell.corners}
    for corner in cell.corners:
        if set(states[corner]) != set(states[TYPICAL]) or not states[corner]:
            raise DatasheetError(f"{cell.name}: the leakage states at {corner} differ from those at {TYPICAL}")
    rows = [(f"`{when}`", *(significant(states[corner][when]) for corner in cell.corners)) for when in states[TYPICAL]]
    for name, group in ((cell.name, cell.own), (KIT_CELL, cell.kit)):
        rows.append((f"{name}, cell_leakage_power",
                     *(significant(group[corner].number("cell_leakage_power")) for corner in cell.corners)))
    sheet.table(("state", *(f"{corner} (nW)" for corner in cell.corners)), rows)


def retention(sheet, cell):
    run, rows = cell.run, []
    for corner in cell.corners:
        kept = run.value(f"retention_{cell.short}", corner)
        safe = run.value(cell.row(f"retention_{cell.short}_interval"), corner)
        post = run.log(f"retention_{cell.short}", corner, "post.log")
        worst = re.findall(r"^worst case: (\w+), held (\S+) us", post, re.M)
        if len(worst) > 1 or (worst and not math.isclose(float(worst[0][1]), safe, rel_tol=1e-6)):
            raise DatasheetError(f"bench retention_{cell.short} at {corner}: its worst case does not match safe_us")
        if not worst and "every case held to the cap" not in post:
            raise DatasheetError(f"bench retention_{cell.short} at {corner} printed no worst case")
        case = describe(worst[0][0]) if worst else "none, every case held to the cap"
        rows.append((f"{corner}, 125 C", "yes" if kept >= 1 else "no", significant(safe), case))
    sheet.add(f"Retention with the clock stopped high and low at 125 C (bench retention_{cell.short}, whose cases "
              "doc/tspcff_1_retention.md describes):", "")
    sheet.table(("corner", "kept for 1 us", "safe interval (us)", "worst case"), rows)


def glitch(sheet, cell):
    limit = cell.rows[f"glitch_{cell.short}"]["max"]
    sheet.add(f"Glitch, the largest wrong-way excursion of Q through CLK edges with D = Q held (at most {limit:g} "
              "of VDD):", "")
    sheet.table(("corner", "Q peak (share of VDD)"),
                [(corner, significant(cell.run.value(f"glitch_{cell.short}", corner))) for corner in cell.corners])


def pulse(sheet, cell):
    entry = cell.rows[f"pulse_{cell.short}"]
    corners = entry.get("corners", cell.corners)
    if len(corners) != 1:
        raise DatasheetError(f"row pulse_{cell.short} names {len(corners)} corners, expected the slow one alone")
    corner = corners[0]
    text = cell.run.log(f"pulse_{cell.short}", corner, "command.log")
    where = f"bench pulse_{cell.short} at {corner}"
    ratios = printed_with_notes(text, "ratio", where)
    if len(ratios) != 2:
        raise DatasheetError(f"{where} printed {len(ratios)} ratios, expected one at each CLK slew")
    rows = []
    for (ratio, note), tag in zip(ratios, ("sharp", "slow")):
        slew = re.fullmatch(r"at a (\S+) ns CLK slew", note)
        if not slew:
            raise DatasheetError(f"{where}: a ratio's note names no CLK slew: ({note})")
        rows.append((slew[1], significant(printed(text, f"width_{tag}_ps", where)), significant(ratio)))
    sheet.add(f"Pulse at the latch gate p at {corner} against the latch's minimum transparent time "
              f"({significant(printed(text, 'tmin_ps', where))} ps), judged from {entry['min']:g} to "
              f"{entry['max']:g}:", "")
    sheet.table(("CLK slew (ns)", "pulse width (ps)", "ratio"), rows)

    penalty = cell.row(f"pulse_{cell.short}_hold_penalty")
    sheet.add("Hold penalty, the hold time beyond aglet_tspcff_1's at the worse D edge:", "")
    sheet.table(("corner", "hold penalty (ps)"),
                [(corner, significant(cell.run.value(penalty, corner))) for corner in cell.corners])


def power(sheet, cell):
    sheet.add("OpenSTA's report_power with this Liberty against the energy bench, worst of the three "
              f"activities (at most {cell.rows[f'power_{cell.short}']['max']:g}%):", "")
    sheet.table(("corner", "error (%)"),
                [(corner, significant(cell.run.value(f"power_{cell.short}", corner))) for corner in cell.corners])


BENCHES = (("retention", retention), ("glitch", glitch), ("pulse", pulse), ("power", power))


def benches(sheet, cell):
    sheet.add("## Bench figures", "")
    found = [write for bench, write in BENCHES if f"{bench}_{cell.short}" in cell.rows]
    if not found:
        raise DatasheetError(f"{cell.name}: the configuration has no bench row for it")
    for write in found:
        write(sheet, cell)


def caveats(sheet, cell):
    sheet.add("## Caveats", "")
    for caveat in cell.module.CAVEATS:
        sheet.add(f"- {caveat}")
    for key, reason in pending_rows(cell.sources, cell.name):
        sheet.add(f"- Open in signoff/pending as `{key}`: {reason}")
    sheet.add("")


def pictures_section(sheet, cell):
    nodes = cell.module.PLOTTED
    sheet.add("## Pictures", "",
              f"![layout of {cell.name}]({cell.name}_layout.png)", "",
              f"The layout, rendered by KLayout from build/gds/{cell.name}.gds with the kit's layer properties "
              "(aglet/layout_picture.py).", "",
              f"![capture of {cell.name}]({cell.name}_capture.png)", "",
              f"One capture of D = 1 on the extracted netlist build/extracted/{cell.name}.spice at {TYPICAL}, "
              f"with CLK and D slews of {CAPTURE_SLEW:g} ns and {CAPTURE_LOAD * 1e15:g} fF on Q, from ngspice "
              f"({', '.join(nodes[:-1])} and {nodes[-1]} are internal nodes).", "")


SECTIONS = (function, pins, size_section, devices, timing, energy, leakage, benches, caveats, pictures_section)


def write_sheet(name, sources, run, revision):
    """The datasheet of one cell as Markdown text."""
    cell = Cell(name, sources, run)
    sheet = Sheet()
    sheet.add(f"# {name}", "", cell.module.DESCRIPTION, "")
    for section in SECTIONS:
        section(sheet, cell)

    head, dirty = revision
    state = " with uncommitted changes" if dirty else ""
    sheet.add("## Source", "",
              f"Written by `make datasheets` (aglet/datasheet.py). The area, the energies and the bench figures come "
              f"from `signoff run {sources.config}`, the last step of `make`, at commit {head}{state}, which ended "
              f"{run.verdict}. Timing, capacitance and leakage come from lib/aglet__CORNER.lib at the same commit, "
              f"and the devices from {cell.schematic}.")
    return sheet.text()


def symbol(inputs, outputs, pins):
    """A box with the data inputs, then the clock, on the left and the outputs on the right."""
    clocks = [pin for pin in inputs if pins[pin].attributes.get("clock") == "true"]
    left = [pin for pin in inputs if pin not in clocks] + clocks
    inner = max(len(pin) for pin in left) + max(len(pin) for pin in outputs) + 6
    edge = " " * 8 + "+" + "-" * inner + "+"
    lines = [edge]
    for k in range(max(len(left), len(outputs))):
        pin = left[k] if k < len(left) else ""
        out = outputs[k] if k < len(outputs) else ""
        mark = ">" if pin in clocks else " "
        body = f"{mark}{pin}".ljust(inner - len(out) - 1) + out + " "
        lines.append(f"{pin:>4} {'---' if pin else '   '}|{body}|{'--- ' + out if out else ''}".rstrip())
    return lines + [edge]


CASE_WORDS = {"high": "CLK high", "low": "CLK low", "q0": "Q at 0", "q1": "Q at 1", "held": "D held",
              "changed": "D changed after the edge", "setup": "D at the setup limit"}


def describe(case):
    """Words for a retention case name such as high_q1_changed."""
    words = case.split("_")
    if len(words) != 3 or not all(word in CASE_WORDS for word in words):
        raise DatasheetError(f"unknown retention case {case}")
    return f"{case} ({', '.join(CASE_WORDS[word] for word in words)})"


def size(path, name, kind="MACRO"):
    """(width, height) in um of a MACRO or SITE in a LEF file."""
    try:
        width, height = liberty.size_of(path, name, kind)
    except LibertyError as error:
        raise DatasheetError(str(error)) from None
    return float(width), float(height)


def sites(width, site):
    count = width / site
    if not math.isclose(count, round(count), abs_tol=1e-6):
        raise DatasheetError(f"a width of {width} um is not a whole number of {site} um sites")
    return round(count)


def spread(values):
    low, high = min(values), max(values)
    return f"{low:g}" if low == high else f"{low:g} to {high:g}"


# PICTURES

def layout_picture(gds, out):
    """Render the layout with KLayout and the kit's layer properties."""
    script = Path(__file__).with_name("layout_picture.py")
    properties = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not Path(gds).is_file():
        raise DatasheetError(f"no {gds}; run make first")
    if not properties.is_file():
        raise DatasheetError(f"no KLayout layer properties at {properties}")
    try:
        done = subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"gds={gds}", "-rd",
                               f"properties={properties}", "-rd", f"png={out}"], capture_output=True, text=True)
    except OSError as error:
        raise DatasheetError(f"cannot run klayout: {error}") from None
    if done.returncode != 0 or not Path(out).is_file():
        raise DatasheetError(f"klayout did not render {gds}: {(done.stderr or done.stdout).strip()[-300:]}")


def capture_deck(cell, netlist, nodes, corner, data):
    """An ngspice deck that captures D = 1 and writes CLK, D, Q and the internal nodes to data."""
    vdd = corner.vdd
    clock = flop.edges(0, CAPTURE_EDGES, vdd, CAPTURE_SLEW)
    signals = ["v(clk)", "v(d)", "v(q)"] + [f"v(xcell.{node})" for node in nodes]
    return "\n".join([
        ngspice.header(corner, netlist),
        "vpwr vpwr 0 {vdd}",
        flop.pwl("vclk", "clk", clock),
        flop.pwl("vd", "d", flop.edges(0, (D_RISE,), vdd, CAPTURE_SLEW)),
        flop.instance("xcell", cell, "clk", "d", "0", "vpwr", "q"),
        f"cq q 0 {CAPTURE_LOAD:g}",
        f".tran 1p {WINDOW[1] + 0.5:g}n 0 5p",
        ".control",
        "run",
        f"wrdata {data} {' '.join(signals)}",
        f"meas tran q_end find v(q) at={WINDOW[1]:g}n",
        f"meas tran q_before find v(q) at={D_RISE:g}n",
        flop.BEGIN_RESULTS, "print q_end q_before", flop.END_RESULTS,
        flop.END,
        ".endc",
        ".end",
        "",
    ])


def capture_picture(cell, netlist, nodes, folder, out):
    """Simulate one capture at the typical corner and plot it."""
    corner = CORNERS[TYPICAL]
    if not Path(netlist).is_file():
        raise DatasheetError(f"no {netlist}; run make first")
    data = "capture.txt"
    try:
        text = ngspice.run(folder, capture_deck(cell, netlist, nodes, corner, data))
        found = ngspice.values(text)
        q_end, q_before = ngspice.take(found, "q_end"), ngspice.take(found, "q_before")
    except ngspice.SimulationError as error:
        raise DatasheetError(f"capture run of {cell}: {error}") from None
    if q_before > 0.1 * corner.vdd or q_end < 0.9 * corner.vdd:
        raise DatasheetError(f"capture run of {cell}: Q went from {q_before:.3g} V to {q_end:.3g} V, not from 0 to 1")
    plot(cell, Path(folder) / data, ["CLK", "D", "Q", *nodes], corner, out)


def plot(cell, data, names, corner, out):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    try:
        rows = [[float(word) for word in line.split()] for line in Path(data).read_text().splitlines() if line.strip()]
    except (OSError, ValueError) as error:
        raise DatasheetError(f"cannot read the capture run's waveforms {data}: {error}") from None
    if not rows or any(len(row) != 2 * len(names) for row in rows):
        raise DatasheetError(f"{data}: expected {len(names)} pairs of time and voltage on every line")
    figure, axes = pyplot.subplots(len(names), 1, sharex=True, figsize=(6.4, 0.8 * len(names) + 0.8), dpi=100)
    for k, (axis, name) in enumerate(zip(axes, names)):
        points = [(row[2 * k] * 1e9, row[2 * k + 1]) for row in rows if WINDOW[0] <= row[2 * k] * 1e9 <= WINDOW[1]]
        axis.plot([t for t, _ in points], [v for _, v in points], linewidth=1.2, color="tab:blue")
        axis.set_ylim(-0.2, corner.vdd + 0.2)
        axis.set_yticks([0, corner.vdd])
        axis.set_ylabel(name, rotation=0, ha="right", va="center")
        axis.grid(True, linewidth=0.4, alpha=0.5)
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title(f"{cell}, capture of D = 1 at {corner.name}, extracted netlist", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, metadata={"Software": None})
    pyplot.close(figure)


def label(path, text):
    """Put a tEXt chunk with the generator's name after a PNG file's header chunk."""
    data = Path(path).read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        raise DatasheetError(f"{path} is not a PNG file")
    end = 8 + 12 + int.from_bytes(data[8:12], "big")
    body = b"tEXt" + b"Software\0" + text.encode("latin-1")
    chunk = (len(body) - 4).to_bytes(4, "big") + body + zlib.crc32(body).to_bytes(4, "big")
    Path(path).write_bytes(data[:end] + chunk + data[end:])


def pictures(cell, out, work):
    """The layout and capture pictures of a cell, from the build of make."""
    layout = out / f"{cell}_layout.png"
    capture = out / f"{cell}_capture.png"
    layout_picture(Path("build/gds") / f"{cell}.gds", layout)
    capture_picture(cell, Path("build/extracted") / f"{cell}.spice", cells.module(cell).PLOTTED, work / cell, capture)
    for path in (layout, capture):
        label(path, "Generated by aglet/datasheet.py (make datasheets)")
        if path.stat().st_size > PICTURE_LIMIT:
            raise DatasheetError(f"{path} is {path.stat().st_size} bytes, over {PICTURE_LIMIT}")


# COMPARISON

def compare(committed, regenerated, where):
    """Problems of a committed datasheet against one written again: text that differs, and figures more than 1%
    from the new ones. The commit in the run's line may differ; a committed sheet from uncommitted changes fails."""
    problems = []
    old, new = committed.splitlines(), regenerated.splitlines()
    if len(old) != len(new):
        return [f"{where}: {len(old)} lines, the regenerated sheet has {len(new)}"]
    for number, (line, fresh) in enumerate(zip(old, new), 1):
        if RUN_LINE.search(line):
            if RUN_LINE.search(line)[2]:
                problems.append(f"{where}:{number}: written from a run with uncommitted changes")
            line, fresh = RUN_LINE.sub("at commit", line), RUN_LINE.sub("at commit", fresh)
        if NUMBER.sub("#", line) != NUMBER.sub("#", fresh):
            problems.append(f"{where}:{number}: text differs from the regenerated sheet: {fresh.strip()}")
            continue
        for text, again in zip(NUMBER.findall(line), NUMBER.findall(fresh)):
            value, reference = float(text), float(again)
            if abs(value - reference) > TOLERANCE * abs(reference) or (reference == 0 and value != 0):
                problems.append(f"{where}:{number}: {text} is more than 1% from the run's {again}")
    return problems


def check(names, out, against):
    """Problems of the committed datasheets: missing, stray, stale or with missing or large pictures."""
    problems = []
    against = Path(against)
    for name in names:
        sheet = against / f"{name}.md"
        if not sheet.is_file():
            problems.append(f"{name} has no datasheet {sheet}")
            continue
        problems += compare(sheet.read_text(), (Path(out) / f"{name}.md").read_text(), str(sheet))
        for picture in (f"{name}_layout.png", f"{name}_capture.png"):
            path = against / picture
            if not path.is_file():
                problems.append(f"{name} has no picture {path}")
            elif path.stat().st_size > PICTURE_LIMIT:
                problems.append(f"{path} is {path.stat().st_size} bytes, over {PICTURE_LIMIT}")
    for sheet in sorted(against.glob("*.md")):
        if sheet.stem not in names:
            problems.append(f"{sheet} is the datasheet of {sheet.stem}, which is not a drawn cell")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="*", help="drawn cells")
    parser.add_argument("--run", default="build/signoff/aglet", help="folder of the whole signoff run")
    parser.add_argument("--commit", default=STAMP, help="file with the commit of that run")
    parser.add_argument("--out", default="doc/cells", help="folder to write the datasheets and pictures in")
    parser.add_argument("--against", help="folder of committed datasheets to check against the ones written")
    parser.add_argument("--stamp", action="store_true", help="only record the commit, before the run")
    args = parser.parse_args(argv)

    out = Path(args.out)
    try:
        if args.stamp:
            write_stamp(args.commit, Path("."))
            return 0
        if not args.cells:
            parser.error("name the drawn cells")
        run = Run(args.run, Path("."))
        revision = read_stamp(args.commit)
        out.mkdir(parents=True, exist_ok=True)
        for name in args.cells:
            (out / f"{name}.md").write_text(write_sheet(name, Sources(), run, revision))
            pictures(name, out, Path("build/datasheets/runs"))
            print(f"wrote {out / name}.md")
    except (DatasheetError, LibertyError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    if args.against:
        problems = check(args.cells, out, args.against)
        if problems:
            print("\n".join(f"datasheets: FAIL, {problem}" for problem in problems))
            return 1
        print(f"datasheets: pass, {len(args.cells)} committed sheets within 1% of this run's")
    return 0


if __name__ == "__main__":
    sys.exit(main())
