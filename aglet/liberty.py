"""Liberty view of the cells at one corner, written from characterisation results, and a reader for it."""

import argparse
import json
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
CORNER_NAME = re.compile(r"(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d+)v(\d+)")
CELL_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
STATE_PINS = ("CLK", "D", "Q")
INPUTS = ("CLK", "D")
CLOCK_LEVELS = ("!CLK", "CLK")    # the when of D's two internal_power groups


class LibertyError(ValueError):
    pass


def number(value):
    """Ten significant digits in plain notation, so that equal inputs give equal text."""
    text = format(Decimal(f"{value:.9e}"), "f")
    if "." not in text:
        text += ".0"
    whole, fraction = text.split(".")
    text = f"{whole}.{fraction.rstrip('0') or '0'}"
    return "0.0" if text == "-0.0" else text


# RESULTS

def load(path):
    def refuse(word):
        raise LibertyError(f"{path}: {word} is not a number")

    try:
        return json.loads(Path(path).read_text(), parse_constant=refuse)
    except OSError as error:
        raise LibertyError(f"{path}: cannot read: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: not JSON: {error}") from None


class Checker:
    def __init__(self, path):
        self.path = path

    def fail(self, where, message):
        raise LibertyError(f"{self.path}: {where}: {message}")

    def group(self, data, where, required, optional=()):
        if not isinstance(data, dict):
            self.fail(where, "expected an object")
        missing = [key for key in required if key not in data]
        if missing:
            self.fail(where, f"missing {', '.join(missing)}")
        unknown = sorted(set(data) - set(required) - set(optional))
        if unknown:
            self.fail(where, f"unknown field {', '.join(unknown)}")
        return data

    def number(self, value, where, least=None):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(where, f"{value!r} is not a number")
        if least == "positive" and value <= 0:
            self.fail(where, f"{value} must be greater than 0")
        if least == "zero" and value < 0:
            self.fail(where, f"{value} must not be negative")
        return float(value)

    def vector(self, value, length, where, least=None):
        if not isinstance(value, list) or (length is not None and len(value) != length):
            self.fail(where, f"expected a list of {length} numbers")
        return [self.number(item, f"{where}[{i}]", least) for i, item in enumerate(value)]

    def matrix(self, value, rows, columns, where, least=None):
        if not isinstance(value, list) or len(value) != rows:
            found = len(value) if isinstance(value, list) else "none"
            self.fail(where, f"expected {rows} rows of {columns}, found {found} rows")
        for i, row in enumerate(value):
            if not isinstance(row, list) or len(row) != columns:
                self.fail(f"{where}[{i}]", f"expected {columns} numbers")
        return [self.vector(row, columns, f"{where}[{i}]", least) for i, row in enumerate(value)]

    def axis(self, value, where):
        if not isinstance(value, list) or len(value) < 2:
            self.fail(where, "expected at least two index points")
        points = self.vector(value, None, where, "positive")
        if any(b <= a for a, b in zip(points, points[1:])):
            self.fail(where, "index points must rise strictly")
        return points


def corner_of(data, corner, check):
    check.group(data, "corner", ("name", "process", "vdd", "temp"))
    name = data["name"]
    if name != corner:
        check.fail("corner.name", f"{name!r} is not the corner asked for, {corner!r}")
    match = CORNER_NAME.fullmatch(name)
    if not match:
        check.fail("corner.name", f"{name!r} is not of the form tt_025C_1v80")
    if data["process"] not in PROCESSES:
        check.fail("corner.process", f"{data['process']!r} is not one of {', '.join(PROCESSES)}")
    vdd = check.number(data["vdd"], "corner.vdd", "positive")
    temp = check.number(data["temp"], "corner.temp")
    process, minus, degrees, volts, millivolts = match.groups()
    named_temp = -int(degrees) if minus else int(degrees)
    named_vdd = float(f"{volts}.{millivolts}")
    if process != data["process"] or named_temp != temp or abs(named_vdd - vdd) > 1e-9:
        check.fail("corner", f"process {data['process']}, {vdd} V and {temp} C disagree with the name {name}")
    return {"name": name, "process": process, "vdd": vdd, "temp": temp}


