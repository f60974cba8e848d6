import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "block"))

import model  # noqa: E402
import run_rtl  # noqa: E402

FAULTS = ROOT / "tests" / "faults"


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


def fault_entry(patch):
    entries = [fault for fault in tomllib.loads((ROOT / "signoff" / "aglet.toml").read_text())["fault"]
               if fault.get("patch") == f"tests/faults/{patch}"]
    assert len(entries) == 1, patch
    return entries[0]


def block_copy(folder, patch=None):
    """The files that make block-rtl reads, with the cell registry, copied; the patch applied if given."""
    folder.mkdir(parents=True)
    for name in ("aglet", "block", "verilog"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "Makefile", folder)
    if patch:
        subprocess.run(["patch", "-s", "-p1", "-i", str(FAULTS / patch)], cwd=folder, check=True)
    return folder


def make_block_rtl(folder):
    done = subprocess.run(["make", "-s", "block-rtl"], cwd=folder, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def test_rtl_run_agrees_with_the_model(tmp_path):
    summary = run_rtl.run(tmp_path)
    # the default stream of doc/deser.md
    assert summary == {"cycles": 6784, "frames": 269, "words": 227, "mismatches": 0}
    log = (tmp_path / "sim.log").read_text()
    assert "deser_tb: RTL" in log


def test_clean_copy_passes_through_make(tmp_path):
    code, output = make_block_rtl(block_copy(tmp_path / "project"))
    assert code == 0, output
    assert "deser RTL run: pass, cycles 6784 frames 269 words 227 mismatches 0" in output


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


# PLANTED FAULTS

# The falling-edge load shows only in the first half, the missed remainder bit in both
@pytest.mark.parametrize("patch, first, lines", [
    ("word_on_falling_edge.patch", "first half: word xxxx, expected 389d", {("first", "word")}),
    ("crc_ok_misses_bit_2.patch", "first half: crc_ok 1, expected 0", {("first", "crc_ok"), ("second", "crc_ok")}),
])
def test_fault_fails_as_its_entry_says(tmp_path, patch, first, lines):
    folder = block_copy(tmp_path / "project", patch)
    code, output = make_block_rtl(folder)
    assert code != 0
    entry = fault_entry(patch)
    assert entry["command"] == "make block-rtl"
    assert entry["says"] in output
    assert "deser RTL run: FAIL" in output and first in output
    log = (folder / "build" / "block" / "rtl" / "sim.log").read_text()
    found = re.findall(r"^deser_tb: cycle \d+, (\w+) half: (\w+) ", log, re.M)
    assert len(found) == 10
    assert set(found) == lines


# An output is compared in both halves of its period, an enable once
@pytest.mark.parametrize("column, signal, halves", [(-1, "word", ["first", "second"]),
                                                    (12, "crc_ok", ["first", "second"]),
                                                    (6, "shift_enable", []), (8, "word_enable", [])])
def test_flipped_expected_bit_is_a_mismatch(tmp_path, column, signal, halves):
    path = tmp_path / "vectors.txt"
    model.write_vectors(path, model.stream(5, frames=20).rows, 5, 20)
    cycle = flip_expected_bit(path, column)
    with pytest.raises(run_rtl.RunError, match=f"{max(1, len(halves))} mismatches against the model, the first: "
                                               f"cycle {cycle}"):
        run_rtl.run(tmp_path, vectors=path)
    log = (tmp_path / "sim.log").read_text()
    if halves:
        found = re.findall(rf"^deser_tb: cycle {cycle}, (\w+) half: {signal} ", log, re.M)
        assert found == halves
    else:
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


# Four rows, each compared in both halves
@pytest.mark.parametrize("expected, mismatches", [
    ("00000000xxxxxxxx", 8),    # X where the model gives a value
    ("xxxxxxxx11111111", 8),    # Z where the model gives a value
    ("xxxxxxxxxxxxxxxx", 0),    # neither, where the model leaves word undefined
])
def test_x_or_z_where_defined_is_a_mismatch(tmp_path, expected, mismatches):
    path = tmp_path / "vectors.txt"
    rows = [f"1 0 0 x x 0 0 {expected}"] * 4
    path.write_text("# stand-in DUT\n# cycles 4 frames 0 words 0\n#\n" + "\n".join(rows) + "\n")
    program = run_rtl.compile_bench(tmp_path, [ROOT / "tests" / "cases" / "deser_undriven_word.v"])
    output = run_rtl.simulate(tmp_path, program, path)
    assert f"deser_tb: cycles 4 frames 0 words 0 mismatches {mismatches}" in output


# FIRST-HALF POINT

def stand_in_bench(folder):
    path = folder / "vectors.txt"
    path.write_text("# stand-in DUT\n# cycles 4 frames 0 words 0\n#\n" + "1 0 0 x x 0 0 xxxxxxxxxxxxxxxx\n" * 4)
    return run_rtl.compile_bench(folder, [ROOT / "tests" / "cases" / "deser_undriven_word.v"]), path


@pytest.mark.parametrize("plusargs", [
    ["+settle_ns=2.0"],                         # at input_ns
    ["+settle_ns=1.99"],                        # before input_ns
    ["+input_ns=3", "+settle_ns=2.5"],          # before a later input_ns
    ["+settle_ns=5.0"],                         # at the falling edge
    ["+settle_ns=5.01"],                        # in the second half
    ["+period_ns=6", "+settle_ns=3.5"],         # in the second half of a shorter period
    ["+settle_ns=-1"],
])
def test_settle_point_outside_its_limits_stops_the_testbench(tmp_path, plusargs):
    program, path = stand_in_bench(tmp_path)
    with pytest.raises(run_rtl.RunError, match="settle_ns must lie after input_ns and within the first half"):
        run_rtl.simulate(tmp_path, program, path, plusargs)


@pytest.mark.parametrize("plusargs", [["+settle_ns=2.01"], ["+settle_ns=4.99"], ["+input_ns=1", "+settle_ns=1.01"]])
def test_settle_point_just_inside_its_limits_runs(tmp_path, plusargs):
    program, path = stand_in_bench(tmp_path)
    output = run_rtl.simulate(tmp_path, program, path, plusargs)
    assert "deser_tb: cycles 4 frames 0 words 0 mismatches 0" in output


def test_settle_point_before_a_reset_takes_effect_is_a_mismatch(tmp_path):
    # In the RTL run the reset flip-flops clear 1 ns after rst_n falls (UNIT_DELAY), so a point closer than that
    # to input_ns still sees the values from before the reset, where the model already gives 0.
    program = run_rtl.compile_bench(tmp_path, run_rtl.RTL)
    path = tmp_path / "vectors.txt"
    model.write_vectors(path, model.stream(9, frames=40).rows, 9, 40)
    output = run_rtl.simulate(tmp_path, program, path, ["+settle_ns=2.5"])
    assert re.search(r"^deser_tb: cycle \d+, first half: crc_ok 1, expected 0$", output, re.M)
    assert "mismatches 0" not in output
    assert "mismatches 0" in run_rtl.simulate(tmp_path, program, path, ["+settle_ns=3.5"])


def test_settle_option_reaches_the_testbench(tmp_path):
    assert run_rtl.main(["--out", str(tmp_path / "early"), "--frames", "40", "--settle", "2.5"]) == 1
    assert run_rtl.main(["--out", str(tmp_path / "late"), "--frames", "40", "--settle", "3.5"]) == 0
