import itertools
import math
import shutil
from pathlib import Path

import pytest

from aglet.characterise import cells, corners, flop, ngspice

TT = corners.corner("tt_025C_1v80")
CASES = Path(__file__).parent / "cases"
TSPC = cells.cell("aglet_tspcff_1")


def run_judge(tmp_path, delay_ps, captured=1, reference_ps=100.0):
    """The deck's own judgement of one capture, on a Q that crosses VDD/2 delay_ps after the capture edge."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    vdd, capture, stop = 1.8, 2.0, 4.0
    crossing = capture + delay_ps / 1000
    start, end = (0.0, vdd) if captured else (vdd, 0.0)
    deck = "\n".join([
        "push-out judgement on a stand-in Q",
        f"VQ q 0 PWL(0 {start} {crossing - 0.005}n {start} {crossing + 0.005}n {end})",
        "RQ q 0 1k",
        ".control",
        f"let reference = {reference_ps}e-12",
        "tran 1p 4n",
        *flop.judge(vdd, captured, capture, stop),
        flop.BEGIN_RESULTS, "print passed delay", flop.END_RESULTS, flop.END,
        ".endc", ".end", ""])
    found = ngspice.values(ngspice.run(tmp_path, deck))
    assert found["delay"] == pytest.approx(delay_ps * 1e-12, abs=1e-15)
    return found["passed"]


# PUSH-OUT

@pytest.mark.parametrize("captured", [1, 0])
def test_push_out_of_9_9_percent_passes(tmp_path, captured):
    assert run_judge(tmp_path, 109.9, captured) == 1


@pytest.mark.parametrize("captured", [1, 0])
def test_push_out_of_10_1_percent_fails(tmp_path, captured):
    assert run_judge(tmp_path, 110.1, captured) == 0


def test_output_that_ends_on_the_wrong_rail_fails(tmp_path):
    # A Q that rises while a 0 was to be captured crosses in time but ends wrong
    vdd = 1.8
    deck = "\n".join([
        "wrong rail", f"VQ q 0 PWL(0 0 2.045n 0 2.055n {vdd})", "RQ q 0 1k", ".control", "let reference = 100e-12",
        "tran 1p 4n", *flop.judge(vdd, 0, 2.0, 4.0), flop.BEGIN_RESULTS, "print passed", flop.END_RESULTS, flop.END,
        ".endc", ".end", ""])
    assert ngspice.values(ngspice.run(tmp_path, deck))["passed"] == 0


# READING NGSPICE OUTPUT

GOOD = "begin results\nresult_a = 1.5e-10\nconverged_a = 1\nend results\nend of characterisation\n"


def test_values_are_read_from_result_blocks_only():
    text = "result_a = 9\n" + GOOD
    assert ngspice.values(text) == {"result_a": 1.5e-10, "converged_a": 1.0}


@pytest.mark.parametrize("text, words", [
    (GOOD.replace("end of characterisation\n", ""), "before the end"),
    (GOOD + "Error: unknown subckt: x1\n", "unknown subckt"),
    (GOOD + "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", "Timestep too small"),
])
def test_broken_runs_fail(text, words):
    with pytest.raises(ngspice.SimulationError, match=words):
        ngspice.check(text, 0)


def test_failed_measure_is_left_to_the_deck():
    ngspice.check("Error: measure  crossing  when(WHEN) : out of interval\n" + GOOD, 0)


def test_nonzero_exit_fails():
    with pytest.raises(ngspice.SimulationError, match="exited with code 1"):
        ngspice.check(GOOD, 1)


@pytest.mark.parametrize("block, words", [
    ("result_a = 1\nresult_a = 2", "twice"),
    ("result_a = nan", "result_a = nan"),
    ("result_a = fast", "no number"),
    ("result_a 1", "cannot read"),
])
def test_garbled_values_fail(block, words):
    with pytest.raises(ngspice.SimulationError, match=words):
        ngspice.values(f"begin results\n{block}\nend results\n")


def test_truncated_block_gives_nothing():
    found = ngspice.values("begin results\nresult_a = 1\n")
    with pytest.raises(ngspice.SimulationError, match="no value for result_a"):
        ngspice.take(found, "result_a")


def test_sentinel_is_a_failed_measure():
    with pytest.raises(ngspice.SimulationError, match="found nothing"):
        flop.measured({"cell_rise_0_0": flop.SENTINEL}, "cell_rise_0_0")


def test_missing_models_fail(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    with pytest.raises(ngspice.SimulationError, match="no sky130A device models"):
        ngspice.models(TT)


def standin_kit(tmp_path, monkeypatch):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "standin_models.spice", folder / "sky130.lib.spice")
    (folder / "parameters_tt.spice").write_text(".param vth_shift=0\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return folder


def process(name):
    return corners.Corner(f"{name}_025C_1v80", name, 1.8, 25.0)


def test_model_section_is_copied_with_absolute_includes(tmp_path, monkeypatch):
    folder = standin_kit(tmp_path, monkeypatch)
    lines = ngspice.models(process("tt")).splitlines()
    assert f".include {folder / 'parameters_tt.spice'}" in lines
    assert ".param corner_factor=1" in lines
    assert not any(line.startswith((".lib", ".endl")) or "missing" in line for line in lines)


@pytest.mark.parametrize("name, words", [("ss", "missing.spice, which is missing"), ("ff", "names another library"),
                                         ("sf", "no section sf")])
def test_broken_model_sections_fail(tmp_path, monkeypatch, name, words):
    standin_kit(tmp_path, monkeypatch)
    with pytest.raises(ngspice.SimulationError, match=words):
        ngspice.models(process(name))


def test_kit_models_are_included_section_by_section():
    header = ngspice.header(TT, "cell.spice")
    assert "\n.lib " not in header and "parameters_fet_tt.spice" in header and "parameters_fet_ss.spice" not in header


# CONSTRAINT RESULTS

def constraint_values(setup=0.1, pulse=None):
    """Printed values of a constraint deck in which every search converged."""
    found = {f"reference_{c}_{e}": 1e-10 for c in range(3) for e in ("rise", "fall")}
    for search in flop.searches(TSPC):
        found[f"converged_{search.name}"] = 1.0
        found[f"turns_{search.name}"] = 12.0
        value = (pulse or {}).get((search.kind, search.edge, search.clock), setup)
        found[f"result_{search.name}"] = value
    return found


@pytest.mark.parametrize("rise, fall", [(0.2, 0.3), (0.3, 0.2)])
def test_pulse_width_is_the_greater_of_both_captures(rise, fall):
    pulse = {("high", "rise", 1): rise, ("high", "fall", 1): fall}
    results = flop.constraint_results(constraint_values(pulse=pulse), TSPC)
    assert results["min_pulse_width"]["high"][1] == 0.3


def test_search_that_did_not_converge_fails():
    found = constraint_values()
    found["converged_hold_fall_2_2"] = 0.0
    with pytest.raises(ngspice.SimulationError, match="hold_fall_2_2 did not converge"):
        flop.constraint_results(found, TSPC)


def test_missing_search_fails():
    found = constraint_values()
    del found["result_setup_rise_1_2"]
    with pytest.raises(ngspice.SimulationError, match="no value for result_setup_rise_1_2"):
        flop.constraint_results(found, TSPC)


def test_reference_that_never_switched_fails():
    found = constraint_values()
    found["reference_2_fall"] = flop.SENTINEL
    with pytest.raises(ngspice.SimulationError, match="reference_2_fall"):
        flop.constraint_results(found, TSPC)


def test_setup_table_rows_follow_the_clock_slew():
    found = constraint_values()
    found["result_setup_rise_2_0"] = 0.7
    results = flop.constraint_results(found, TSPC)
    assert results["setup"]["rise"][2][0] == 0.7 and results["setup"]["rise"][0][2] == 0.1


def test_every_search_but_the_first_starts_from_a_neighbour():
    for search in flop.searches(TSPC):
        if search.after is None:
            assert (search.clock, search.data) == (0, 0)
        else:
            step = (search.clock - search.after.clock, search.data - search.after.data)
            assert step in ((1, 0), (0, 1)) and (search.kind, search.edge) == (search.after.kind, search.after.edge)


# ENERGY TABLES

def delay_values(energy_fj, vdd=1.8):
    """Printed values of a delay deck whose events draw energy_fj(event, copy) from VPWR at every CLK slew."""
    found = {}
    for i, c in itertools.product(range(len(TSPC.clock_slews)), range(len(TSPC.loads))):
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            found[f"{name}_{i}_{c}"] = 1e-10
        supply = pin = 0.0
        for event in flop.delay_events():
            found[f"vpwr_{event.name}_{i}_{c}"] = supply
            found[f"vclk_{event.name}_{i}_{c}"] = found[f"vd_{event.name}_{i}_{c}"] = pin
            supply -= energy_fj(event.name, c) * 1e-15 / vdd
            pin += 2e-15 * vdd
        found[f"vpwr_end_{i}_{c}"], found[f"vclk_end_{i}_{c}"], found[f"vd_end_{i}_{c}"] = supply, pin, pin
    return found


def event_energy(name, copy):
    """Unequal figures for every event, fJ; the edges that raise Q also charge the copy's load, C V2."""
    number = int(name[3:]) if name.startswith("clk") else 20 + flop.D_RISES.index(name) if name in flop.D_RISES else 30 + flop.D_FALLS.index(name)
    load = TSPC.loads[copy] * 1e3 * 1.8 ** 2 if name in (flop.Q_RISE, "clk14") else 0.0
    return 1.0 + 0.37 * number + load


