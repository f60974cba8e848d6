import argparse
import math
import os
import re
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import energy  # noqa: E402
from energy import Unjudged  # noqa: E402

# The energy bench's clock, in ns. The slew is 20% to 80% of its 50 ps rail-to-rail ramps.
PERIOD = 10.0
CLOCK_RISE = 2.5
CLOCK_FALL = 7.5
SLEW = 0.03
ACTIVITIES = (("a0", 0.0), ("a05", 0.5), ("a1", 1.0))
DIGITS = 6
BENCH_FIGURES = ("a0_fj", "a05_fj", "a1_fj", "clk_a0_fj", "clk_a05_fj", "clk_a1_fj")

KIT_LIBERTY = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
CLOCK_BUFFER = "sky130_fd_sc_hd__clkbuf_1"
LOAD = "sky130_fd_sc_hd__inv_1"
INSTANCES = ("flop", "clock_buffer")
SCRIPT = Path(__file__).resolve().with_name("power.tcl")
ENVIRONMENT = ("DIR", "HEADER", "NETLIST", "CORNER", "VDD", "TEMP")
VDD_TOLERANCE = 1e-3  # relative, between a Liberty's nominal supply and the corner's
TEMP_TOLERANCE = 0.5  # C
SUM_TOLERANCE = 1e-4  # relative, between a row's total and the sum of its columns

