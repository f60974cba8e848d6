import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "block"))

import enable_proof  # noqa: E402

FAULT = ROOT / "tests" / "faults" / "enable_off_by_one.patch"


def project_copy(folder, patch=None):
    """The files that synthesis and the proof read, with the cell registry that the Makefile reads, copied; the
    patch applied if given."""
    folder.mkdir(parents=True)
    for name in ("aglet", "block", "lib"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "Makefile", folder)
    if patch:
        subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=folder, check=True)
    return folder


def make(folder, target):
    done = subprocess.run(["make", "-s", target], cwd=folder, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


@pytest.fixture(scope="module")
def clean_netlist(tmp_path_factory):
    folder = project_copy(tmp_path_factory.mktemp("clean") / "project")
    code, output = make(folder, "block-synth")
    assert code == 0, output
    return (folder / "build" / "block" / "deser_synth.v").read_text()


def gate_block(netlist, name):
    found = re.search(r"sky130_fd_sc_hd__dlclkp_1 " + name + r" \((.*?)\);", netlist, re.S)
    assert found, name
    return found


def test_clean_netlist_passes(tmp_path, clean_netlist):
    path = tmp_path / "deser_synth.v"
    path.write_text(clean_netlist)
    assert enable_proof.prove(path, tmp_path / "proof.log").startswith("shift_gate.GATE and word_gate.GATE")


def test_off_by_one_fails_as_the_fault_entry_says(tmp_path):
    folder = project_copy(tmp_path / "project", FAULT)
    code, output = make(folder, "enable-proof")
    assert code != 0
    entry = [fault for fault in tomllib.loads((ROOT / "signoff" / "aglet.toml").read_text())["fault"]
             if fault["patch"] == "tests/faults/enable_off_by_one.patch"]
    assert len(entry) == 1
    assert entry[0]["says"] in output
    assert "at count 23 with frame 0" in output


def test_clean_copy_passes_through_make(tmp_path):
    code, output = make(project_copy(tmp_path / "project"), "enable-proof")
    assert code == 0, output
    assert "enable proof: pass" in output


@pytest.mark.parametrize("name", ["shift_gate", "word_gate"])
def test_missing_gate_instance_fails(tmp_path, clean_netlist, name):
    path = tmp_path / "deser_synth.v"
    path.write_text(clean_netlist.replace(f" {name} (", f" {name}_moved ("))
    with pytest.raises(enable_proof.ProofError, match="clock gate instance or its GATE net is missing"):
        enable_proof.prove(path, tmp_path / "proof.log")


def test_gate_of_another_type_fails(tmp_path, clean_netlist):
    block = gate_block(clean_netlist, "word_gate")
    netlist = clean_netlist.replace(block.group(0), block.group(0).replace("dlclkp_1", "dlclkp_2"))
    path = tmp_path / "deser_synth.v"
    path.write_text(netlist)
    with pytest.raises(enable_proof.ProofError, match="missing"):
        enable_proof.prove(path, tmp_path / "proof.log")


def test_word_enable_on_frame_fails(tmp_path, clean_netlist):
    block = gate_block(clean_netlist, "word_gate")
    rewired = re.sub(r"\.GATE\([^)]*\)", ".GATE(frame)", block.group(0))
    path = tmp_path / "deser_synth.v"
    path.write_text(clean_netlist.replace(block.group(0), rewired))
    with pytest.raises(enable_proof.ProofError, match="both clock gates are enabled"):
        enable_proof.prove(path, tmp_path / "proof.log")


def test_garbled_netlist_fails(tmp_path, clean_netlist):
    path = tmp_path / "deser_synth.v"
    path.write_text(clean_netlist[:len(clean_netlist) // 2])
    with pytest.raises(enable_proof.ProofError, match="Yosys stopped"):
        enable_proof.prove(path, tmp_path / "proof.log")


def test_missing_netlist_fails(tmp_path, capsys):
    assert enable_proof.main([str(tmp_path / "none.v")]) == 1
    assert capsys.readouterr().out.startswith("enable proof: FAIL, no netlist")


@pytest.mark.parametrize("log, reason", [
    ("", "no SAT result"),
    ("Solving problem with 1119 variables and 2684 clauses..\n", "no SAT result"),
    ("SAT proof finished - no model found: SUCCESS!\n" * 2, "no SAT result"),
    ("ERROR: Assertion failed: selection is empty: deser/word_gate\n", "missing"),
    ("SAT proof finished - model found: FAIL!\n", "both clock gates are enabled"),
    ("SAT proof finished - no model found: SUCCESS!\nSAT proof finished - model found: FAIL!\n", "both clock"),
])
def test_log_without_a_clean_result_fails(log, reason):
    with pytest.raises(enable_proof.ProofError, match=reason):
        enable_proof.verdict(log)


def test_log_with_one_clean_result_passes():
    assert "never 1 together" in enable_proof.verdict("SAT proof finished - no model found: SUCCESS!\n")
