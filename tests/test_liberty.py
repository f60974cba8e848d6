import copy
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from aglet import liberty
from aglet.liberty import LibertyError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RESULTS = CASES / "results_tspcff_1_tt.json"   # synthetic, see its note
CORNER = "tt_025C_1v80"
CELL = "aglet_tspcff_1"


def fixture():
    return json.loads(RESULTS.read_text())


def build(folder, *results, corner=CORNER, lef=ROOT / "lef"):
    """Write results to folder and run the writer on them: (exit code, Liberty path)."""
    paths = []
    for i, data in enumerate(results):
        path = folder / f"results_{i}.json"
        path.write_text(data if isinstance(data, str) else json.dumps(data))
        paths.append(str(path))
    out = folder / "lib" / f"aglet__{corner}.lib"
    return liberty.main(["--corner", corner, "--out", str(out), "--lef", str(lef), *paths]), out


@pytest.fixture
def written(tmp_path):
    code, out = build(tmp_path, fixture())
    assert code == 0
    return out


def sta(folder, script):
    """OpenSTA on a Tcl script: (exit code, output, lines that warn or fail)."""
    if not shutil.which("sta"):
        pytest.fail("sta is not on PATH")
    (folder / "script.tcl").write_text(script)
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "script.tcl"], cwd=folder,
                          capture_output=True, text=True)
    output = done.stdout + done.stderr
    return done.returncode, output, [line for line in output.splitlines() if re.search(r"warning|error", line, re.I)]