def results_of(path, corner):
    """The results of one cell at one corner, checked field by field."""
    check = Checker(path)
    data = check.group(load(path), "top level",
                       ("cell", "corner", "netlist", "processes", "index", "max_transition", "max_capacitance",
                        "capacitance", "delay", "setup", "hold", "min_pulse_width", "energy", "leakage"),
                       ("note",))
    if not isinstance(data["cell"], str) or not CELL_NAME.fullmatch(data["cell"]):
        check.fail("cell", f"{data['cell']!r} is not a cell name")
    if not isinstance(data["netlist"], str) or not data["netlist"]:
        check.fail("netlist", "expected a path")
    processes = data["processes"]
    if isinstance(processes, bool) or not isinstance(processes, int) or processes < 1:
        check.fail("processes", f"{processes!r} is not a count")

    index = check.group(data["index"], "index", ("clock_slew", "load", "constraint_slew"))
    index = {key: check.axis(value, f"index.{key}") for key, value in index.items()}
    slews, loads, constraints = len(index["clock_slew"]), len(index["load"]), len(index["constraint_slew"])

    out = {"cell": data["cell"], "corner": corner_of(data["corner"], corner, check), "index": index}
    out["max_transition"] = {pin: check.number(value, f"max_transition.{pin}", "positive") for pin, value in
                             check.group(data["max_transition"], "max_transition", STATE_PINS).items()}
    out["max_capacitance"] = {pin: check.number(value, f"max_capacitance.{pin}", "positive") for pin, value in
                              check.group(data["max_capacitance"], "max_capacitance", ("Q",)).items()}
    out["capacitance"] = {}
    for pin, both in check.group(data["capacitance"], "capacitance", INPUTS).items():
        check.group(both, f"capacitance.{pin}", ("rise", "fall"))
        out["capacitance"][pin] = {edge: check.number(both[edge], f"capacitance.{pin}.{edge}", "positive")
                                   for edge in ("rise", "fall")}

    # TIMING TABLES
    delay = check.group(data["delay"], "delay", ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
    out["delay"] = {key: check.matrix(value, slews, loads, f"delay.{key}", "positive") for key, value in delay.items()}
    for kind in ("setup", "hold"):
        tables = check.group(data[kind], kind, ("rise", "fall"))
        out[kind] = {edge: check.matrix(tables[edge], constraints, constraints, f"{kind}.{edge}")
                     for edge in ("rise", "fall")}
    widths = check.group(data["min_pulse_width"], "min_pulse_width", ("high", "low"))
    out["min_pulse_width"] = {level: check.vector(widths[level], constraints, f"min_pulse_width.{level}", "positive")
                              for level in ("high", "low")}

    # ENERGY AND LEAKAGE
    energy = check.group(data["energy"], "energy", STATE_PINS)
    edges = ("rise", "fall")
    check.group(energy["CLK"], "energy.CLK", edges)
    check.group(energy["D"], "energy.D", CLOCK_LEVELS)
    check.group(energy["Q"], "energy.Q", edges)
    out["energy"] = {
        "CLK": {edge: check.vector(energy["CLK"][edge], slews, f"energy.CLK.{edge}") for edge in edges},
        "D": {level: {edge: check.vector(check.group(energy["D"][level], f"energy.D.{level}", edges)[edge], slews,
                                         f"energy.D.{level}.{edge}") for edge in edges} for level in CLOCK_LEVELS},
        "Q": {edge: check.matrix(energy["Q"][edge], slews, loads, f"energy.Q.{edge}") for edge in edges},
    }
    out["leakage"] = leakage_of(data["leakage"], check)
    return out


def leakage_of(entries, check):
    """Leakage by state, one entry for every state of CLK, D and Q, in counting order."""
    if not isinstance(entries, list):
        check.fail("leakage", "expected a list")
    found = {}
    for i, entry in enumerate(entries):
        where = f"leakage[{i}]"
        check.group(entry, where, ("when", "value"))
        when = entry["when"]
        terms = when.split("&") if isinstance(when, str) else []
        state = {}
        for term in terms:
            pin = term.strip().lstrip("!")
            if pin not in STATE_PINS or pin in state:
                check.fail(f"{where}.when", f"cannot read {when!r}")
            state[pin] = 0 if term.strip().startswith("!") else 1
        if len(state) != len(STATE_PINS):
            check.fail(f"{where}.when", f"{when!r} does not fix each of {', '.join(STATE_PINS)}")
        key = tuple(state[pin] for pin in STATE_PINS)
        if key in found:
            check.fail(f"{where}.when", f"state {when!r} given twice")
        found[key] = check.number(entry["value"], f"{where}.value", "zero")
    if len(found) != 2 ** len(STATE_PINS):
        check.fail("leakage", f"expected {2 ** len(STATE_PINS)} states, found {len(found)}")
    return [("&".join(pin if bit else f"!{pin}" for pin, bit in zip(STATE_PINS, key)), found[key])
            for key in sorted(found)]


def area_of(lef, cell):
    width, height = size_of(lef, cell)
    return float(width * height)


def size_of(lef, cell, kind="MACRO"):
    """(width, height) in um of a MACRO or SITE in a LEF file, as Decimals."""
    try:
        text = Path(lef).read_text()
    except OSError as error:
        raise LibertyError(f"{cell}: cannot read its LEF {lef}: {error.strerror}") from None
    macro = re.search(rf"^\s*{kind}\s+{cell}\s*$(.*?)^\s*END\s+{cell}\s*$", text, re.M | re.S)
    if not macro:
        raise LibertyError(f"{lef}: no {kind} {cell}")
    size = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
    if len(size) != 1:
        raise LibertyError(f"{lef}: {kind} {cell} needs exactly one SIZE line")
    try:
        width, height = (Decimal(value) for value in size[0])
    except ArithmeticError:
        raise LibertyError(f"{lef}: cannot read SIZE {size[0][0]} BY {size[0][1]}") from None
    if width <= 0 or height <= 0:
        raise LibertyError(f"{lef}: SIZE {width} BY {height} is empty")
    return width, height


# WRITER

class Text:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("    " * self.depth + text if text else "")

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def quoted(self, name, value):
        self.line(f'{name} : "{value}";')

    def table(self, kind, template, axes, values):
        self.open(f'{kind} ("{template}")')
        for i, points in enumerate(axes, 1):
            self.line(f'index_{i}("{", ".join(number(p) for p in points)}");')
        rows = values if isinstance(values[0], list) else [values]
        quoted = ['"' + ", ".join(number(v) for v in row) + '"' for row in rows]
        if len(quoted) == 1:
            self.line(f"values({quoted[0]});")
        else:
            self.line("values(" + quoted[0] + ", \\")
            for row in quoted[1:-1]:
                self.line("    " + row + ", \\")
            self.line("    " + quoted[-1] + ");")
        self.close()


def templates(cells):
    """Table templates by name: (kind, variables, points on each axis)."""
    found = {}
    for cell in cells:
        slews, loads, constraints = (len(cell["index"][key]) for key in ("clock_slew", "load", "constraint_slew"))
        found[f"delay_{slews}x{loads}"] = ("lu_table_template", ("input_net_transition",
                                                                  "total_output_net_capacitance"), (slews, loads))
        found[f"constraint_{constraints}x{constraints}"] = ("lu_table_template", (
            "related_pin_transition", "constrained_pin_transition"), (constraints, constraints))
        found[f"pulse_{constraints}"] = ("lu_table_template", ("related_pin_transition",), (constraints,))
        found[f"power_inputs_{slews}"] = ("power_lut_template", ("input_transition_time",), (slews,))
        found[f"power_outputs_{slews}x{loads}"] = ("power_lut_template", (
            "input_transition_time", "total_output_net_capacitance"), (slews, loads))
    return dict(sorted(found.items()))


def write_cell(text, cell, area):
    index = cell["index"]
    slews, loads, constraints = index["clock_slew"], index["load"], index["constraint_slew"]
    delay = f"delay_{len(slews)}x{len(loads)}"
    constraint = f"constraint_{len(constraints)}x{len(constraints)}"
    pulse = f"pulse_{len(constraints)}"
    inputs = f"power_inputs_{len(slews)}"
    outputs = f"power_outputs_{len(slews)}x{len(loads)}"

    text.line("")
    text.open(f'cell ("{cell["cell"]}")')
    for when, value in cell["leakage"]:
        text.open("leakage_power ()")
        text.attribute("value", number(value))
        text.quoted("when", when)
        text.close()
    text.attribute("area", number(area))
    text.attribute("cell_leakage_power", number(sum(v for _, v in cell["leakage"]) / len(cell["leakage"])))
    text.open('ff ("IQ","IQ_N")')
    text.quoted("clocked_on", "CLK")
    text.quoted("next_state", "D")
    text.close()

    # SUPPLY PINS
    for name, kind, bias in (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None), ("VPB", "nwell", None),
                             ("VPWR", "primary_power", "VPB")):
        text.open(f'pg_pin ("{name}")')
        text.quoted("pg_type", kind)
        if bias:
            text.quoted("related_bias_pin", bias)
        else:
            text.quoted("physical_connection", "device_layer")
        text.quoted("voltage_name", name)
        text.close()

    # INPUTS
    for pin in INPUTS:
        capacitance = cell["capacitance"][pin]
        text.open(f'pin ("{pin}")')
        text.attribute("capacitance", number((capacitance["rise"] + capacitance["fall"]) / 2))
        text.quoted("clock", "true" if pin == "CLK" else "false")
        text.quoted("direction", "input")
        text.attribute("fall_capacitance", number(capacitance["fall"]))
        groups = [(None, cell["energy"]["CLK"])] if pin == "CLK" else list(cell["energy"]["D"].items())
        for when, energy in groups:
            text.open("internal_power ()")
            text.table("fall_power", inputs, (slews,), energy["fall"])
            text.table("rise_power", inputs, (slews,), energy["rise"])
            if when:
                text.quoted("when", when)
            text.close()
        text.attribute("max_transition", number(cell["max_transition"][pin]))
        text.quoted("related_ground_pin", "VGND")
        text.quoted("related_power_pin", "VPWR")
        text.attribute("rise_capacitance", number(capacitance["rise"]))
        if pin == "CLK":
            widths = cell["min_pulse_width"]
            text.open("timing ()")
            text.table("fall_constraint", pulse, (constraints,), widths["low"])
            text.quoted("related_output_pin", "Q")
            text.quoted("related_pin", "CLK")
            text.table("rise_constraint", pulse, (constraints,), widths["high"])
            text.quoted("timing_type", "min_pulse_width")
            text.close()
        else:
            for kind in ("setup", "hold"):
                text.open("timing ()")
                text.table("fall_constraint", constraint, (constraints, constraints), cell[kind]["fall"])
                text.quoted("related_pin", "CLK")
                text.table("rise_constraint", constraint, (constraints, constraints), cell[kind]["rise"])
                text.quoted("timing_type", f"{kind}_rising")
                text.close()
        text.close()

    # OUTPUT
    text.open('pin ("Q")')
    text.quoted("direction", "output")
    text.quoted("function", "IQ")
    text.open("internal_power ()")
    text.table("fall_power", outputs, (slews, loads), cell["energy"]["Q"]["fall"])
    text.quoted("related_pin", "CLK")
    text.table("rise_power", outputs, (slews, loads), cell["energy"]["Q"]["rise"])
    text.close()
    text.attribute("max_capacitance", number(cell["max_capacitance"]["Q"]))
    text.attribute("max_transition", number(cell["max_transition"]["Q"]))
    text.quoted("power_down_function", "(!VPWR + VGND)")
    text.quoted("related_ground_pin", "VGND")
    text.quoted("related_power_pin", "VPWR")
    text.open("timing ()")
    for kind in ("cell_fall", "cell_rise", "fall_transition"):
        text.table(kind, delay, (slews, loads), cell["delay"][kind])
    text.quoted("related_pin", "CLK")
    text.table("rise_transition", delay, (slews, loads), cell["delay"]["rise_transition"])
    text.quoted("timing_sense", "non_unate")
    text.quoted("timing_type", "rising_edge")
    text.close()
    text.close()

    text.close()


