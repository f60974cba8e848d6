"""Decks for a rising-edge D flip-flop, and the tables read back from them.

Times are in ns, capacitances in pF and energies in pJ, as in Liberty. An input edge is a straight ramp whose
20% to 80% time is the slew, so it lasts slew / 0.6 and is centred on its 50% point.
"""

import itertools
from dataclasses import dataclass
from pathlib import Path

from .ngspice import SimulationError, take

SENTINEL = -1e30          # a measure that fails keeps this value
RESOLUTION = 0.001        # ns, the width at which a search stops
TURNS = 40                # runs a search may take, expansions and bisection together
PUSH_OUT = 1.10           # CLK to Q may grow by 10% at a constraint
END = "echo end of characterisation"
BEGIN_RESULTS, END_RESULTS = "echo begin results", "echo end results"


def ramp(slew):
    return slew / 0.6


def pwl(name, node, points):
    text = " ".join(f"{time:.6g}n {level:.6g}" for time, level in points)
    return f"{name} {node} 0 PWL({text})"


def edges(start, changes, vdd, slew):
    """PWL points of a signal that starts at level start (0 or 1) and flips at each time of changes."""
    half, level = ramp(slew) / 2, start
    points = [(0.0, level * vdd)]
    for time in changes:
        points += [(time - half, level * vdd), (time + half, (1 - level) * vdd)]
        level = 1 - level
    return points


def instance(name, cell, clock, data, ground, supply, output):
    return f"{name} {clock} {data} {ground} {ground} {supply} {supply} {output} {cell}"


# DELAY, SLEW, ENERGY AND PIN CAPACITANCE
# One run for each CLK slew. Each load is a copy of the cell with its own supply, CLK and D sources, all with the
# same waveforms, so the copies share their breakpoints and the run costs little more than one copy.

HALF = 5.0     # ns, half the clock period of the delay deck
FIRST = 2.0    # ns, the first rising CLK edge
EDGES = 17     # CLK edges, the last one followed by a half period
SOURCES = ("vpwr", "vclk", "vd")

# ngspice's default chgtol of 10 fC is more than any node of a cell holds, so its check of truncation error never
# shortens a step, and a fixed step (5 ps) used to stand in. With these tolerances the check works, and the step
# grows to MAX_STEP only while nothing moves.
TOLERANCES = "reltol=1e-4 chgtol=1e-17 trtol=1"
STEP = 5          # ps, TSTEP, which sets the first step
MAX_STEP = 200    # ps


@dataclass(frozen=True)
class Event:
    name: str
    pin: str       # CLK or D
    time: float    # ns, 50% point
    rising: bool


# D's changes, each in the middle of a half period, with its level after the change
D_CHANGES = (("d_rise_high", 4.5, 1), ("d_fall_high", 10.5, 0), ("d_rise_low", 13.5, 1), ("d_fall_low", 15.5, 0))


def delay_events():
    clock = [Event(f"clk{k}", "CLK", FIRST + k * HALF, k % 2 == 0) for k in range(EDGES)]
    data = [Event(name, "D", FIRST + half * HALF, bool(level)) for name, half, level in D_CHANGES]
    return sorted(clock + data, key=lambda event: event.time)


def delay_stop():
    return FIRST + EDGES * HALF


# clk0 captures D = 0. The cycle after a change of Q still costs more than a steady one, so the CLK tables come from
# the second quiet cycle in each state: clk3 and clk4 with Q at 0, clk9 and clk10 with Q at 1. D changes while CLK
# is high before clk5 and clk11, so clk6 raises Q and clk12 lowers it after a quiet low phase, as in the energy
# bench. D changes while CLK is low before clk14 and clk16, which move Q again.
Q_RISE, Q_FALL = "clk6", "clk12"
QUIET_RISES = {0: "clk4", 1: "clk10"}       # steady, by Q
PLAIN_FALLS = {0: "clk3", 1: "clk9"}        # steady, by Q, with D unchanged since the rise before
RISES = tuple(f"clk{k}" for k in range(2, EDGES, 2))
FALLS = tuple(f"clk{k}" for k in range(3, EDGES, 2))
D_RISES, D_FALLS = ("d_rise_high", "d_rise_low"), ("d_fall_high", "d_fall_low")