def test_energy_tables_follow_the_kit_convention():
    results = flop.delay_results(delay_values(event_energy), TT, TSPC, 0.0)
    energy = results["energy"]

    def fj(name, copy=0):
        return event_energy(name, copy) / 1e3    # pJ

    quiet = (fj("clk4") + fj("clk10")) / 2
    assert energy["CLK"]["rise"][0] == pytest.approx(quiet)
    assert energy["CLK"]["fall"][0] == pytest.approx((fj("clk3") + fj("clk9")) / 2)
    for copy, load in enumerate(TSPC.loads):
        half = 0.5 * load * 1.8 ** 2
        assert energy["Q"]["rise"][0][copy] == pytest.approx(fj("clk6", copy) - quiet - half)
        assert energy["Q"]["fall"][0][copy] == pytest.approx(fj("clk12") - quiet - half)
    assert energy["D"]["CLK"]["rise"][0] == pytest.approx(fj("d_rise_high") + fj("clk5") - fj("clk3"))
    assert energy["D"]["CLK"]["fall"][0] == pytest.approx(fj("d_fall_high") + fj("clk11") - fj("clk9"))
    assert energy["D"]["!CLK"]["rise"][0] == pytest.approx(fj("d_rise_low") + fj("clk14") - fj("clk6"))
    assert energy["D"]["!CLK"]["fall"][0] == pytest.approx(fj("d_fall_low") + fj("clk16") - fj("clk12"))


