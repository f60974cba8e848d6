import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "block"))

import model  # noqa: E402
import run_rtl  # noqa: E402


def flip_expected_bit(path, column):
    """Flips one expected bit (a column of the row text) in the first row where it is defined; returns the cycle."""
    lines = path.read_text().splitlines()
    column %= len(lines[-1])
    for number in range(3, len(lines)):
        if lines[number][column] in "01" and "x" not in lines[number]:
            bit = "1" if lines[number][column] == "0" else "0"
            lines[number] = lines[number][:column] + bit + lines[number][column + 1:]
            path.write_text("\n".join(lines) + "\n")
            return number - 3
    raise AssertionError("no row with that bit defined")


def test_rtl_run_agrees_with_the_model(tmp_path):
    summary = run_rtl.run(tmp_path)
    assert summary["mismatches"] == 0
    assert summary["frames"] >= 200
    assert summary["words"] > 150
    log = (tmp_path / "sim.log").read_text()
    assert "deser_tb: RTL" in log


def test_good_frame_then_flipped_data_bit(tmp_path):
    good = model.frame_bits(0x0103)
    bad = list(good)
    bad[5] ^= 1
    rows = [(0, 0, 0)] * 2 + [(1, int(i == 0), bit) for i, bit in enumerate(good)]
    rows += [(1, int(i == 0), bit) for i, bit in enumerate(bad)] + [(1, 0, 0)] * 3
    path = tmp_path / "vectors.txt"
    model.write_vectors(path, rows, 0, 2)
    summary = run_rtl.run(tmp_path, vectors=path)
    assert summary == {"cycles": len(rows), "frames": 2, "words": 2, "mismatches": 0}


@pytest.mark.parametrize("column, signal", [(-1, "word"), (12, "crc_ok"), (6, "shift_enable"),
                                            (8, "word_enable")])
def test_flipped_expected_bit_is_a_mismatch(tmp_path, column, signal):
    path = tmp_path / "vectors.txt"
    model.write_vectors(path, model.stream(5, frames=20).rows, 5, 20)
    cycle = flip_expected_bit(path, column)
    with pytest.raises(run_rtl.RunError, match="1 mismatches"):
        run_rtl.run(tmp_path, vectors=path)
    log = (tmp_path / "sim.log").read_text()
    assert re.search(rf"^deser_tb: cycle {cycle}: .*{signal}", log, re.M)
    assert run_rtl.main(["--out", str(tmp_path / "again"), "--vectors", str(path)]) == 1


def test_missing_summary_fails():
    with pytest.raises(run_rtl.RunError, match="0 summary lines"):
        run_rtl.judge("deser_tb: RTL, clock period 10.000 ns\n", {"cycles": 1, "frames": 0, "words": 0})


def test_two_summaries_fail():
    line = "deser_tb: cycles 5 frames 0 words 0 mismatches 0\n"
    with pytest.raises(run_rtl.RunError, match="2 summary lines"):
        run_rtl.judge(line + line, {"cycles": 5, "frames": 0, "words": 0})


@pytest.mark.parametrize("key", ["cycles", "frames", "words"])
@pytest.mark.parametrize("step", [-1, 1])
def test_count_off_by_one_fails(key, step):
    counts = {"cycles": 100, "frames": 4, "words": 3}
    summary = dict(counts)
    summary[key] += step
    line = "deser_tb: cycles {cycles} frames {frames} words {words} mismatches 0\n".format(**summary)
    with pytest.raises(run_rtl.RunError, match=f"counted {summary[key]} {key}"):
        run_rtl.judge(line, counts)


def test_sdf_error_line_fails():
    output = ("SDF ERROR: deser.sdf:9: Chosen value not defined.\n"
              "deser_tb: cycles 5 frames 0 words 0 mismatches 0\n")
    with pytest.raises(run_rtl.RunError, match="error lines"):
        run_rtl.judge(output, {"cycles": 5, "frames": 0, "words": 0})


def test_testbench_stops_on_a_garbled_row(tmp_path):
    path = tmp_path / "vectors.txt"
    model.write_vectors(path, model.stream(5, frames=10).rows, 5, 10)
    lines = path.read_text().splitlines()
    lines[20] = lines[20][:-1]
    path.write_text("\n".join(lines) + "\n")
    program = run_rtl.compile_bench(tmp_path, run_rtl.RTL)
    with pytest.raises(run_rtl.RunError, match="line 21: garbled row"):
        run_rtl.simulate(tmp_path, program, path)


def test_testbench_stops_without_a_vector_file(tmp_path):
    program = run_rtl.compile_bench(tmp_path, run_rtl.RTL)
    with pytest.raises(run_rtl.RunError, match="cannot open"):
        run_rtl.simulate(tmp_path, program, tmp_path / "none.txt")


def test_runner_rejects_a_garbled_vector_file(tmp_path):
    path = tmp_path / "vectors.txt"
    path.write_text("not vectors\n")
    with pytest.raises(run_rtl.RunError, match="not a vector file"):
        run_rtl.run(tmp_path, vectors=path)


@pytest.mark.parametrize("expected, mismatches", [
    ("00000000xxxxxxxx", 4),    # X where the model gives a value
    ("xxxxxxxx11111111", 4),    # Z where the model gives a value
    ("xxxxxxxxxxxxxxxx", 0),    # neither, where the model leaves word undefined
])
def test_x_or_z_where_defined_is_a_mismatch(tmp_path, expected, mismatches):
    path = tmp_path / "vectors.txt"
    rows = [f"1 0 0 x x 0 0 {expected}"] * 4
    path.write_text("# stand-in DUT\n# cycles 4 frames 0 words 0\n#\n" + "\n".join(rows) + "\n")
    program = run_rtl.compile_bench(tmp_path, [ROOT / "tests" / "cases" / "deser_undriven_word.v"])
    output = run_rtl.simulate(tmp_path, program, path)
    assert f"deser_tb: cycles 4 frames 0 words 0 mismatches {mismatches}" in output