# when: edge: (D's event, the CLK edge after it, and that edge had D not moved). A D change is paid for partly in
# its own window and partly at the next CLK edge, where the cell takes the new D in.
D_BY_CLOCK = {"!CLK": {"rise": ("d_rise_low", "clk14", Q_RISE), "fall": ("d_fall_low", "clk16", Q_FALL)},
              "CLK": {"rise": ("d_rise_high", "clk5", PLAIN_FALLS[0]), "fall": ("d_fall_high", "clk11", PLAIN_FALLS[1])}}


def windows(events, slew, stop):
    """{event name: (from, to)}: from just before its ramp to just before the next event's ramp."""
    guard, half = 0.05, ramp(slew) / 2
    found = {}
    for event, following in zip(events, events[1:] + [None]):
        end = stop if following is None else following.time - half - guard
        found[event.name] = (event.time - half - guard, end)
    return found


def running_charge(source, copy, tag, boundaries):
    """Lines that take a source's running charge at the start of each window and at the end of the run, and the
    names they print."""
    vector = f"charge_{source}{copy}"
    lines = [f"let {vector} = integ(i({source}{copy}))"]
    for name, (start, _) in boundaries.items():
        lines += [f"let {source}_{name}_{tag} = {SENTINEL}",
                  f"meas tran {source}_{name}_{tag} find {vector} at={start:.6g}n"]
    lines.append(f"let {source}_end_{tag} = {vector}[length({vector}) - 1]")
    return lines, [f"{source}_{name}_{tag}" for name in boundaries] + [f"{source}_end_{tag}"]


def charge(found, source, index, copy, event):
    """Charge (C) that a source delivered over an event's window, from its running integral at the window's ends."""
    names = [event.name for event in delay_events()] + ["end"]
    following = names[names.index(event) + 1]
    return (measured(found, f"{source}_{following}_{index}_{copy}")
            - measured(found, f"{source}_{event}_{index}_{copy}"))