def test_pin_tables_add_up_to_the_energy_bench_cycles():
    # At data activity 1 with D moving while CLK is high, each cycle is a rise that moves Q, a change of D and the
    # fall after it. A power tool adds both CLK tables, one D table (CLK high), one Q table and the load's C V2 / 2.
    results = flop.delay_results(delay_values(event_energy), TT, TSPC, 0.0)
    energy, half = results["energy"], 0.5 * TSPC.loads[0] * 1.8 ** 2
    tables = (energy["CLK"]["rise"][0] + energy["CLK"]["fall"][0] + half
              + (energy["D"]["CLK"]["rise"][0] + energy["D"]["CLK"]["fall"][0]) / 2
              + (energy["Q"]["rise"][0][0] + energy["Q"]["fall"][0][0]) / 2)
    events = sum(event_energy(name, 0) for name in ("clk6", "d_fall_high", "clk11", "clk12", "d_rise_high", "clk5")) / 2
    assert tables * 1e3 == pytest.approx(events)
    steady = (energy["CLK"]["rise"][0] + energy["CLK"]["fall"][0]) * 1e3
    assert steady == pytest.approx(sum(event_energy(name, 0) for name in ("clk3", "clk4", "clk9", "clk10")) / 2)


def test_window_charge_of_a_steady_current(tmp_path):
    # 2 uA into VPWR0 for the whole run, read back through the deck's own lines at the second CLK slew
    slew, stop = TSPC.clock_slews[1], flop.delay_stop()
    windows = flop.windows(flop.delay_events(), slew, stop)
    lines, names = flop.running_charge("vpwr", 0, "1_0", windows)
    deck = ["steady current", "VPWR0 supply 0 0", "ISUPPLY 0 supply 2u", ".control", f"tran 10p {stop}n", *lines,
            flop.BEGIN_RESULTS, *(f"print {name}" for name in names), flop.END_RESULTS, flop.END, ".endc", ".end", ""]
    found = ngspice.values(ngspice.run(tmp_path, "\n".join(deck)))
    for event in ("clk0", "d_rise_high", "clk16"):
        start, end = windows[event]
        assert flop.charge(found, "vpwr", 1, 0, event) == pytest.approx(2e-6 * (end - start) * 1e-9, rel=1e-6)


