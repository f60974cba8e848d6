import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aglet import liberty  # noqa: E402
from aglet.characterise.ngspice import SimulationError, run, take, values  # noqa: E402

ENVIRONMENT = ("DIR", "HEADER", "NETLIST", "CORNER", "VDD")
SHARP = 0.01         # ns, 20% to 80%
LOAD = 0.0005        # pF on Q, the lightest of the delay tables
SENTINEL = -1e30

# Probe timeline (ns). A long CLK pulse writes 0, then D rises and settles, a probe pulse must write 1, D falls and
# settles, and a second probe pulse must write 0. Q is read just before D's next change and at the end.
CLEAR, DATA_HIGH, FIRST, READ_ONE, DATA_LOW, SECOND, READ_ZERO = 1.0, 4.5, 8.0, 11.5, 12.0, 15.5, 19.0
LONG = 2.0           # ns, the clearing pulse
WIDEST = 0.6         # ns, a probe longer than any pulse that the generator makes
NARROWEST = 0.005    # ns
TURNS = 10           # bisection runs after the widest probe, to 0.6 ps

# Step control as in the characteriser's delay deck; the longest step is 2 ps while the pulse is measured and 10 ps
# in the probes, whose figure is a pass or a fail
TOLERANCES = "reltol=1e-4 chgtol=1e-17 trtol=1"

# Pulse run: one long CLK pulse with D high
PULSE_AT, PULSE_HIGH, PULSE_STOP = 1.0, 3.0, 6.0


class Unjudged(Exception):
    pass


# LIBERTY

def liberty_figures(path, cell, reference):
    """From our Liberty: CLK's max_transition, the minimum CLK-high pulse width at the sharpest slew, and the hold
    tables of the cell and the reference, {edge: (CLK slews, D slews, rows)}."""
    try:
        library = liberty.read(path)
        own = liberty.cell_of(library, cell)
        slowest = liberty.parse_number(own.one("pin", "CLK").value("max_transition"), f"CLK of {cell} in {path}")
        found = {name: liberty.tables(liberty.cell_of(library, name)) for name in (cell, reference)}
    except liberty.LibertyError as error:
        raise Unjudged(str(error)) from None

    def pick(name, key):
        if key not in found[name]:
            raise Unjudged(f"no {'/'.join(key)} table for {name} in {path}")
        return found[name][key]

    pulse = pick(cell, ("CLK", "min_pulse_width", "rise_constraint"))
    if pulse.index[0][0] != SHARP:
        raise Unjudged(f"the CLK-high pulse width of {cell} starts at a {pulse.index[0][0]} ns slew, not {SHARP} ns")
    holds = {}
    for name in (cell, reference):
        holds[name] = {}
        for edge in ("rise", "fall"):
            table = pick(name, ("D", "hold_rising", f"{edge}_constraint"))
            holds[name][edge] = (table.index[0], table.index[1], table.values)
    return {"max_transition": slowest, "min_high": pulse.values[0], "holds": holds}


def hold_penalty(holds, cell, reference):
    """The cell's hold time beyond the reference's at the first table point (the sharpest CLK and D slews), for the
    worse D edge: (ps, D edge, CLK slew, D slew)."""
    worst = None
    for edge in ("rise", "fall"):
        clocks, datas, own = holds[cell][edge]
        theirs_clocks, theirs_datas, theirs = holds[reference][edge]
        if (clocks[0], datas[0]) != (theirs_clocks[0], theirs_datas[0]):
            raise Unjudged(f"the hold tables of {cell} and {reference} start at different slews")
        penalty = 1000 * (own[0][0] - theirs[0][0])
        if worst is None or penalty > worst[0]:
            worst = (penalty, edge, clocks[0], datas[0])
    return worst


# NETLIST

def ports(netlist, cell):
    """The port order of the cell's .subckt line."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*(?:\n\+[^\n]*)*)", text, re.M | re.I)
    if not match:
        raise Unjudged(f"no .subckt {cell} in {netlist}")
    return match.group(1).replace("\n+", " ").split()


def chain(netlist):
    """The delay chain's stage count, from the tapN nets of the netlist; tap0 must be there."""
    lines = [line for line in Path(netlist).read_text().splitlines() if not line.lstrip().startswith("*")]
    taps = {int(number) for number in re.findall(r"\btap(\d+)\b", "\n".join(lines))}
    if 0 not in taps or taps != set(range(len(taps))):
        raise Unjudged(f"the taps of {netlist} are {sorted(taps)}, not tap0 to tapN")
    return len(taps) - 1


