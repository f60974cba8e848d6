import os
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import energy  # noqa: E402
import power  # noqa: E402
from aglet import liberty  # noqa: E402
from energy import Unjudged  # noqa: E402

CELL = "sky130_fd_sc_hd__inv_1"
POINTS = range(1, 6)          # the inner five of the kit's seven slews and loads
EDGE = 2.0                    # ns, input rises; it falls at EDGE + HALF
HALF = 6.0                    # ns
DONE = "kit inverter done"


# KIT TABLES

def kit_tables(path):
    """cell_rise and cell_fall of the inverter from a kit Liberty file, read from its cell group alone."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise Unjudged(f"cannot read {path}: {error.strerror}") from None
    group = power.cell_group(text, CELL, path)
    header = text[:text.find("cell (")]
    templates = "".join(re.findall(r"^\s*lu_table_template\s*\(.*?\n\s*\}\n", header, re.M | re.S))
    wrapped = Path(os.environ.get("SIGNOFF_DIR", ".")) / "kit_inverter.lib"
    wrapped.write_text(f'library ("kit_inverter") {{\n{templates}{group}\n}}\n')
    try:
        tables = liberty.tables(liberty.cell_of(liberty.read(wrapped), CELL))
        return {edge: tables["Y", "combinational", f"cell_{edge}"] for edge in ("rise", "fall")}
    except (liberty.LibertyError, KeyError) as error:
        raise Unjudged(f"{path}: {error}") from None


# DECK
# One copy for each slew and load, each with its own source. The input rises at EDGE, so Y falls, and falls
# HALF later. The ramp is straight, with the table's slew from 20% to 80%.

def deck(header, netlist, vdd, tables):
    slews, loads = tables["rise"].index
    lines = [f"{CELL} against its Liberty", f'.include "{header}"', f'.include "{netlist}"']
    for i in POINTS:
        ramp = slews[i] / 0.6
        for j in POINTS:
            tag = f"{i}_{j}"
            points = [(0, 0), (EDGE - ramp / 2, 0), (EDGE + ramp / 2, vdd),
                      (EDGE + HALF - ramp / 2, vdd), (EDGE + HALF + ramp / 2, 0)]
            lines += [f"VPWR{tag} vpwr{tag} 0 {vdd}",
                      f"VA{tag} a{tag} 0 PWL(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")",
                      f"X{tag} a{tag} 0 0 vpwr{tag} vpwr{tag} y{tag} {CELL}",
                      f"C{tag} y{tag} 0 {loads[j]:.6g}p"]
    lines += [".control", f"tran 1p {EDGE + 2 * HALF}n"]
    for i in POINTS:
        for j in POINTS:
            tag = f"{i}_{j}"
            lines += [f"meas tran fall_{tag} trig v(a{tag}) val={vdd / 2} rise=1 targ v(y{tag}) val={vdd / 2} fall=1",
                      f"meas tran rise_{tag} trig v(a{tag}) val={vdd / 2} fall=1 targ v(y{tag}) val={vdd / 2} rise=1"]
    lines += [f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def delays(text):
    """{(edge, i, j): ns} from a run's log; any sign of a broken run, or a delay missing, raises."""
    if trouble := [line for line in text.splitlines() if energy.TROUBLE.search(line.strip())]:
        raise Unjudged(f"ngspice reported: {trouble[0].strip()}")
    if DONE not in text:
        raise Unjudged(f"the log ends before '{DONE}'")
    found = {}
    for edge, i, j, value in re.findall(r"^(rise|fall)_(\d)_(\d)\s*=\s*(\S+)", text, re.M):
        key = (edge, int(i), int(j))
        if key in found:
            raise Unjudged(f"{edge}_{i}_{j} printed twice")
        try:
            found[key] = float(value) * 1e9
        except ValueError:
            raise Unjudged(f"{edge}_{i}_{j} = {value} is no number") from None
    if missing := [f"{e}_{i}_{j}" for e in ("rise", "fall") for i in POINTS for j in POINTS if (e, i, j) not in found]:
        raise Unjudged(f"missing: {', '.join(missing)}")
    return found


def errors(tables, simulated):
    """Signed error in percent of each simulated delay against the kit's table, by edge."""
    return {edge: [(simulated[edge, i, j] - tables[edge].values[i][j]) / tables[edge].values[i][j] * 100
                   for i in POINTS for j in POINTS] for edge in ("rise", "fall")}


def main(argv):
    if len(argv) != 1:
        print("kit_inverter: takes no arguments; signoff sets its corner", file=sys.stderr)
        return 2
    try:
        folder, header, netlist = (Path(os.environ[f"SIGNOFF_{name}"]) for name in ("DIR", "HEADER", "NETLIST"))
        corner, vdd, kit = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), Path(os.environ["PDK_ROOT"])
    except (KeyError, ValueError) as error:
        print("kit_inverter: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER, SIGNOFF_VDD and PDK_ROOT "
              f"must be set: {error}", file=sys.stderr)
        return 2
    library = kit / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    try:
        if not netlist.is_file():
            raise Unjudged(f"no netlist at {netlist}")
        if f".subckt {CELL} " not in netlist.read_text().lower():
            raise Unjudged(f"{netlist} holds no subcircuit {CELL}")
        tables = kit_tables(library / "lib" / f"sky130_fd_sc_hd__{corner}.lib")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "inverter.sp").write_text(deck(header, netlist, vdd, tables))
        found = errors(tables, delays(energy.logged(["ngspice", "-b", "inverter.sp"], folder, "inverter.log")))
    except (OSError, Unjudged) as error:
        print(f"kit_inverter: {error}", file=sys.stderr)
        return 1

    print(f"{CELL} from {netlist}, against sky130_fd_sc_hd__{corner}.lib, run in {folder}")
    for edge, values in found.items():
        print(f"{edge}_median_error_pct = {statistics.median(values):.4g}")
    print(f"median_error_pct = {statistics.median(found['rise'] + found['fall']):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