NUMBER = energy.NUMBER
CELL = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?([^"\s)]+)"?[ \t]*\)[ \t]*\{', re.M)
LIBRARY = re.compile(r'^[ \t]*library[ \t]*\([ \t]*"?([^"\s)]+)"?[ \t]*\)', re.M)
TROUBLE = re.compile(r"^\s*(Error|Warning)\b")
HEADINGS = (re.compile(r"\s*Internal\s+Switching\s+Leakage\s+Total"),
            re.compile(r"\s*Power\s+Power\s+Power\s+Power \(Watts\)"),
            re.compile(r"-+"))
ROW = re.compile(rf"\s*({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+(\w+)")
DONE = "power bench done"

# OpenSTA prices switching only on an instance's output net, so a CLK port would leave the clock net
# out. The flop's CLK therefore comes from a kit clock buffer, whose switching column is that net's energy.
VERILOG = """module power_bench (clk, d, y);
  input clk;
  input d;
  output y;
  wire clock;
  wire q;
  {buffer} clock_buffer (.A(clk), .X(clock));
  {cell} flop (.CLK(clock), .D(d), .Q(q));
  {load} load (.A(q), .Y(y));
endmodule
"""


# LIBERTY TEXT

def liberty_text(path):
    if not path.is_file():
        raise Unjudged(f"no Liberty file at {path}")
    return re.sub(r"/\*.*?\*/", "", path.read_text(), flags=re.S)


def library_name(text, path):
    match = LIBRARY.search(text)
    if not match:
        raise Unjudged(f"{path} holds no library group")
    return match[1]


def nominal(text, key, path):
    found = re.findall(rf"^[ \t]*{key}[ \t]*:[ \t]*({NUMBER})[ \t]*;", text, re.M)
    if len(found) != 1:
        raise Unjudged(f"{path} gives {key} {len(found)} times, not once")
    return float(found[0])


def check_corner(text, path, vdd, temp):
    voltage, temperature = nominal(text, "nom_voltage", path), nominal(text, "nom_temperature", path)
    if abs(voltage - vdd) > VDD_TOLERANCE * vdd:
        raise Unjudged(f"{path} is at {voltage:g} V, not the corner's {vdd:g} V")
    if abs(temperature - temp) > TEMP_TOLERANCE:
        raise Unjudged(f"{path} is at {temperature:g} C, not the corner's {temp:g} C")


def cell_group(text, name, path):
    """One cell's group, from its 'cell (' to the brace that closes it."""
    starts = [match for match in CELL.finditer(text) if match[1] == name]
    if len(starts) != 1:
        raise Unjudged(f"{path} defines {name} {len(starts)} times, not once")
    depth = 0
    for index in range(starts[0].end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[starts[0].start():index + 1]
    raise Unjudged(f"{name} in {path} is never closed")


def kit_cells(kit, names, vdd, temp, folder):
    """A library of the kit's clock buffer and load inverter alone, written in the run folder."""
    text = liberty_text(kit)
    check_corner(text, kit, vdd, temp)
    first = CELL.search(text)
    if not first:
        raise Unjudged(f"{kit} holds no cells")
    header = LIBRARY.sub('library ("power_bench_kit_cells")', text[:first.start()], count=1)
    groups = [cell_group(text, name, kit) for name in names]
    path = folder / "kit_cells.lib"
    path.write_text(header + "\n".join(groups) + "\n}\n")
    return path


# OPENSTA

def report(text, library):
    """{activity label: {instance: (internal, switching, leakage) in W}} of one OpenSTA log."""
    found, label, rows, headings, done, linked = {}, None, None, 0, False, None
    for line in text.splitlines():
        if TROUBLE.match(line):
            raise Unjudged(f"OpenSTA reported: {line.strip()}")
        if not line.strip():
            continue
        if done:
            raise Unjudged(f"a line after '{DONE}': {line}")
        if line.startswith("linked ") and linked is None and label is None:
            linked = line.split(None, 1)[1].strip()
            continue
        if line.startswith("activity "):
            if rows is not None and headings != len(HEADINGS):
                raise Unjudged(f"activity {label} has no complete heading")
            label = line.split(None, 1)[1].strip()
            if label in found:
                raise Unjudged(f"activity {label} reported twice")
            rows = found[label] = {}
            headings = 0
            continue
        if line == DONE:
            done = True
            continue
        if rows is None:
            raise Unjudged(f"unparsed line: {line}")
        if headings < len(HEADINGS):
            if not HEADINGS[headings].fullmatch(line):
                raise Unjudged(f"unparsed line: {line}")
            headings += 1
            continue
        match = ROW.fullmatch(line)
        if not match:
            raise Unjudged(f"unparsed line: {line}")
        *numbers, instance = match.groups()
        internal, switching, leakage, total = (float(number) for number in numbers)
        if not all(math.isfinite(number) for number in (internal, switching, leakage, total)):
            raise Unjudged(f"unparsed line: {line}")
        if instance not in INSTANCES or instance in rows:
            raise Unjudged(f"unexpected or repeated row: {line}")
        if abs(internal + switching + leakage - total) > SUM_TOLERANCE * max(abs(total), 1e-15):
            raise Unjudged(f"the columns do not add up to the total: {line}")
        rows[instance] = (internal, switching, leakage)
    if not done:
        raise Unjudged(f"the log ends before '{DONE}'")
    if linked != library:
        raise Unjudged(f"the flop was linked from {linked}, not {library}")
    if missing := [label for label, _ in ACTIVITIES if label not in found]:
        raise Unjudged(f"missing activities: {', '.join(missing)}")
    for label, rows in found.items():
        if label not in dict(ACTIVITIES):
            raise Unjudged(f"unexpected activity {label}")
        if missing := [instance for instance in INSTANCES if instance not in rows]:
            raise Unjudged(f"activity {label} lacks the row of {', '.join(missing)}")
    return found


def femtojoules(watts):
    return watts * PERIOD * 1e-9 * 1e15


def liberty_figures(liberty, cell, kit, vdd, temp, folder):
    """OpenSTA's energy per cycle with one Liberty, {activity label: {dynamic, clock, leakage} in fJ}, and the
    libraries that it read."""
    text = liberty_text(liberty)
    check_corner(text, liberty, vdd, temp)
    defined = {match[1] for match in CELL.finditer(text)}
    cell_group(text, cell, liberty)
    folder.mkdir(parents=True, exist_ok=True)

    # OpenSTA links an instance to the first library read that defines its cell, but takes the
    # power tables and pin capacitances from the last one. The bench's cell is therefore read from
    # one library only, and the kit's helpers are copied out of the kit's library unless the
    # Liberty under test already holds them.
    libraries = [liberty]
    if needed := [name for name in (CLOCK_BUFFER, LOAD) if name not in defined]:
        libraries.append(kit_cells(kit, needed, vdd, temp, folder))

    (folder / "bench.v").write_text(VERILOG.format(buffer=CLOCK_BUFFER, cell=cell, load=LOAD))
    activities = " ".join(f"{label} {activity}" for label, activity in ACTIVITIES)
    settings = [f"set liberty_files [list {' '.join('{' + str(path) + '}' for path in libraries)}]",
                "set verilog bench.v", f"set period {PERIOD}", f"set clock_rise {CLOCK_RISE}",
                f"set clock_fall {CLOCK_FALL}", f"set slew {SLEW}", f"set activities {{{activities}}}",
                f"set digits {DIGITS}", f"source {{{SCRIPT}}}"]
    (folder / "run.tcl").write_text("\n".join(settings) + "\n")
    log = energy.logged(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], folder, "sta.log")

    return energies(report(log, library_name(text, liberty))), libraries


def energies(found):
    """{activity label: {dynamic, clock, leakage} in fJ a cycle} of a parsed report."""
    # The buffer's switching column is the bench's CLK part, the charge into the flop's CLK pin.
    figures = {}
    for label, rows in found.items():
        internal, switching, leakage = rows["flop"]
        clock = rows["clock_buffer"][1]
        figures[label] = {"dynamic": femtojoules(internal + switching + clock), "clock": femtojoules(clock),
                          "leakage": femtojoules(leakage)}
        if figures[label]["dynamic"] <= 0 or figures[label]["clock"] <= 0:
            raise Unjudged(f"OpenSTA's energy at activity {label} is not positive")
    return figures


# COMPARISON

def error_pct(estimate, reference):
    if reference <= 0:
        raise Unjudged(f"the bench's figure {reference:g} is not positive")
    return abs(estimate - reference) / reference * 100


def comparison(bench, figures, prefix=""):
    """Figure lines of one Liberty against the bench."""
    # Leakage is printed beside the dynamic energy and never compared. Our Liberty's conditional
    # leakage is measured in DC after a long stop, where a dynamic node has drifted, and reaches
    # hundreds of nW in some states at tt. None of that flows while the clock runs, and the bench's own
    # leakage is then a few pW, far below 0.01 fJ a cycle.
    lines, errors = [], []
    for label, _ in ACTIVITIES:
        error = error_pct(figures[label]["dynamic"], bench[f"{label}_fj"])
        errors.append(error)
        lines += [f"{prefix}sta_{label}_fj = {figures[label]['dynamic']:.6g}",
                  f"{prefix}sta_leakage_{label}_fj = {figures[label]['leakage']:.6g}",
                  f"{prefix}error_{label}_pct = {error:.6g}"]
    lines.append(f"{prefix}worst_error_pct = {max(errors):.6g}")
    for label, _ in ACTIVITIES:
        error = error_pct(figures[label]["clock"], bench[f"clk_{label}_fj"])
        lines += [f"{prefix}sta_clk_{label}_fj = {figures[label]['clock']:.6g}",
                  f"{prefix}clk_error_{label}_pct = {error:.6g}"]
    return lines


def run_folder(folder, prefix):
    return folder / f"sta_{prefix.rstrip('_') or 'own'}"


def main(argv):
    parser = argparse.ArgumentParser(prog="power", description="OpenSTA's report_power against the energy bench")
    parser.add_argument("deck", help="the energy bench's deck")
    parser.add_argument("cell")
    parser.add_argument("liberty", help="the Liberty under test, {corner} standing for the corner's name")
    parser.add_argument("--beside", action="append", default=[], metavar="NAME=LIBERTY",
                        help="another Liberty, printed under NAME_ and judged by nothing")
    parser.add_argument("--kit", default=KIT_LIBERTY, help="the Liberty holding the clock buffer and load inverter")
    arguments = parser.parse_args(argv[1:])
    try:
        folder, header, netlist, corner, vdd, temp = (os.environ[f"SIGNOFF_{name}"] for name in ENVIRONMENT)
        folder, vdd, temp = Path(folder).resolve(), float(vdd), float(temp)
    except (KeyError, ValueError) as error:
        names = ", ".join(f"SIGNOFF_{name}" for name in ENVIRONMENT)
        print(f"power: {names} must be set: {error}", file=sys.stderr)
        return 2
    libraries = [("", arguments.liberty)]
    for entry in arguments.beside:
        name, _, pattern = entry.partition("=")
        if not re.fullmatch(r"[a-z]\w*", name) or name == "own" or not pattern:
            print(f"power: --beside takes NAME=LIBERTY, not {entry}", file=sys.stderr)
            return 2
        libraries.append((f"{name}_", pattern))

    def resolved(pattern):
        path = os.path.expandvars(pattern.replace("{corner}", corner))
        if "$" in path:
            raise Unjudged(f"an unset variable in {pattern}")
        return Path(path).resolve()

    try:
        if not shutil.which("sta"):
            raise Unjudged("sta is not on PATH")
        if arguments.cell not in Path(arguments.deck).read_text():
            raise Unjudged(f"{arguments.deck} does not name {arguments.cell}")
        kit = resolved(arguments.kit)
        runs = []
        for prefix, pattern in libraries:
            liberty = resolved(pattern)
            figures, read = liberty_figures(liberty, arguments.cell, kit, vdd, temp, run_folder(folder, prefix))
            runs.append((prefix, read, figures))
        bench = energy.figures(energy.run(arguments.deck, header, netlist, vdd, folder / "extracted"), vdd)
        lines = [line for prefix, _, figures in runs for line in comparison(bench, figures, prefix)]
    except (OSError, Unjudged) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1

    print(f"energy bench {arguments.deck} on {netlist}, run in {folder / 'extracted'}")
    print("\n".join(f"{name} = {bench[name]:.6g}" for name in BENCH_FIGURES))
    for prefix, read, figures in runs:
        print(f"OpenSTA with {' and '.join(str(path) for path in read)}, run in {run_folder(folder, prefix)}")
        for label, _ in ACTIVITIES:
            dynamic, reference = figures[label]["dynamic"], bench[f"{label}_fj"]
            deviation = 100 * (dynamic / reference - 1)
            print(f"  {label}: bench {reference:.4g} fJ, OpenSTA {dynamic:.4g} fJ ({deviation:+.2f}%), "
                  f"OpenSTA leakage {figures[label]['leakage']:.4g} fJ")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