def test_window_whose_start_was_not_found_fails():
    found = delay_values(event_energy)
    found["vpwr_clk4_0_2"] = flop.SENTINEL
    with pytest.raises(ngspice.SimulationError, match="vpwr_clk4_0_2 found nothing"):
        flop.delay_results(found, TT, TSPC, 0.0)


# TIME STEP OF THE DELAY DECK

def delay_deck_lines(start):
    deck = flop.delay_deck(TT, "cell.spice", TSPC, "* header\n")
    return [line for line in deck.splitlines() if line.startswith(start)]


def test_every_delay_run_bounds_its_step():
    runs = delay_deck_lines("tran ")
    assert len(runs) == len(TSPC.clock_slews)
    assert set(runs) == {f"tran {flop.STEP}p {flop.delay_stop()}n 0 {flop.MAX_STEP}p"}
    assert delay_deck_lines(".option") == [f".option klu {flop.TOLERANCES}"]


def rc_crossing(level, ramp=10e-12, tau=50e-12, vdd=1.8):
    """When an RC of time constant tau, driven by a ramp to vdd from t = 0, crosses level (V)."""
    def volts(t):
        if t <= ramp:
            return vdd / ramp * (t - tau * (1 - math.exp(-t / tau)))
        return vdd - vdd / ramp * tau * (math.exp(ramp / tau) - 1) * math.exp(-t / tau)
    low, high = 0.0, 1e-9
    for _ in range(100):
        low, high = ((low + high) / 2, high) if volts((low + high) / 2) < level else (low, (low + high) / 2)
    return low


@pytest.mark.parametrize("tolerances, accurate", [(True, True), (False, False)])
def test_delay_deck_step_follows_a_fast_edge(tmp_path, tolerances, accurate):
    # A stand-in for Q (50 kohm into 1 fF) behind a 10 ps ramp at 1 ns, run with the deck's own tran line. Without
    # the deck's tolerances the step grows through the edge and the slew is ps out.
    option = delay_deck_lines(".option")[0] if tolerances else ".option klu"
    run = delay_deck_lines("tran ")[0].split()
    run[2] = "10n"
    deck = ["rc stand-in", "VIN in 0 PWL(0 0 1n 0 1.01n 1.8)", "RQ in q 50k", "CQ q 0 1f", option, ".control",
            " ".join(run), "meas tran mid when v(q)=0.9 rise=1", "meas tran low when v(q)=0.36 rise=1",
            "meas tran high when v(q)=1.44 rise=1", "let points = length(time)", "let slew = high - low",
            flop.BEGIN_RESULTS, "print mid slew points", flop.END_RESULTS, flop.END, ".endc", ".end", ""]
    found = ngspice.values(ngspice.run(tmp_path, "\n".join(deck)))
    mid_error = found["mid"] - 1e-9 - rc_crossing(0.9)
    slew_error = found["slew"] - (rc_crossing(1.44) - rc_crossing(0.36))
    if accurate:
        assert abs(mid_error) < 0.2e-12 and abs(slew_error) < 0.5e-12
        assert found["points"] < 10e-9 / 5e-12 / 10    # a tenth of what a fixed 5 ps step takes
    else:
        assert abs(slew_error) > 2e-12