def library(cells, corner, areas, prefix="aglet"):
    """Liberty text for checked results of one corner. areas: {cell: um2}."""
    name = f"{prefix}__{corner['name']}"
    names = ", ".join(cell["cell"] for cell in cells)
    text = Text()
    text.line(f"/* Generated by aglet/liberty.py from characterisation results of {names} at {corner['name']};"
              " edit the generator, not this file. */")
    text.open(f'library ("{name}")')
    text.line('technology("cmos");')
    text.quoted("delay_model", "table_lookup")
    text.quoted("time_unit", "1ns")
    text.quoted("voltage_unit", "1V")
    text.quoted("leakage_power_unit", "1nW")
    text.quoted("current_unit", "1mA")
    text.quoted("pulling_resistance_unit", "1kohm")
    text.line('capacitive_load_unit(1.0, "pf");')
    text.attribute("revision", "1.0")
    text.quoted("default_operating_conditions", corner["name"])
    text.open(f'operating_conditions ("{corner["name"]}")')
    text.attribute("process", "1.0")
    text.attribute("temperature", number(corner["temp"]))
    text.attribute("voltage", number(corner["vdd"]))
    text.quoted("tree_type", "balanced_tree")
    text.close()

    # TEMPLATES
    for template, (kind, variables, sizes) in templates(cells).items():
        text.open(f'{kind} ("{template}")')
        for i, variable in enumerate(variables, 1):
            text.quoted(f"variable_{i}", variable)
        for i, size in enumerate(sizes, 1):
            text.line(f'index_{i}("{", ".join(str(n) for n in range(1, size + 1))}");')
        text.close()

    # SUPPLIES AND THRESHOLDS
    for supply, level in (("VGND", 0.0), ("VNB", 0.0), ("VPB", corner["vdd"]), ("VPWR", corner["vdd"])):
        text.line(f'voltage_map("{supply}", {number(level)});')
    for edge in ("fall", "rise"):
        text.attribute(f"input_threshold_pct_{edge}", "50.0")
    text.attribute("nom_process", "1.0")
    text.attribute("nom_temperature", number(corner["temp"]))
    text.attribute("nom_voltage", number(corner["vdd"]))
    for edge in ("fall", "rise"):
        text.attribute(f"output_threshold_pct_{edge}", "50.0")
    text.attribute("slew_derate_from_library", "1.0")
    for edge in ("fall", "rise"):
        text.attribute(f"slew_lower_threshold_pct_{edge}", "20.0")
    for edge in ("fall", "rise"):
        text.attribute(f"slew_upper_threshold_pct_{edge}", "80.0")

    for cell in cells:
        write_cell(text, cell, areas[cell["cell"]])
    text.close()
    return "\n".join(text.lines) + "\n"