def delay_deck(corner, netlist, flop, header):
    vdd, loads, events = corner.vdd, flop.loads, delay_events()
    stop = delay_stop()
    clock_times = [event.time for event in events if event.pin == "CLK"][1:]
    data_times = [event.time for event in events if event.pin == "D"]
    lines = [header, f".option klu {TOLERANCES}", "VGND vgnd 0 0"]

    for copy, load in enumerate(loads):
        lines += [f"VPWR{copy} vpwr{copy} 0 {vdd}",
                  pwl(f"VCLK{copy}", f"clk{copy}", edges(0, [FIRST] + clock_times, vdd, flop.clock_slews[0])),
                  pwl(f"VD{copy}", f"d{copy}", edges(0, data_times, vdd, flop.clock_slews[0])),
                  instance(f"X{copy}", Path(netlist).stem, f"clk{copy}", f"d{copy}", "vgnd", f"vpwr{copy}", f"q{copy}"),
                  f"CLOAD{copy} q{copy} 0 {load}p"]
    lines.append(".control")

    levels = {"mid": 0.5 * vdd, "low": 0.2 * vdd, "high": 0.8 * vdd}
    rise, fall = (next(event for event in events if event.name == name) for name in (Q_RISE, Q_FALL))
    for index, slew in enumerate(flop.clock_slews):
        lines.append(f"* CLK SLEW {slew} NS")
        for copy in range(len(loads)):
            for source, points in ((f"VCLK{copy}", edges(0, [FIRST] + clock_times, vdd, slew)),
                                   (f"VD{copy}", edges(0, data_times, vdd, slew))):
                lines.append(f"alter @{source.lower()}[pwl] = [ " + " ".join(f"{t:.6g}e-9 {v:.6g}" for t, v in points) + " ]")
        lines.append(f"tran {STEP}p {stop}n 0 {MAX_STEP}p")

        # CHARGE
        # Each window's charge comes from a running trapezoidal integral of the source's current. The measure integ
        # switches to Simpson's rule wherever steps are equal, which turns the ringing of the current between edges
        # into charge.
        names, boundaries = [], windows(events, slew, stop)
        for copy, source in itertools.product(range(len(loads)), SOURCES):
            measures, printed = running_charge(source, copy, f"{index}_{copy}", boundaries)
            lines += measures
            names += printed

        for copy in range(len(loads)):
            tag = f"{index}_{copy}"
            clock, output = f"v(clk{copy})", f"v(q{copy})"
            look_rise, look_fall = rise.time - HALF / 2, fall.time - HALF / 2
            measures = {
                f"cell_rise_{tag}": f"trig {clock} val={levels['mid']} td={look_rise}n rise=1 "
                                    f"targ {output} val={levels['mid']} td={look_rise}n rise=1",
                f"cell_fall_{tag}": f"trig {clock} val={levels['mid']} td={look_fall}n rise=1 "
                                    f"targ {output} val={levels['mid']} td={look_fall}n fall=1",
                f"rise_transition_{tag}": f"trig {output} val={levels['low']} td={look_rise}n rise=1 "
                                          f"targ {output} val={levels['high']} td={look_rise}n rise=1",
                f"fall_transition_{tag}": f"trig {output} val={levels['high']} td={look_fall}n fall=1 "
                                          f"targ {output} val={levels['low']} td={look_fall}n fall=1",
            }
            for name, text in measures.items():
                lines += [f"let {name} = {SENTINEL}", f"meas tran {name} {text}"]
            names += measures
        lines += [BEGIN_RESULTS] + [f"print {name}" for name in names] + [END_RESULTS, "destroy all"]
    lines += [END, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measured(found, name):
    value = take(found, name)
    if value == SENTINEL:
        raise SimulationError(f"the measure {name} found nothing")
    return value


def delay_results(found, corner, flop, leakage_nw):
    """Delay, slew and energy tables and pin capacitances from the delay deck's values."""
    vdd, loads, slews = corner.vdd, flop.loads, flop.clock_slews
    leakage_w = leakage_nw * 1e-9
    stop = delay_stop()

    def energy(index, copy, event):
        start, end = windows(delay_events(), slews[index], stop)[event]
        drawn = -charge(found, "vpwr", index, copy, event)
        return (vdd * drawn - leakage_w * (end - start) * 1e-9) * 1e12

    def pin(index, copy, event):
        return abs(charge(found, "vclk" if event.startswith("clk") else "vd", index, copy, event))

    def mean(values):
        values = list(values)
        return sum(values) / len(values)

    tables = {name: [[measured(found, f"{name}_{index}_{copy}") * 1e9 for copy in range(len(loads))]
                     for index in range(len(slews))]
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    # ENERGY
    # The kit's convention: CLK's rise holds an edge that leaves Q alone, and Q's tables hold only what an edge that
    # moves Q costs beyond it, less the load's C V2 / 2, so a tool that adds the pin tables counts each edge once.
    # CLK's fall holds an edge with D unchanged since the rise, and D's tables hold what the next CLK edge costs
    # beyond its cost had D not moved.
    copies, points = range(len(loads)), range(len(slews))
    load_energy = [0.5 * load * vdd ** 2 for load in loads]   # pJ
    quiet = [mean(energy(i, c, e) for c in copies for e in QUIET_RISES.values()) for i in points]
    plain = [mean(energy(i, c, e) for c in copies for e in PLAIN_FALLS.values()) for i in points]

    def data_energy(i, c, event, following, baseline):
        return energy(i, c, event) + energy(i, c, following) - energy(i, c, baseline)

    energies = {
        "CLK": {"rise": quiet, "fall": plain},
        "D": {level: {edge: [mean(data_energy(i, c, *events[edge]) for c in copies) for i in points]
                      for edge in ("rise", "fall")} for level, events in D_BY_CLOCK.items()},
        "Q": {"rise": [[energy(i, c, Q_RISE) - quiet[i] - load_energy[c] for c in copies] for i in points],
              "fall": [[energy(i, c, Q_FALL) - quiet[i] - load_energy[c] for c in copies] for i in points]},
    }

    # Pin capacitance is charge over swing at the second CLK slew, as a quick edge
    quick = 1
    capacitance = {
        "CLK": {"rise": mean(pin(quick, c, e) for c in copies for e in RISES) / vdd * 1e12,
                "fall": mean(pin(quick, c, e) for c in copies for e in FALLS) / vdd * 1e12},
        "D": {"rise": mean(pin(quick, c, e) for c in copies for e in D_RISES) / vdd * 1e12,
              "fall": mean(pin(quick, c, e) for c in copies for e in D_FALLS) / vdd * 1e12},
    }
    return {"delay": tables, "energy": energies, "capacitance": capacitance}


# SETUP, HOLD AND MINIMUM PULSE WIDTH
# One copy of the cell, and one search after another in a control loop. Each run is a capture of one value with
# the constrained event moved. The run passes when Q ends within 10% of its rail and its last crossing of VDD/2
# comes no later than 1.1 times the CLK to Q delay of an unhurried capture (the reference).

BEAT = 3.0       # ns, half the clock period of the constraint deck
START = 0.3      # ns, before the first CLK ramp


@dataclass(frozen=True)
class Search:
    kind: str        # setup, hold, high or low
    edge: str        # rise or fall: D's edge for setup and hold, Q's for pulse widths
    clock: int       # index of the CLK slew
    data: int        # index of the D slew (pulse widths: 0)
    after: object    # the Search whose result starts this one, or None

    @property
    def name(self):
        return f"{self.kind}_{self.edge}_{self.clock}_{self.data}"


def searches(flop):
    """Every search, each after the neighbouring table point that starts it."""
    found, count = {}, len(flop.constraint_slews)
    for kind, edge in itertools.product(("setup", "hold"), ("rise", "fall")):
        for clock, data in itertools.product(range(count), range(count)):
            after = (found.get((kind, edge, clock, data - 1)) if data else found.get((kind, edge, clock - 1, data)))
            found[kind, edge, clock, data] = Search(kind, edge, clock, data, after)
    for kind, edge in itertools.product(("high", "low"), ("rise", "fall")):
        for clock in range(count):
            found[kind, edge, clock, 0] = Search(kind, edge, clock, 0, found.get((kind, edge, clock - 1, 0)))
    return list(found.values())


def timeline(search, flop):
    """First edge, capture edge and end of run (ns), CLK and D ramps (ns), and Q's level after the capture."""
    clock_ramp = ramp(flop.constraint_slews[search.clock])
    data_ramp = ramp(flop.constraint_slews[search.data]) if search.kind in ("setup", "hold") else ramp(flop.constraint_slews[0])
    first = START + clock_ramp / 2
    capture = first + 2 * BEAT
    captured = {("setup", "rise"): 1, ("setup", "fall"): 0, ("hold", "rise"): 0, ("hold", "fall"): 1}.get(
        (search.kind, search.edge), int(search.edge == "rise"))
    stop = capture + (2.5 if search.kind == "high" else 1.0) * BEAT
    return first, capture, stop, clock_ramp, data_ramp, captured


def bounds(search, flop):
    """(first probe, least and greatest probe, initial step, whether the least is a floor) in ns."""
    first, capture, stop, clock_ramp, data_ramp, _ = timeline(search, flop)
    if search.kind == "setup":
        low, high = -(BEAT - clock_ramp / 2 - data_ramp / 2), 1.5 * BEAT - data_ramp / 2 - 0.05
        floor = False
    elif search.kind == "hold":
        low, high = -(1.5 * BEAT - clock_ramp / 2 - data_ramp), BEAT - data_ramp / 2 - 0.05
        floor = False
    else:
        # A pulse is never shorter than its own edges, as in the kit's libraries
        low, high = clock_ramp, 1.5 * BEAT - clock_ramp / 2 - 0.1
        floor = True
    if search.after is None:
        start, step = (max(low, 0.1) if floor else 0.05), 0.05
    else:
        previous = ramp(flop.constraint_slews[search.after.clock]), ramp(flop.constraint_slews[search.after.data])
        moved = abs(clock_ramp - previous[0]) + (abs(data_ramp - previous[1]) if search.kind in ("setup", "hold") else 0)
        start, step = None, 0.01 + 0.25 * moved
    return start, low, high, step, floor


def stimulus(search, flop, vdd):
    """Lines that set the CLK and D sources for a probe held in the vector 'probe' (ns)."""
    first, capture, stop, clock_ramp, data_ramp, captured = timeline(search, flop)
    quick = ramp(flop.constraint_slews[0])

    if search.kind == "setup":
        clock_changes, data_start = [first, first + BEAT, capture], 1 - captured
        data_changes = [f"{capture} - probe"]
    elif search.kind == "hold":
        clock_changes, data_start = [first, first + BEAT, capture], 1 - captured
        data_changes = [first + BEAT / 2, f"{capture} + probe"]
    elif search.kind == "high":
        clock_changes, data_start = [first, first + BEAT, capture, f"{capture} + probe"], 1 - captured
        data_changes = [first + BEAT / 2]
    else:
        clock_changes, data_start = [first, f"{capture} - probe", capture], 1 - captured
        data_changes = [first + BEAT / 2]

    lines = []
    for source, start, changes, slope in (("vclk", 0, clock_changes, clock_ramp),
                                          ("vd", data_start, data_changes, data_ramp if search.kind in ("setup", "hold") else quick)):
        level, pairs = start, [f"0 {start * vdd:.6g}"]
        for number, change in enumerate(changes):
            lines += [f"let at{number} = ({change}) * 1e-9",
                      f"let edge_from{number} = at{number} - {slope / 2:.6g}e-9",
                      f"let edge_to{number} = at{number} + {slope / 2:.6g}e-9"]
            pairs += [f"$&edge_from{number} {level * vdd:.6g}", f"$&edge_to{number} {(1 - level) * vdd:.6g}"]
            level = 1 - level
        lines.append(f"alter @{source}[pwl] = [ " + " ".join(pairs) + " ]")
    return lines


def judge(vdd, captured, capture, stop):
    """Lines that measure one run into 'delay' (s) and 'passed' (0 or 1), given 'reference' (s)."""
    settled = f"v(q) gt {0.9 * vdd:.6g}" if captured else f"v(q) lt {0.1 * vdd:.6g}"
    return [
        "let crossing = 1",
        f"meas tran crossing when v(q)={0.5 * vdd:.6g} cross=last",
        f"let final = {0.5 * vdd:.6g}",
        f"meas tran final find v(q) at={stop - 0.01:.6g}e-9",
        f"let delay = crossing - {capture:.6g}e-9",
        f"let passed = (delay gt 0) & (delay le {PUSH_OUT} * reference) & ({settled.replace('v(q)', 'final')})",
    ]


def search_lines(search, flop, vdd):
    """A bracketing search and a bisection, bounded by a count of runs, for the least probe that passes."""
    first, capture, stop, clock_ramp, data_ramp, captured = timeline(search, flop)
    start, low, high, step, floor = bounds(search, flop)
    name = search.name
    reference = f"reference_{search.clock}_{'rise' if captured else 'fall'}"
    lines = [f"* SEARCH {name}",
             f"let probe = {start:.6g}" if start is not None else f"let probe = result_{search.after.name}",
             f"let step = {step:.6g}", "let lower = 0", "let upper = 0", "let have_lower = 0", "let have_upper = 0",
             "let converged = 0", "let turn = 0",
             f"let reference = {reference}",
             f"while turn lt {TURNS}",
             f"  if probe lt {low:.6g}", f"    let probe = {low:.6g}", "  end",
             f"  if probe gt {high:.6g}", f"    let probe = {high:.6g}", "  end"]
    lines += ["  " + line for line in stimulus(search, flop, vdd)]
    lines += [f"  tran 25p {stop:.6g}n"]
    lines += ["  " + line for line in judge(vdd, captured, capture, stop)]
    lines += [
        "  if passed",
        "    let upper = probe", "    let have_upper = 1",
        "  else",
        "    let lower = probe", "    let have_lower = 1",
        "  end",
        "  destroy all",
        "  let turn = turn + 1",
        "  if have_lower & have_upper",
        f"    if upper - lower le {RESOLUTION}",
        "      let converged = 1", "      break",
        "    end",
        "    let probe = (lower + upper) / 2",
        "  else",
        "    if have_upper",
        f"      if upper le {low:.6g}",
        f"        let converged = {int(floor)}", "        break",
        "      end",
        "      let probe = upper - step",
        "    else",
        f"      if lower ge {high:.6g}", "        break", "      end",
        "      let probe = lower + step",
        "    end",
        "    let step = 2 * step",
        "  end",
        "end",
        f"let result_{name} = upper",
        f"let converged_{name} = converged",
        f"let turns_{name} = turn",
    ]
    return lines


def reference_lines(flop, vdd, clock, captured):
    """A capture with D settled a whole beat ahead, whose CLK to Q delay is the reference of the searches at its CLK slew."""
    search = Search("setup", "rise" if captured else "fall", clock, 0, None)
    first, capture, stop, *_ = timeline(search, flop)
    name = f"reference_{clock}_{'rise' if captured else 'fall'}"
    lines = [f"* {name.upper()}", f"let probe = {BEAT}"] + stimulus(search, flop, vdd)
    lines += [f"tran 25p {stop:.6g}n", "let reference = 1"] + judge(vdd, captured, capture, stop)[:5]
    lines += [f"let {name} = delay", f"let {name}_final = final", "destroy all"]
    return lines


def constraint_deck(corner, netlist, flop, header):
    vdd, load = corner.vdd, flop.loads[0]
    lines = [header, ".option klu", "VGND vgnd 0 0", f"VPWR vpwr 0 {vdd}",
             "VCLK clk 0 0", "VD d 0 0", instance("X1", Path(netlist).stem, "clk", "d", "vgnd", "vpwr", "q"), f"CLOAD q 0 {load}p",
             ".control"]
    everything = searches(flop)

    # Every vector that must outlive a run is made before the first run, so that it lives in the const plot
    names = [f"reference_{clock}_{edge}" for clock in range(len(flop.constraint_slews)) for edge in ("rise", "fall")]
    names += [f"{name}_final" for name in names]
    for search in everything:
        names += [f"result_{search.name}", f"converged_{search.name}", f"turns_{search.name}"]
    lines += [f"let {name} = {SENTINEL}" for name in names]
    lines += ["let probe = 0", "let step = 0", "let lower = 0", "let upper = 0", "let have_lower = 0",
              "let have_upper = 0", "let converged = 0", "let turn = 0", "let reference = 0"]
    lines += [f"let at{k} = 0" for k in range(4)] + [f"let edge_from{k} = 0" for k in range(4)] + [f"let edge_to{k} = 0" for k in range(4)]

    for clock in range(len(flop.constraint_slews)):
        for captured in (1, 0):
            lines += reference_lines(flop, vdd, clock, captured)
    for search in everything:
        lines += search_lines(search, flop, vdd)
    lines += [BEGIN_RESULTS] + [f"print {name}" for name in names] + [END_RESULTS, END, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def constraint_results(found, flop):
    count = len(flop.constraint_slews)
    for clock, edge in itertools.product(range(count), ("rise", "fall")):
        name = f"reference_{clock}_{edge}"
        delay = measured(found, name)
        if not 0 < delay < BEAT * 1e-9:
            raise SimulationError(f"{name}: the unhurried capture gave a CLK to Q delay of {delay:.4g} s")
    values = {}
    for search in searches(flop):
        if measured(found, f"converged_{search.name}") != 1:
            turns = measured(found, f"turns_{search.name}")
            raise SimulationError(f"the search {search.name} did not converge in {turns:.0f} runs")
        values[search.kind, search.edge, search.clock, search.data] = measured(found, f"result_{search.name}")
    setup = {edge: [[values["setup", edge, c, d] for d in range(count)] for c in range(count)] for edge in ("rise", "fall")}
    hold = {edge: [[values["hold", edge, c, d] for d in range(count)] for c in range(count)] for edge in ("rise", "fall")}
    pulse = {kind: [max(values[kind, "rise", c, 0], values[kind, "fall", c, 0]) for c in range(count)] for kind in ("high", "low")}
    return {"setup": setup, "hold": hold, "min_pulse_width": pulse}


# LEAKAGE
# A DC operating point of two copies in each stable state. In the free copy a node that nothing drives settles
# where its leakage takes it, which is the figure for a long stop. Where that loses the state, the figure comes
# from the held copy, whose floating nodes are held at their levels by sources of their own, as just after the
# state was entered. Those sources' currents are left out. A static latch has two stable points in DC, so its
# storage nodes get a nodeset at their levels in both copies, and each must settle on its own side of VDD/2.

def states():
    return list(itertools.product((0, 1), repeat=3))


def when(clock, data, output):
    return "&".join(("" if level else "!") + pin for pin, level in (("CLK", clock), ("D", data), ("Q", output)))


def leakage_deck(corner, netlist, flop, header):
    vdd = corner.vdd
    lines = [header, ".option klu gmin=1e-15", "VGND vgnd 0 0"]
    for number, state in enumerate(states()):
        floating = sorted(flop.floating(*state).items())
        storage = sorted(flop.storage(*state).items())
        if both := sorted(set(flop.floating(*state)) & set(flop.storage(*state))):
            raise SimulationError(f"state {when(*state)}: {', '.join(both)} named both floating and storage")
        clock, data, output = state
        for copy in ("free", "held"):
            tag = f"{copy}{number}"
            lines += [f"VPWR_{tag} vpwr_{tag} 0 {vdd}",
                      f"VCLK_{tag} clk_{tag} 0 {clock * vdd}", f"VD_{tag} d_{tag} 0 {data * vdd}",
                      instance(f"X{tag}", Path(netlist).stem, f"clk_{tag}", f"d_{tag}", "vgnd", f"vpwr_{tag}", f"q_{tag}")]
            if copy == "held":
                lines += [f"VHOLD_{tag}_{node} x{tag}.{node} 0 {level * vdd}" for node, level in floating]
            else:
                lines += [f".nodeset v(x{tag}.{node})={level * vdd}" for node, level in floating]
            lines += [f".nodeset v(x{tag}.{node})={level * vdd}" for node, level in storage]
    lines += [".control", "op", BEGIN_RESULTS]
    for number, state in enumerate(states()):
        clock, data, output = state
        for copy in ("free", "held"):
            tag = f"{copy}{number}"
            lines += [f"let leakage_{tag} = -{vdd} * (i(vpwr_{tag}) + {clock} * i(vclk_{tag}) + {data} * i(vd_{tag}))",
                      f"let output_{tag} = v(q_{tag})", f"print leakage_{tag} output_{tag}"]
            for node, _ in sorted(flop.storage(*state).items()):
                lines += [f"let node_{node}_{tag} = v(x{tag}.{node})", f"print node_{node}_{tag}"]
        for node, _ in sorted(flop.floating(*state).items()):
            lines += [f"let node_{node}_free{number} = v(xfree{number}.{node})", f"print node_{node}_free{number}"]
    lines += [END_RESULTS, END, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def held(found, corner, flop, number, state):
    """Whether the free copy kept the state: Q within 10% of its rail, and every floating node on its side."""
    vdd = corner.vdd
    if abs(take(found, f"output_free{number}") - state[2] * vdd) > 0.1 * vdd:
        return False
    return all((take(found, f"node_{node}_free{number}") > vdd / 2) == bool(level)
               for node, level in flop.floating(*state).items())


def stored(found, corner, flop, number, state):
    """Raise if a storage node of either copy settled on the wrong side of VDD/2, so the latch took the other state."""
    for copy in ("free", "held"):
        for node, level in sorted(flop.storage(*state).items()):
            volts = take(found, f"node_{node}_{copy}{number}")
            if (volts > corner.vdd / 2) != bool(level):
                raise SimulationError(f"state {when(*state)}: the storage node {node} of the {copy} copy settled at "
                                      f"{volts:.3g} V, away from its level {level}")


def leakage_results(found, corner, flop):
    entries = []
    for number, state in enumerate(states()):
        stored(found, corner, flop, number, state)
        output = take(found, f"output_held{number}")
        if abs(output - state[2] * corner.vdd) > 0.1 * corner.vdd:
            raise SimulationError(f"state {when(*state)}: Q is {output:.3g} V at the operating point")
        copy = "free" if held(found, corner, flop, number, state) else "held"
        watts = take(found, f"leakage_{copy}{number}")
        if watts < 0:
            raise SimulationError(f"state {when(*state)}: the supplies take back {-watts:.3g} W")
        entries.append({"when": when(*state), "value": watts * 1e9})
    return entries


def running_leakage(found):
    """Mean leakage in nW with every floating node at its level, as while the clock runs."""
    watts = [take(found, f"leakage_held{number}") for number in range(len(states()))]
    return sum(watts) / len(watts) * 1e9