def test_delay_deck_events_keep_their_order():
    times = {event.name: event.time for event in flop.delay_events()}
    assert times["clk4"] < times["d_rise_high"] < times["clk5"]
    assert times["clk10"] < times["d_fall_high"] < times["clk11"]
    assert times["clk13"] < times["d_rise_low"] < times["clk14"]
    assert times["clk15"] < times["d_fall_low"] < times["clk16"]
    assert max(times.values()) < flop.delay_stop()


# LEAKAGE

def leakage_values(vdd=1.8):
    found = {}
    for number, state in enumerate(flop.states()):
        for copy in ("free", "held"):
            found[f"output_{copy}{number}"] = state[2] * vdd
            found[f"leakage_{copy}{number}"] = 2e-12 if copy == "free" else 1e-12
        for node, level in TSPC.floating(*state).items():
            found[f"node_{node}_free{number}"] = level * vdd
    return found


def test_free_operating_point_is_taken_where_it_keeps_the_state():
    entries = flop.leakage_results(leakage_values(), TT, TSPC)
    assert [entry["value"] for entry in entries] == [pytest.approx(0.002)] * 8


@pytest.mark.parametrize("off, copy", [(0.099, "free"), (0.101, "held")])
def test_output_just_inside_and_outside_ten_percent(off, copy):
    found = leakage_values()
    found["output_free3"] = 1.8 * (1 - off)     # state !CLK&D&Q
    value = flop.leakage_results(found, TT, TSPC)[3]["value"]
    assert value == pytest.approx(0.002 if copy == "free" else 0.001)


def test_floating_node_past_half_supply_takes_the_held_copy():
    found = leakage_values()
    found["node_qn_free1"] = 0.91     # state !CLK&!D&Q holds qn at 0
    assert flop.leakage_results(found, TT, TSPC)[1]["value"] == pytest.approx(0.001)


def test_energy_windows_take_out_the_running_leakage():
    assert flop.running_leakage(leakage_values()) == pytest.approx(0.001)


def test_lost_held_state_fails():
    found = leakage_values()
    found["output_held0"] = 1.0
    with pytest.raises(ngspice.SimulationError, match="Q is 1 V"):
        flop.leakage_results(found, TT, TSPC)


def test_floating_nodes_of_the_tspc_flop():
    expected = {(0, 0, 0): {"qn": 1}, (0, 1, 1): {"qn": 0}, (1, 0, 0): {"x": 1}, (1, 0, 1): {"x": 0, "y": 1},
                (1, 1, 0): {"y": 0}, (1, 1, 1): {"y": 1}}
    for state, nodes in expected.items():
        assert TSPC.floating(*state) == nodes
    assert [flop.when(*state) for state in itertools.islice(flop.states(), 2)] == ["!CLK&!D&!Q", "!CLK&!D&Q"]


# LEAKAGE OF STATIC CELLS

STATIC_FLOP = CASES / "static_flop.spice"
DFXTP = Path(__file__).resolve().parent.parent / "build" / "extracted" / "sky130_fd_sc_hd__dfxtp_1.spice"


def static_storage(clock, data, output):
    """The latch loop of tests/cases/static_flop.spice that holds the state: the slave's while CLK is low."""
    if not clock:
        return {"s": output, "sb": 1 - output}
    return {"mb": output, "m": 1 - output}