def yosys(folder, command):
    if not shutil.which("yosys"):
        pytest.fail("yosys is not on PATH")
    done = subprocess.run(["yosys", "-p", command], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    return done.returncode, output, [line for line in output.splitlines() if re.search(r"warning|error", line, re.I)]


# TOOLS READ IT

def test_opensta_reads_the_library_cleanly(written):
    code, output, complaints = sta(written.parent, f"read_liberty {written.name}\n"
                                   f'puts "area [get_property [get_lib_cells aglet__{CORNER}/{CELL}] area]"\n')
    assert code == 0 and not complaints, output
    assert "area 15.0144" in output


def test_opensta_warning_is_caught(written):
    text = written.read_text().replace('cell_fall ("delay_5x5")', 'cell_fall ("delay_9x9")')
    (written.parent / "bad.lib").write_text(text)
    _, output, complaints = sta(written.parent, "read_liberty bad.lib\n")
    assert complaints, output


def test_yosys_reads_the_library(written):
    code, output, complaints = yosys(written.parent, f"read_liberty -lib {written.name}")
    assert code == 0 and not complaints, output
    assert "Imported 1 cell types" in output


def test_opensta_times_the_fixture_entries(written):
    """CLK slew 0.01 ns, D slew 1.0 ns and 2 fF on Q are grid points, so every figure is one table entry."""
    (written.parent / "top.v").write_text(
        f"module top (input clk, input d, output q);\n  {CELL} flop (.CLK(clk), .D(d), .Q(q));\nendmodule\n")
    script = f"""read_liberty {written.name}
read_verilog top.v
link_design top
create_clock -name clk -period 10 [get_ports clk]
set_clock_transition 0.01 [get_clocks clk]
set_input_transition 1.0 [get_ports d]
set_load 0.002 [get_ports q]
set_input_delay 0 -clock clk [get_ports d]
set_output_delay 0 -clock clk [get_ports q]
foreach {{name edge delay}} {{q_rise rise max q_fall fall max}} {{
    puts "$name [get_property [find_timing_paths -${{edge}}_to [get_ports q] -path_delay $delay] slack]"
}}
foreach {{name edge delay}} {{setup_rise rise max setup_fall fall max hold_rise rise min hold_fall fall min}} {{
    puts "$name [get_property [find_timing_paths -${{edge}}_to [get_pins flop/D] -path_delay $delay] slack]"
}}
"""
    code, output, complaints = sta(written.parent, script)
    assert code == 0 and not complaints, output
    slack = {name: float(value) for name, value in re.findall(r"^(\w+) (-?[\d.]+)$", output, re.M)}
    assert len(slack) == 6, output
    data = fixture()
    assert 10 - slack["q_rise"] == pytest.approx(data["delay"]["cell_rise"][0][1], abs=1e-6)
    assert 10 - slack["q_fall"] == pytest.approx(data["delay"]["cell_fall"][0][1], abs=1e-6)
    assert 10 - slack["setup_rise"] == pytest.approx(data["setup"]["rise"][0][2], abs=1e-6)
    assert 10 - slack["setup_fall"] == pytest.approx(data["setup"]["fall"][0][2], abs=1e-6)
    assert -slack["hold_rise"] == pytest.approx(data["hold"]["rise"][0][2], abs=1e-6)
    assert -slack["hold_fall"] == pytest.approx(data["hold"]["fall"][0][2], abs=1e-6)


# ROUND TRIP

def expected_tables(data):
    index = data["index"]
    delay = [index["clock_slew"], index["load"]]
    constraint = [index["constraint_slew"], index["constraint_slew"]]
    found = {}
    for edge in ("rise", "fall"):
        found["Q", "rising_edge", f"cell_{edge}"] = (delay, data["delay"][f"cell_{edge}"])
        found["Q", "rising_edge", f"{edge}_transition"] = (delay, data["delay"][f"{edge}_transition"])
        found["D", "setup_rising", f"{edge}_constraint"] = (constraint, data["setup"][edge])
        found["D", "hold_rising", f"{edge}_constraint"] = (constraint, data["hold"][edge])
        found["CLK", "internal_power", f"{edge}_power"] = ([index["clock_slew"]], data["energy"]["CLK"][edge])
        for level in ("!CLK", "CLK"):
            found["D", f"internal_power when {level}", f"{edge}_power"] = (
                [index["clock_slew"]], data["energy"]["D"][level][edge])
        found["Q", "internal_power", f"{edge}_power"] = (delay, data["energy"]["Q"][edge])
    found["CLK", "min_pulse_width", "rise_constraint"] = ([index["constraint_slew"]], data["min_pulse_width"]["high"])
    found["CLK", "min_pulse_width", "fall_constraint"] = ([index["constraint_slew"]], data["min_pulse_width"]["low"])
    return found


def test_round_trip_gives_back_every_table(written):
    library = liberty.read(written)
    tables = liberty.tables(liberty.cell_of(library, CELL))
    expected = expected_tables(fixture())
    assert set(tables) == set(expected)
    for key, (index, values) in expected.items():
        assert tables[key].index == index, key
        assert tables[key].values == values, key


def test_template_variables_name_the_axes(written):
    library = liberty.read(written)
    tables = liberty.tables(liberty.cell_of(library, CELL))
    assert liberty.variables(library, tables["Q", "rising_edge", "cell_rise"]) == (
        "input_net_transition", "total_output_net_capacitance")
    assert liberty.variables(library, tables["D", "setup_rising", "rise_constraint"]) == (
        "related_pin_transition", "constrained_pin_transition")
    assert liberty.variables(library, tables["CLK", "min_pulse_width", "fall_constraint"]) == (
        "related_pin_transition",)
    assert liberty.variables(library, tables["Q", "internal_power", "fall_power"]) == (
        "input_transition_time", "total_output_net_capacitance")


def test_fixture_shows_exchanged_axes_and_edges():
    """The round trip can only see an exchange that changes the numbers."""
    for key, (index, values) in expected_tables(fixture()).items():
        if len(index) == 2:
            transposed = [list(column) for column in zip(*values)]
            assert transposed != values, key
            assert index[0] != index[1] or key[1] in ("setup_rising", "hold_rising"), key
    for (pin, kind, table), (_, values) in expected_tables(fixture()).items():
        other = table.replace("rise", "fall") if "rise" in table else table.replace("fall", "rise")
        assert expected_tables(fixture())[pin, kind, other][1] != values
    for edge in ("rise", "fall"):
        low, high = (expected_tables(fixture())["D", f"internal_power when {level}", f"{edge}_power"][1]
                     for level in ("!CLK", "CLK"))
        assert low != high


def test_d_energy_is_split_by_clock_level_and_clk_has_one_group(written):
    cell = liberty.cell_of(liberty.read(written), CELL)
    pins = {pin.args[0]: pin for pin in cell.each("pin")}
    assert [group.attributes.get("when") for group in pins["D"].each("internal_power")] == ["!CLK", "CLK"]
    assert [group.attributes.get("when") for group in pins["CLK"].each("internal_power")] == [None]
    assert [group.attributes["related_pin"] for group in pins["Q"].each("internal_power")] == ["CLK"]


# ATTRIBUTES

def test_library_header(written):
    text = written.read_text()
    assert text.startswith("/* Generated by aglet/liberty.py from characterisation results")
    assert text.splitlines()[0].endswith("*/")
    library = liberty.read(written)
    assert library.args == [f"aglet__{CORNER}"]
    units = {"delay_model": "table_lookup", "time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW",
             "current_unit": "1mA", "pulling_resistance_unit": "1kohm", "default_operating_conditions": CORNER}
    for name, value in units.items():
        assert library.value(name) == value, name
    assert library.value("capacitive_load_unit") == [["1.0", "pf"]]
    for edge in ("rise", "fall"):
        assert library.number(f"input_threshold_pct_{edge}") == 50
        assert library.number(f"output_threshold_pct_{edge}") == 50
        assert library.number(f"slew_lower_threshold_pct_{edge}") == 20
        assert library.number(f"slew_upper_threshold_pct_{edge}") == 80
    assert library.number("slew_derate_from_library") == 1
    assert (library.number("nom_voltage"), library.number("nom_temperature")) == (1.8, 25)
    conditions = library.one("operating_conditions", CORNER)
    assert (conditions.number("voltage"), conditions.number("temperature")) == (1.8, 25)
    assert library.value("voltage_map") == [["VGND", "0.0"], ["VNB", "0.0"], ["VPB", "1.8"], ["VPWR", "1.8"]]
    assert "normalized_driver_waveform" not in text and "wire_load" not in text and "define" not in text


def test_cell_attributes(written):
    data = fixture()
    cell = liberty.cell_of(liberty.read(written), CELL)
    assert cell.number("area") == pytest.approx(2.76 * 5.44, abs=1e-9)
    leakage = {group.value("when"): group.number("value") for group in cell.each("leakage_power")}
    assert leakage == {entry["when"]: entry["value"] for entry in data["leakage"]}
    assert cell.number("cell_leakage_power") == pytest.approx(sum(leakage.values()) / 8, abs=1e-12)
    flop = cell.one("ff")
    assert flop.args == ["IQ", "IQ_N"] and flop.value("clocked_on") == "CLK" and flop.value("next_state") == "D"
    supplies = {group.args[0]: group.value("pg_type") for group in cell.each("pg_pin")}
    assert supplies == {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}

    pins = {group.args[0]: group for group in cell.each("pin")}
    assert sorted(pins) == ["CLK", "D", "Q"]
    for name in ("CLK", "D"):
        pin, capacitance = pins[name], data["capacitance"][name]
        assert pin.value("direction") == "input"
        assert pin.number("rise_capacitance") == capacitance["rise"]
        assert pin.number("fall_capacitance") == capacitance["fall"]
        assert pin.number("capacitance") == pytest.approx((capacitance["rise"] + capacitance["fall"]) / 2)
        assert pin.number("max_transition") == data["max_transition"][name]
    assert pins["CLK"].value("clock") == "true" and pins["D"].value("clock") == "false"
    q = pins["Q"]
    assert q.value("direction") == "output" and q.value("function") == "IQ"
    assert q.number("max_capacitance") == data["max_capacitance"]["Q"]
    assert q.number("max_transition") == data["max_transition"]["Q"]
    arc = q.one("timing")
    assert (arc.value("related_pin"), arc.value("timing_sense"), arc.value("timing_type")) == (
        "CLK", "non_unate", "rising_edge")
    assert q.one("internal_power").value("related_pin") == "CLK"
    for pin in pins.values():
        assert pin.value("related_power_pin") == "VPWR" and pin.value("related_ground_pin") == "VGND"


def test_area_comes_from_the_lef(tmp_path):
    lef = tmp_path / "lef"
    lef.mkdir()
    text = (ROOT / "lef" / f"{CELL}.lef").read_text().replace("SIZE 2.760 BY 5.440", "SIZE 3.220 BY 5.440")
    (lef / f"{CELL}.lef").write_text(text)
    code, out = build(tmp_path, fixture(), lef=lef)
    assert code == 0
    assert liberty.cell_of(liberty.read(out), CELL).number("area") == pytest.approx(3.22 * 5.44, abs=1e-9)


def test_cells_are_sorted_and_a_rebuild_is_identical(tmp_path):
    lef = tmp_path / "lef"
    lef.mkdir()
    for name in (CELL, "aglet_other_1"):
        text = (ROOT / "lef" / f"{CELL}.lef").read_text().replace(CELL, name)
        (lef / f"{name}.lef").write_text(text)
    other = fixture()
    other["cell"] = "aglet_other_1"
    code, out = build(tmp_path, fixture(), other, lef=lef)
    assert code == 0
    first = out.read_bytes()
    assert [cell.args[0] for cell in liberty.read(out).each("cell")] == ["aglet_other_1", CELL]
    code, out = build(tmp_path, other, fixture(), lef=lef)
    assert code == 0 and out.read_bytes() == first
    assert sorted(path.name for path in out.parent.iterdir()) == [out.name]


def test_number_format():
    assert liberty.number(0.1 + 0.2) == "0.3"
    assert liberty.number(1e-5) == "0.00001"
    assert liberty.number(-0.0232) == "-0.0232"
    assert liberty.number(25) == "25.0"
    assert liberty.number(-0.0) == "0.0"
    assert liberty.number(1.23456789012345) == "1.23456789"
    assert liberty.number(2.76 * 5.44) == "15.0144"


# BAD RESULTS

def without(path):
    def change(data):
        *parents, last = path
        for key in parents:
            data = data[key]
        del data[last]
    return change


def setting(path, value):
    def change(data):
        *parents, last = path
        for key in parents:
            data = data[key]
        data[last] = value
    return change


BAD = {
    "missing table": (without(["delay", "cell_rise"]), "delay: missing cell_rise"),
    "setup one row short": (lambda d: d["setup"]["rise"].pop(), "setup.rise: expected 3 rows of 3, found 2 rows"),
    "setup one row over": (lambda d: d["setup"]["rise"].append([0.1, 0.2, 0.3]),
                           "setup.rise: expected 3 rows of 3, found 4 rows"),
    "delay row short": (lambda d: d["delay"]["cell_fall"][2].pop(), "delay.cell_fall[2]: expected 5 numbers"),
    "delay row over": (lambda d: d["delay"]["cell_fall"][2].append(0.3), "delay.cell_fall[2]: expected 5 numbers"),
    "pulse width short": (lambda d: d["min_pulse_width"]["low"].pop(), "min_pulse_width.low: expected a list of 3"),
    "NaN": (setting(["hold", "fall", 1, 1], float("nan")), "NaN is not a number"),
    "infinity": (setting(["energy", "Q", "rise", 0, 0], float("inf")), "Infinity is not a number"),
    "text for a number": (setting(["delay", "rise_transition", 0, 0], "0.026"), "'0.026' is not a number"),
    "true for a number": (setting(["capacitance", "D", "rise"], True), "True is not a number"),
    "zero delay": (setting(["delay", "cell_rise", 4, 4], 0.0), "delay.cell_rise[4][4]: 0.0 must be greater than 0"),
    "negative leakage": (setting(["leakage", 3, "value"], -0.0001), "leakage[3].value: -0.0001 must not be negative"),
    "D energy with one level": (without(["energy", "D", "CLK"]), "energy.D: missing CLK"),
    "D energy by edge alone": (setting(["energy", "D"], {"rise": [0.001] * 5, "fall": [0.001] * 5}),
                               "energy.D: missing !CLK, CLK"),
    "D energy level short": (lambda d: d["energy"]["D"]["!CLK"]["fall"].pop(),
                             "energy.D.!CLK.fall: expected a list of 5"),
    "unknown corner field": (setting(["corner", "res"], "high"), "corner: unknown field res"),
    "unknown top field": (setting(["delays"], {}), "top level: unknown field delays"),
    "corner name and vdd disagree": (setting(["corner", "vdd"], 1.6), "disagree with the name tt_025C_1v80"),
    "corner name and process disagree": (setting(["corner", "process"], "ss"), "disagree with the name"),
    "unknown process": (setting(["corner", "process"], "nokit"), "'nokit' is not one of"),
    "index not rising": (setting(["index", "load", 2], 0.002), "index.load: index points must rise strictly"),
    "leakage state missing": (lambda d: d["leakage"].pop(), "leakage: expected 8 states, found 7"),
    "leakage state twice": (setting(["leakage", 1, "when"], "!Q&!D&!CLK"), "state '!Q&!D&!CLK' given twice"),
    "leakage state unreadable": (setting(["leakage", 1, "when"], "!CLK&!D&QN"), "cannot read '!CLK&!D&QN'"),
    "missing LEF": (setting(["cell"], "aglet_nolef_1"), "aglet_nolef_1: cannot read its LEF"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_results_fail_and_write_nothing(tmp_path, capsys, case):
    change, message = BAD[case]
    data = copy.deepcopy(fixture())
    change(data)
    code, out = build(tmp_path, data)
    assert code == 1
    assert message in capsys.readouterr().err
    assert not out.parent.exists() or not any(out.parent.iterdir())


def test_garbled_json_fails(tmp_path, capsys):
    code, out = build(tmp_path, RESULTS.read_text()[:-40])
    assert code == 1
    assert "not JSON" in capsys.readouterr().err
    assert not out.exists()


def test_other_corner_fails(tmp_path, capsys):
    code, out = build(tmp_path, fixture(), corner="ss_100C_1v60")
    assert code == 1
    assert "'tt_025C_1v80' is not the corner asked for, 'ss_100C_1v60'" in capsys.readouterr().err
    assert not out.exists()


def test_same_cell_twice_fails(tmp_path, capsys):
    code, out = build(tmp_path, fixture(), fixture())
    assert code == 1
    assert f"{CELL} is also in" in capsys.readouterr().err
    assert not out.exists()


def test_bad_results_leave_an_earlier_library_alone(tmp_path):
    code, out = build(tmp_path, fixture())
    before = out.read_bytes()
    data = fixture()
    del data["hold"]
    code, _ = build(tmp_path, data)
    assert code == 1 and out.read_bytes() == before


# READER

def test_reader_refuses_unbalanced_groups(written):
    written.write_text(written.read_text().rsplit("}", 1)[0])
    with pytest.raises(LibertyError, match="ends inside a statement"):
        liberty.read(written)


def test_reader_refuses_a_table_that_does_not_fit_its_index(written):
    written.write_text(written.read_text().replace('"0.0638, 0.1247, 0.2717"', '"0.0638, 0.1247"'))
    cell = liberty.cell_of(liberty.read(written), CELL)
    with pytest.raises(LibertyError, match="values do not fit an index of 3 by 3"):
        liberty.tables(cell)


def test_reader_refuses_nan(written):
    written.write_text(written.read_text().replace('values("0.118, 0.204, 0.452")', 'values("0.118, nan, 0.452")'))
    cell = liberty.cell_of(liberty.read(written), CELL)
    with pytest.raises(LibertyError, match="'nan' is not a number"):
        liberty.tables(cell)


def test_reader_refuses_an_attribute_given_twice(written):
    written.write_text(written.read_text().replace("area : 15.0144;", "area : 15.0144;\n        area : 20.0192;"))
    with pytest.raises(LibertyError, match="area given twice in cell"):
        liberty.read(written)


def test_reader_refuses_a_missing_cell(written):
    with pytest.raises(LibertyError, match="no cell aglet_other_1"):
        liberty.cell_of(liberty.read(written), "aglet_other_1")


# ONE LEF FILE FOR EVERY CELL, AND THE LIBRARY'S NAME

def test_area_from_a_lef_file_holding_several_macros(tmp_path):
    own = (ROOT / "lef" / f"{CELL}.lef").read_text()
    other = "MACRO aglet_nokit_1\n  SIZE 9.2 BY 5.44 ;\nEND aglet_nokit_1\n"
    combined = tmp_path / "cells.lef"
    combined.write_text(other + own)
    out = tmp_path / "lib" / "reference__tt_025C_1v80.lib"
    code = liberty.main(["--corner", CORNER, "--out", str(out), "--lef", str(combined), "--prefix", "reference",
                         str(RESULTS)])
    assert code == 0
    library = liberty.read(out)
    assert library.args == ["reference__tt_025C_1v80"]
    assert liberty.cell_of(library, CELL).number("area") == pytest.approx(liberty.area_of(ROOT / "lef" / f"{CELL}.lef", CELL))
    assert liberty.cell_of(library, CELL).number("area") != pytest.approx(9.2 * 5.44)


def test_lef_file_without_the_cell_fails(tmp_path, capsys):
    combined = tmp_path / "cells.lef"
    combined.write_text("MACRO aglet_nokit_1\n  SIZE 9.2 BY 5.44 ;\nEND aglet_nokit_1\n")
    code = liberty.main(["--corner", CORNER, "--out", str(tmp_path / "out.lib"), "--lef", str(combined), str(RESULTS)])
    assert code == 1
    assert f"no MACRO {CELL}" in capsys.readouterr().err
    assert not (tmp_path / "out.lib").exists()


def test_size_of_a_site_and_a_macro():
    width, height = liberty.size_of(ROOT / "lef" / "aglet_site.lef", "aglet_dbl", "SITE")
    assert (float(width), float(height)) == (0.46, 5.44)
    with pytest.raises(liberty.LibertyError, match="no SITE aglet_dbl"):
        liberty.size_of(ROOT / "lef" / "aglet_tspcff_1.lef", "aglet_dbl", "SITE")