def instance(cell, order):
    nodes = {"CLK": "clk", "D": "d", "VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr", "Q": "q"}
    if unknown := [port for port in order if port not in nodes]:
        raise Unjudged(f"{cell} has ports {', '.join(unknown)} that the pulse bench does not drive")
    return f"X1 {' '.join(nodes[port] for port in order)} {cell}"


# DECK

def ramp(slew):
    return slew / 0.6


def pwl(source, points):
    return f"alter @{source}[pwl] = [ " + " ".join(f"{time} {level}" for time, level in points) + " ]"


def seconds(ns):
    return f"{ns:.6g}e-9"


def pulse_lines(tag, slew, vdd, stages):
    """One long CLK pulse with D high: the pulse width at p, and the delays along both paths from CLK to p."""
    half, mid = ramp(slew) / 2, f"{vdd / 2:.6g}"
    high = f"{vdd:.6g}"
    clock = [(0, 0), (seconds(PULSE_AT - half), 0), (seconds(PULSE_AT + half), high),
             (seconds(PULSE_AT + PULSE_HIGH - half), high), (seconds(PULSE_AT + PULSE_HIGH + half), 0)]
    lines = [f"* PULSE AT {slew} NS", pwl("vd", [(0, high), ("1e-6", high)]), pwl("vclk", clock), f"tran 1p {PULSE_STOP}n 0 2p"]
    kept = [f"peak_{tag}"]
    lines += [f"let measured = {SENTINEL}",
              f"meas tran measured max v(x1.p) from={PULSE_AT - half:.6g}n to={PULSE_AT + PULSE_HIGH:.6g}n",
              f"let peak_{tag} = measured"]

    # Each stage's delay at 50%, on the edge that a rising CLK gives it
    def delay(name, start, start_edge, end, end_edge):
        kept.append(f"{name}_{tag}")
        lines.extend([f"let measured = {SENTINEL}",
                      f"meas tran measured trig {start} val={mid} {start_edge}=1 targ {end} val={mid} {end_edge}=1",
                      f"let {name}_{tag} = measured"])

    delay("width", "v(x1.p)", "rise", "v(x1.p)", "fall")
    delay("stage_tap0", "v(clk)", "rise", "v(x1.tap0)", "fall")
    for stage in range(1, stages + 1):
        delay(f"stage_{stage}", f"v(x1.tap{stage - 1})", "fall", f"v(x1.tap{stage})", "fall")
    delay("nand_off", f"v(x1.tap{stages})", "fall", "v(x1.pb)", "rise")
    delay("driver_off", "v(x1.pb)", "rise", "v(x1.p)", "fall")
    delay("nand_on", "v(clk)", "rise", "v(x1.pb)", "fall")
    delay("driver_on", "v(x1.pb)", "fall", "v(x1.p)", "rise")
    return lines + ["destroy all"], kept


def probe_run(slew, vdd):
    """One run with both probe pulses at the width in 'probe' (ns), leaving 'passed' and the two gate pulses at p
    (s). A probe narrower than its ramps is a triangle through the same 50% points."""
    r, mid, high = ramp(slew), f"{vdd / 2:.6g}", f"{vdd:.6g}"
    data = [(0, 0), (seconds(DATA_HIGH), 0), (seconds(DATA_HIGH + ramp(SHARP)), high),
            (seconds(DATA_LOW), high), (seconds(DATA_LOW + ramp(SHARP)), 0)]
    clear = [(0, 0), (seconds(CLEAR - r / 2), 0), (seconds(CLEAR + r / 2), high),
             (seconds(CLEAR + LONG - r / 2), high), (seconds(CLEAR + LONG + r / 2), 0)]
    wide, narrow = list(clear), list(clear)
    lines = []
    for number, at in enumerate((FIRST, SECOND)):
        lines += [f"let fall_from{number} = ({at:.6g} + probe - {r / 2:.6g}) * 1e-9",
                  f"let fall_to{number} = ({at:.6g} + probe + {r / 2:.6g}) * 1e-9",
                  f"let top{number} = ({at:.6g} + probe / 2) * 1e-9"]
        wide += [(seconds(at - r / 2), 0), (seconds(at + r / 2), high), (f"$&fall_from{number}", high), (f"$&fall_to{number}", 0)]
        narrow += [(seconds(at - r / 2), 0), (f"$&top{number}", "$&top_level"), (f"$&fall_to{number}", 0)]
    lines += [pwl("vd", data),
              f"let top_level = {vdd:.6g} * (0.5 + probe / {2 * r:.6g})",
              f"if probe ge {r:.6g}", "  " + pwl("vclk", wide), "else", "  " + pwl("vclk", narrow), "end",
              f"tran 5p {READ_ZERO + 0.1:.6g}n 0 10p",
              "let read_one = -1", "let read_zero = 2", "let width_one = 0", "let width_zero = 0",
              f"meas tran read_one find v(q) at={READ_ONE}n",
              f"meas tran read_zero find v(q) at={READ_ZERO}n",
              f"meas tran width_one trig v(x1.p) val={mid} td={FIRST - r:.6g}n rise=1 targ v(x1.p) val={mid} td={FIRST - r:.6g}n fall=1",
              f"meas tran width_zero trig v(x1.p) val={mid} td={SECOND - r:.6g}n rise=1 targ v(x1.p) val={mid} td={SECOND - r:.6g}n fall=1",
              f"let passed = (read_one gt {0.9 * vdd:.6g}) & (read_zero lt {0.1 * vdd:.6g})",
              # measures live in the run's plot, so what must outlive it is copied before destroy
              "let gate_one = width_one", "let gate_zero = width_zero",
              "destroy all"]
    return lines