def leakage_run(folder, netlist, setup):
    deck = flop.leakage_deck(TT, netlist, setup, ngspice.header(TT, netlist))
    return flop.leakage_results(ngspice.values(ngspice.run(folder, deck)), TT, setup)


def test_static_flop_keeps_every_state_with_its_storage_nodes_named(tmp_path):
    entries = leakage_run(tmp_path, STATIC_FLOP, cells.Flop(storage=static_storage))
    assert [entry["when"] for entry in entries] == [flop.when(*state) for state in flop.states()]
    assert all(0 < entry["value"] < 1.0 for entry in entries)     # nW


def test_static_flop_without_storage_nodes_loses_a_state(tmp_path):
    # Copies that differ only in Q solve to the same point, so one of each pair must fail
    with pytest.raises(ngspice.SimulationError, match=r"Q is .* V at the operating point"):
        leakage_run(tmp_path, STATIC_FLOP, cells.Flop())


def test_static_flop_with_inverted_storage_levels_fails(tmp_path):
    def inverted(clock, data, output):
        return {node: 1 - level for node, level in static_storage(clock, data, output).items()}
    with pytest.raises(ngspice.SimulationError, match="state !CLK&!D&!Q: Q is 1.8 V"):
        leakage_run(tmp_path, STATIC_FLOP, cells.Flop(storage=inverted))


def test_driven_node_named_at_the_wrong_level_fails(tmp_path):
    # While CLK is low the open master gate drives m to !D, whatever the nodeset says
    def wrong(clock, data, output):
        return static_storage(clock, data, output) | ({"m": data} if not clock else {})
    with pytest.raises(ngspice.SimulationError, match="state !CLK&!D&!Q: the storage node m of the free copy settled"):
        leakage_run(tmp_path, STATIC_FLOP, cells.Flop(storage=wrong))


def test_kit_flip_flop_keeps_every_state(tmp_path):
    if not DFXTP.is_file():
        pytest.fail(f"no {DFXTP}; make extract writes it")
    entries = leakage_run(tmp_path, DFXTP, cells.cell("sky130_fd_sc_hd__dfxtp_1"))
    assert len(entries) == 8 and all(0 < entry["value"] < 1.0 for entry in entries)


def test_node_named_floating_and_storage_is_refused():
    setup = cells.Flop(floating=TSPC.floating, storage=lambda clock, data, output: {"qn": 1})
    with pytest.raises(ngspice.SimulationError, match="qn named both floating and storage"):
        flop.leakage_deck(TT, STATIC_FLOP, setup, "")


def test_storage_node_just_either_side_of_half_supply():
    setup = cells.Flop(storage=static_storage)
    found = {}
    for number, state in enumerate(flop.states()):
        for copy in ("free", "held"):
            found[f"output_{copy}{number}"] = state[2] * 1.8
            found[f"leakage_{copy}{number}"] = 1e-12
            for node, level in static_storage(*state).items():
                found[f"node_{node}_{copy}{number}"] = level * 1.8
    found["node_s_held1"] = 0.901      # state !CLK&!D&Q holds s at 1
    assert len(flop.leakage_results(found, TT, setup)) == 8
    found["node_s_held1"] = 0.899
    with pytest.raises(ngspice.SimulationError, match="storage node s of the held copy settled at 0.899 V"):
        flop.leakage_results(found, TT, setup)


def test_dfxtp_storage_nodes_are_the_latch_that_holds():
    storage = cells.cell("sky130_fd_sc_hd__dfxtp_1").storage
    assert storage(0, 1, 0) == {"a_891_413": 0, "a_1059_315": 1}
    assert storage(1, 0, 1) == {"a_634_159": 1, "a_466_413": 0}


def test_unknown_cell_and_corner_are_refused():
    with pytest.raises(KeyError, match="nokit_dff_1"):
        cells.cell("nokit_dff_1")
    with pytest.raises(KeyError, match="xx_000C_0v00"):
        corners.corner("xx_000C_0v00")
