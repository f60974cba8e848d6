import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from aglet import liberty, verilog
from aglet.liberty import Table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RESULTS = CASES / "results_tspcff_1_tt.json"   # synthetic, see its note
CELL = "aglet_tspcff_1"


@pytest.fixture
def library(tmp_path):
    """The tt Liberty written from the synthetic results."""
    out = tmp_path / "lib" / "aglet__tt_025C_1v80.lib"
    liberty.write([RESULTS], "tt_025C_1v80", out, ROOT / "lef")
    return out


def model_text(library):
    return verilog.model(CELL, verilog.timing(liberty.read(library), CELL), library.name)


def simulate(tmp_path, model_text, bench="tb_flop.v", flags=(), plusargs=()):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog is not on PATH")
    (tmp_path / "model.v").write_text(model_text)
    binary = tmp_path / "tb"
    compiled = subprocess.run(["iverilog", "-g2012", *flags, "-o", str(binary), str(CASES / bench),
                               str(tmp_path / "model.v")], capture_output=True, text=True, check=True)
    # Icarus parses timing checks and does not run them, and says so once for each.
    other = [line for line in compiled.stderr.splitlines() if "Timing checks are not supported" not in line]
    assert not other, compiled.stderr
    return subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True, check=True).stdout


def specify(text):
    """Values of the specify block by name."""
    found = {}
    path = re.findall(r"\(posedge CLK => \(Q \+: D\)\) = \((\S+), (\S+)\);", text)
    assert len(path) == 1
    found["rise"], found["fall"] = map(float, path[0])
    for edge, setup, hold in re.findall(r"\$setuphold\(posedge CLK, (\w+) D, (\S+), (\S+), notifier\);", text):
        found[f"setup_{edge}"], found[f"hold_{edge}"] = float(setup), float(hold)
    for edge, width in re.findall(r"\$width\((\w+) CLK, (\S+), 0, notifier\);", text):
        found[f"width_{edge}"] = float(width)
    assert len(found) == 8, text
    return found


# FUNCTION

def test_model_captures_on_the_rising_edge(tmp_path, library):
    text = model_text(library).replace(f"module {CELL}", "module DUT")
    assert "PASS" in simulate(tmp_path, text)


def test_model_with_specify_captures_on_the_rising_edge(tmp_path, library):
    text = model_text(library).replace(f"module {CELL}", "module DUT")
    assert "PASS" in simulate(tmp_path, text, flags=["-gspecify"])


def test_falling_edge_model_is_caught(tmp_path, library):
    text = model_text(library).replace(f"module {CELL}", "module DUT").replace("posedge", "negedge")
    assert "FAIL" in simulate(tmp_path, text)