def probe_lines(tag, slew, vdd):
    """A bisection on the CLK-high width of the two probe pulses, bounded by a count of runs, for the least width
    that writes both values, with its two gate pulses at p."""
    run_lines = probe_run(slew, vdd)
    lines = [f"* PROBES AT {slew} NS", f"let probe = {WIDEST}"] + run_lines + [
        f"let widest_passed_{tag} = passed", f"let one_{tag} = gate_one", f"let zero_{tag} = gate_zero",
        f"let clock_{tag} = {WIDEST}",
        f"let lower = {NARROWEST}", f"let upper = {WIDEST}", "let turn = 0",
        f"while turn lt {TURNS}",
        "  let probe = (lower + upper) / 2"] + ["  " + line for line in run_lines] + [
        "  if passed",
        "    let upper = probe", f"    let one_{tag} = gate_one", f"    let zero_{tag} = gate_zero",
        f"    let clock_{tag} = probe",
        "  else",
        "    let lower = probe",
        "  end",
        "  let turn = turn + 1",
        "end"]
    return lines, [f"widest_passed_{tag}", f"one_{tag}", f"zero_{tag}", f"clock_{tag}"]


LOOP = ("measured", "probe", "lower", "upper", "turn", "passed", "gate_one", "gate_zero", "top_level", "fall_from0", "fall_to0", "top0",
        "fall_from1", "fall_to1", "top1")


