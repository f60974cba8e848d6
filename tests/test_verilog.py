import shutil
import subprocess
from pathlib import Path

import pytest

from aglet import verilog

CASES = Path(__file__).parent / "cases"


def simulate(tmp_path, model_text):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog is not on PATH")
    (tmp_path / "model.v").write_text(model_text)
    binary = tmp_path / "tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                    str(CASES / "tb_flop.v"), str(tmp_path / "model.v")], check=True)
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True).stdout


def test_model_captures_on_the_rising_edge(tmp_path):
    text = verilog.model("aglet_tspcff_1").replace("module aglet_tspcff_1", "module DUT")
    assert "PASS" in simulate(tmp_path, text)


def test_falling_edge_model_is_caught(tmp_path):
    text = verilog.model("aglet_tspcff_1").replace("module aglet_tspcff_1", "module DUT").replace("posedge", "negedge")
    assert "FAIL" in simulate(tmp_path, text)


def test_unknown_cell_is_refused():
    assert verilog.main(["nokit_dff_1", "--out", "/dev/null/none"]) == 1