def write(paths, corner, out, lef_dir="lef", prefix="aglet"):
    """Check every result, then write the library for one corner. Nothing is written on any error."""
    if not paths:
        raise LibertyError("no results given")
    cells = [results_of(path, corner) for path in paths]
    seen = {}
    for path, cell in zip(paths, cells):
        if cell["cell"] in seen:
            raise LibertyError(f"{path}: {cell['cell']} is also in {seen[cell['cell']]}")
        seen[cell["cell"]] = path
    cells.sort(key=lambda cell: cell["cell"])
    # A folder holds a LEF file for each cell, and a file holds them all, as the kit's does
    lef = Path(lef_dir)
    areas = {cell["cell"]: area_of(lef if lef.is_file() else lef / f"{cell['cell']}.lef", cell["cell"]) for cell in cells}
    text = library(cells, cells[0]["corner"], areas, prefix)
    save(Path(out), text)
    return text


def save(path, text):
    """Write through a temporary file in the same folder, so that a reader never sees half a file."""
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


# READER

@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def each(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.each(kind) if name is None or group.args == [name]]
        if len(found) != 1:
            what = f'{kind} ("{name}")' if name else kind
            raise LibertyError(f'{self.kind} {" ".join(self.args)}: expected one {what}, found {len(found)}')
        return found[0]

    def value(self, name):
        if name not in self.attributes:
            raise LibertyError(f'{self.kind} {" ".join(self.args)}: no {name}')
        return self.attributes[name]

    def number(self, name):
        return parse_number(self.value(name), f"{self.kind} {name}")