def deck(cell, order, header, netlist, vdd, slews, stages):
    lines = [f"pulse bench of {cell}", f'.include "{header}"', f'.include "{netlist}"', f".option klu {TOLERANCES}",
             "VGND vgnd 0 0", f"VPWR vpwr 0 {vdd:.6g}", "VCLK clk 0 PWL(0 0 1 0)", "VD d 0 PWL(0 0 1 0)",
             instance(cell, order), f"CLOAD q 0 {LOAD}p", ".control"]
    body, names = [], []
    for tag, slew in slews.items():
        pulse, kept = pulse_lines(tag, slew, vdd, stages)
        body += pulse
        names += kept
    probes, found = probe_lines("sharp", SHARP, vdd)
    body += probes
    names += found

    # Every vector that must outlive a run is made before the first run, so that it lives in the const plot
    lines += [f"let {name} = {SENTINEL}" for name in names + list(LOOP)]
    lines += body + ["echo begin results"] + [f"print {name}" for name in names] + [
        "echo end results", "echo end of characterisation", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# FIGURES

def figures(found, slews, stages, vdd):
    """The ratio at each slew with its parts, as (name, value, words). The minimum transparent time is the latch's
    own and is taken once, with sharp probe edges, and each slew's pulse width is set against it."""
    printed = []
    if take(found, "widest_passed_sharp") != 1:
        tmin = None
    else:
        # The wider gate pulse of the least probe, since that probe wrote both values
        tmin = max(measure(found, "one_sharp"), measure(found, "zero_sharp"))
        printed += [("tmin_ps", tmin * 1e12, "minimum transparent time, the probe's gate pulse at p"),
                    ("probe_clock_ps", take(found, "clock_sharp") * 1e3, "CLK-high width of that probe")]
    for tag, slew in slews.items():
        peak = take(found, f"peak_{tag}")
        if peak < vdd / 2:
            printed.append(("ratio", 0.0, f"at a {slew} ns CLK slew the pulse at p peaks at {peak:.3g} V, under VDD/2"))
            continue
        width = measure(found, f"width_{tag}")
        stage_names = ["stage_tap0"] + [f"stage_{k}" for k in range(1, stages + 1)] + ["nand_off", "driver_off"]
        stage_sum = sum(measure(found, f"{name}_{tag}", False) for name in stage_names) - sum(
            measure(found, f"{name}_{tag}", False) for name in ("nand_on", "driver_on"))
        printed += [(f"width_{tag}_ps", width * 1e12, f"pulse width at p, 50% to 50%, at a {slew} ns CLK slew"),
                    (f"stage_sum_{tag}_ps", stage_sum * 1e12, "sum of the stage delays from the chain's taps")]
        if tmin is None:
            # A probe as wide as WIDEST gives the generator's own pulse, and even that writes nothing
            printed.append(("ratio", 0.0, f"at a {slew} ns CLK slew: no probe writes both values, so the minimum "
                                          f"transparent time is longer than the {width * 1e12:.1f} ps pulse"))
        else:
            printed.append(("ratio", width / tmin, f"at a {slew} ns CLK slew"))
    return printed


def measure(found, name, positive=True):
    """A measured value. A stage's delay may be negative at a slow CLK edge, where a gate switches before CLK
    reaches 50%, but a width may not."""
    value = take(found, name)
    if value == SENTINEL or (positive and value <= 0):
        raise Unjudged(f"the measure {name} found nothing")
    return value


def worst_error_pct(pairs):
    """The largest |a / b - 1| in percent over (a, b) pairs, signed."""
    worst = None
    for estimate, reference in pairs:
        error = 100 * (estimate / reference - 1)
        if worst is None or abs(error) > abs(worst):
            worst = error
    if worst is None:
        raise Unjudged("nothing to compare")
    return worst


def main(argv):
    parser = argparse.ArgumentParser(prog="pulse", description="the pulse at a pulsed latch's gate p against the "
                                     "latch's minimum transparent time, run by signoff as a command bench")
    parser.add_argument("cell")
    parser.add_argument("liberty", help="our Liberty at the corner, {corner} standing for its name; it gives CLK's "
                        "max_transition, the minimum CLK-high pulse width and the hold tables")
    parser.add_argument("--reference", default="aglet_tspcff_1", help="the flip-flop whose hold the penalty is against")
    arguments = parser.parse_args(argv[1:])
    try:
        folder, header, netlist, corner, vdd = (os.environ[f"SIGNOFF_{name}"] for name in ENVIRONMENT)
        folder, vdd = Path(folder).resolve(), float(vdd)
    except (KeyError, ValueError) as error:
        print(f"pulse: {', '.join('SIGNOFF_' + name for name in ENVIRONMENT)} must be set: {error}", file=sys.stderr)
        return 2

    try:
        liberty = liberty_figures(arguments.liberty.replace("{corner}", corner), arguments.cell, arguments.reference)
        slews = {"sharp": SHARP, "slow": liberty["max_transition"]}
        stages = chain(netlist)
        text = deck(arguments.cell, ports(netlist, arguments.cell), header, netlist, vdd, slews, stages)
        found = values(run(folder / "run", text))
        lines = figures(found, slews, stages, vdd)
    except (OSError, Unjudged, SimulationError) as error:
        print(f"pulse: {error}", file=sys.stderr)
        return 1

    print(f"pulse bench of {arguments.cell} on {netlist}, {stages} delay stage(s), run in {folder / 'run'}")
    for name, value, words in lines:
        print(f"{name} = {value:.6g}")
        print(f"  ({words})")
    by_name = {name: value for name, value, _ in lines}
    if "tmin_ps" in by_name and all(f"width_{tag}_ps" in by_name for tag in slews):
        stage_error = worst_error_pct([(by_name[f"stage_sum_{tag}_ps"], by_name[f"width_{tag}_ps"]) for tag in slews])
        minimum = 1000 * liberty["min_high"]
        clock_error = worst_error_pct([(by_name["probe_clock_ps"], minimum)])
        tmin_error = worst_error_pct([(by_name["tmin_ps"], minimum)])
        print(f"stage_sum_error_pct = {stage_error:.6g}")
        print(f"clock_error_pct = {clock_error:.6g}")
        print(f"  (the CLK-high width of the least probe that writes, against the Liberty's minimum CLK-high pulse "
              f"width at {SHARP} ns, {minimum:.1f} ps)")
        print(f"tmin_error_pct = {tmin_error:.6g}")
        print("  (the minimum transparent time at p against the same; the NAND and its driver change a short CLK "
              "pulse's width on its way to p)")
    penalty, edge, clock, data = hold_penalty(liberty["holds"], arguments.cell, arguments.reference)
    print(f"hold_penalty_ps = {penalty:.6g}")
    print(f"  (worse D edge: {edge}, at CLK slew {clock} ns and D slew {data} ns, against {arguments.reference})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