def test_yosys_synthesizes_the_model(tmp_path, library):
    if not shutil.which("yosys"):
        pytest.fail("yosys is not on PATH")
    (tmp_path / "model.v").write_text(model_text(library))
    for define in ([], ["-DUSE_POWER_PINS"]):
        done = subprocess.run(["yosys", "-p", f"read_verilog {' '.join(define)} model.v; synth -top {CELL}; stat"],
                              cwd=tmp_path, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout[-2000:] + done.stderr
        assert not re.search(r"warning|error", done.stdout + done.stderr, re.I), done.stdout[-2000:]
        assert re.search(r"^\s+1\s+\$_DFF_P_$", done.stdout, re.M), done.stdout[-2000:]


# SPECIFY

def test_specify_values_are_the_chosen_table_entries(library):
    data = json.loads(RESULTS.read_text())
    found = specify(model_text(library))
    assert found["rise"] == data["delay"]["cell_rise"][1][1]
    assert found["fall"] == data["delay"]["cell_fall"][1][1]
    assert found["setup_posedge"] == data["setup"]["rise"][0][2]   # the largest of setup.rise
    assert found["hold_posedge"] == data["hold"]["rise"][2][0]     # the largest, and negative
    assert found["setup_negedge"] == data["setup"]["fall"][0][2]
    assert found["hold_negedge"] == data["hold"]["fall"][2][0]
    assert found["width_posedge"] == data["min_pulse_width"]["high"][2]
    assert found["width_negedge"] == data["min_pulse_width"]["low"][2]


def test_specify_values_lie_within_their_tables(library):
    data = json.loads(RESULTS.read_text())
    found = specify(model_text(library))
    tables = {"rise": data["delay"]["cell_rise"], "fall": data["delay"]["cell_fall"],
              "setup_posedge": data["setup"]["rise"], "hold_posedge": data["hold"]["rise"],
              "setup_negedge": data["setup"]["fall"], "hold_negedge": data["hold"]["fall"],
              "width_posedge": [data["min_pulse_width"]["high"]], "width_negedge": [data["min_pulse_width"]["low"]]}
    for name, table in tables.items():
        entries = [value for row in table for value in row]
        assert min(entries) <= found[name] <= max(entries), name


def test_largest_takes_the_greatest_entry_in_either_order():
    assert verilog.largest(Table("t", [[1, 2], [1, 2]], [[0.1, 0.3], [0.2, 0.0]])) == 0.3
    assert verilog.largest(Table("t", [[1, 2], [1, 2]], [[0.3, 0.1], [0.0, 0.2]])) == 0.3
    assert verilog.largest(Table("t", [[1, 2], [1, 2]], [[-0.5, -0.2], [-0.3, -0.4]])) == -0.2
    assert verilog.largest(Table("t", [[1, 2, 3]], [0.2, 0.5, 0.4])) == 0.5


def test_path_delays_reach_icarus(tmp_path, library):
    found = specify(model_text(library))
    text = model_text(library).replace(f"module {CELL}", "module DUT")
    output = simulate(tmp_path, text, "tb_flop_delay.v", ["-gspecify"], [f"+rise={found['rise']}",
                                                                       f"+fall={found['fall']}"])
    assert "PASS" in output, output


def test_exchanged_path_delays_are_caught(tmp_path, library):
    found = specify(model_text(library))
    text = model_text(library).replace(f"module {CELL}", "module DUT")
    output = simulate(tmp_path, text, "tb_flop_delay.v", ["-gspecify"], [f"+rise={found['fall']}",
                                                                       f"+fall={found['rise']}"])
    assert "FAIL" in output, output


# COMMAND LINE

def test_main_writes_the_model(tmp_path, library):
    assert verilog.main(["--out", str(tmp_path / "out"), "--lib", str(library), CELL]) == 0
    text = (tmp_path / "out" / f"{CELL}.v").read_text()
    assert text.splitlines()[0] == ("// Generated by aglet/verilog.py from aglet__tt_025C_1v80.lib;"
                                    " edit the generator, not this file.")
    assert "`ifdef USE_POWER_PINS" in text and "`celldefine" in text and "`timescale 1ns / 1ps" in text
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == [f"{CELL}.v"]


def test_unknown_cell_is_refused():
    assert verilog.main(["nokit_dff_1", "--out", "/dev/null/none"]) == 1


def refused(tmp_path, capsys, library, message):
    out = tmp_path / "out"
    assert verilog.main(["--out", str(out), "--lib", str(library), CELL]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_missing_library_fails(tmp_path, capsys):
    refused(tmp_path, capsys, tmp_path / "none.lib", "none.lib: cannot read")


def test_garbled_library_fails(tmp_path, capsys, library):
    library.write_text(library.read_text()[:5000])
    refused(tmp_path, capsys, library, "ends inside a statement")


def test_cell_absent_from_library_fails(tmp_path, capsys, library):
    library.write_text(library.read_text().replace(f'cell ("{CELL}")', 'cell ("aglet_other_1")'))
    refused(tmp_path, capsys, library, f"no cell {CELL}")


def test_missing_setup_table_fails(tmp_path, capsys, library):
    library.write_text(library.read_text().replace('"setup_rising"', '"setup_falling"'))
    refused(tmp_path, capsys, library, "no rise_constraint table in the setup_rising group of pin D")


def test_delay_table_of_one_slew_fails(tmp_path, capsys, library):
    text = library.read_text()
    table = re.search(r'cell_rise \("delay_5x5"\) \{.*?\n\s*\}', text, re.S).group()
    short = ('cell_rise ("delay_5x5") {\n    index_1("0.01");\n    index_2("0.0005, 0.002, 0.005, 0.012, 0.03");\n'
             '    values("0.1857, 0.1935, 0.2091, 0.2455, 0.3391");\n}')
    library.write_text(text.replace(table, short))
    refused(tmp_path, capsys, library, "cell_rise has no entry at index 1, 1")


def test_exchanged_template_axes_fail(tmp_path, capsys, library):
    text = library.read_text().replace(
        'variable_1 : "input_net_transition";\n        variable_2 : "total_output_net_capacitance";',
        'variable_1 : "total_output_net_capacitance";\n        variable_2 : "input_net_transition";')
    assert text != library.read_text()
    library.write_text(text)
    refused(tmp_path, capsys, library, "expected ('input_net_transition', 'total_output_net_capacitance')")