@dataclass
class Table:
    template: str
    index: list    # one list of points for each axis
    values: list   # a list of rows for two axes, a list of numbers for one


TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\\n]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


def tokens(text, path):
    position, line = 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"{path}:{line}: cannot read {text[position:position + 20]!r}")
        word = match.group()
        if not (word.isspace() or word.startswith("/*") or word == "\\\n"):
            yield word, line
        line += word.count("\n")
        position = match.end()


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise LibertyError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise LibertyError(f"{where}: {text!r} is not a number")
    return value


def numbers(text, where):
    return [parse_number(item.strip(), where) for item in text.split(",")]


def unquote(word):
    return word[1:-1] if word.startswith('"') else word


def read(path):
    """The library group of a Liberty file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read: {error.strerror}") from None
    stream = list(tokens(text, path))
    position = 0

    def peek():
        return stream[position][0] if position < len(stream) else None

    def take(expected=None):
        nonlocal position
        if position >= len(stream):
            raise LibertyError(f"{path}: ends inside a statement")
        word, line = stream[position]
        if (expected and word != expected) or (not expected and word in "(){}:;,"):
            raise LibertyError(f"{path}:{line}: expected {expected or 'a name'}, found {word!r}")
        position += 1
        return word

    def statement(parent):
        name = take()
        if peek() == ":":
            line = stream[position][1]
            take(":")
            if name in parent.attributes:
                raise LibertyError(f"{path}:{line}: {name} given twice in {parent.kind}")
            parent.attributes[name] = unquote(take())
            take(";")
            return
        take("(")
        args = []
        while peek() != ")":
            args.append(unquote(take()))
            if peek() == ",":
                take(",")
        take(")")
        if peek() != "{":
            take(";")
            parent.attributes.setdefault(name, []).append(args)
            return
        take("{")
        group = Group(name, args)
        while peek() != "}":
            statement(group)
        take("}")
        parent.groups.append(group)

    top = Group("file", [])
    while position < len(stream):
        statement(top)
    libraries = top.each("library")
    if len(libraries) != 1 or len(top.groups) != 1 or top.attributes:
        raise LibertyError(f"{path}: expected a single library group")
    return libraries[0]


def table(group, where):
    """A table group's index and values, checked against each other."""
    axes = sorted(key for key in group.attributes if key.startswith("index_"))
    if axes not in (["index_1"], ["index_1", "index_2"]):
        raise LibertyError(f"{where}: expected index_1, or index_1 and index_2, found {', '.join(axes) or 'none'}")
    index = []
    for axis in axes:
        entries = group.attributes[axis]
        if len(entries) != 1 or len(entries[0]) != 1:
            raise LibertyError(f"{where}: {axis} must hold one string")
        index.append(numbers(entries[0][0], f"{where} {axis}"))
    entries = group.attributes.get("values", [])
    if len(entries) != 1:
        raise LibertyError(f"{where}: expected one values line")
    rows = [numbers(row, f"{where} values") for row in entries[0]]
    if len(index) == 1:
        if len(rows) != 1 or len(rows[0]) != len(index[0]):
            raise LibertyError(f"{where}: values do not fit an index of {len(index[0])}")
        return Table(group.args[0] if group.args else "", index, rows[0])
    if len(rows) != len(index[0]) or any(len(row) != len(index[1]) for row in rows):
        raise LibertyError(f"{where}: values do not fit an index of {len(index[0])} by {len(index[1])}")
    return Table(group.args[0] if group.args else "", index, rows)


TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint",
          "rise_power", "fall_power"}


def cell_of(library, name):
    """A cell's group from a library group."""
    cells = [group for group in library.each("cell") if group.args == [name]]
    if len(cells) != 1:
        raise LibertyError(f"library {' '.join(library.args)}: {'no' if not cells else 'more than one'} cell {name}")
    return cells[0]


def variables(library, table):
    """The variables of a table's template, in index order."""
    found = [group for kind in ("lu_table_template", "power_lut_template") for group in library.each(kind)
             if group.args == [table.template]]
    if len(found) != 1:
        raise LibertyError(f"library {' '.join(library.args)}: no single template {table.template}")
    return tuple(found[0].attributes.get(f"variable_{i}") for i in range(1, len(table.index) + 1))


def tables(cell):
    """Every table of a cell by (pin, timing type or "internal_power", table kind). An internal_power group with a
    when is keyed "internal_power when" and the condition, for example "internal_power when !CLK"."""
    found = {}
    for pin in cell.each("pin"):
        for group in pin.each("timing") + pin.each("internal_power"):
            kind = "internal_power"
            if group.kind == "timing":
                kind = group.attributes.get("timing_type", "combinational")
            elif "when" in group.attributes:
                kind = f"internal_power when {group.attributes['when']}"
            for item in group.groups:
                if item.kind not in TABLES:
                    continue
                key = (pin.args[0], kind, item.kind)
                if key in found:
                    raise LibertyError(f"cell {cell.args[0]}: two tables {'/'.join(key)}")
                found[key] = table(item, f"cell {cell.args[0]} {'/'.join(key)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("results", nargs="+", help="results.json of every cell at the corner")
    parser.add_argument("--corner", required=True, help="corner name, for example tt_025C_1v80")
    parser.add_argument("--out", required=True, help="Liberty file to write")
    parser.add_argument("--lef", default="lef", help="folder of the cells' LEF, or one LEF file, for their area")
    parser.add_argument("--prefix", default="aglet", help="library name before __CORNER")
    args = parser.parse_args(argv)
    try:
        write(args.results, args.corner, args.out, args.lef, args.prefix)
    except LibertyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
