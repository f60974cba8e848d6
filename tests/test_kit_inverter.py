import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import kit_inverter  # noqa: E402

SCRIPT = ROOT / "benches" / "kit_inverter.py"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
POINTS = [(i, j) for i in kit_inverter.POINTS for j in kit_inverter.POINTS]


def kit_liberty(corner="tt_025C_1v80"):
    path = KIT / "lib" / f"sky130_fd_sc_hd__{corner}.lib"
    if not path.is_file():
        pytest.fail(f"no kit Liberty at {path}")
    return path


def log(scale=1.0, tables=None, extra=""):
    """A run's log whose delays are the kit's tables times scale."""
    lines = []
    for edge in ("rise", "fall"):
        for i, j in POINTS:
            lines.append(f"{edge}_{i}_{j}             =  {tables[edge].values[i][j] * scale * 1e-9:.6e}")
    return "\n".join(lines) + f"\n{extra}{kit_inverter.DONE}\n"


# READING

def test_kit_tables_are_the_inverters(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    tables = kit_inverter.kit_tables(kit_liberty())
    assert len(tables["rise"].index[0]) == 7 and len(tables["fall"].values) == 7
    assert tables["rise"].values != tables["fall"].values


def test_liberty_without_the_inverter_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    path = tmp_path / "nokit.lib"
    path.write_text('library ("nokit") {\n  cell ("nokit_inv_1") {\n  }\n}\n')
    with pytest.raises(kit_inverter.Unjudged, match="defines sky130_fd_sc_hd__inv_1 0 times"):
        kit_inverter.kit_tables(path)
    with pytest.raises(kit_inverter.Unjudged, match="cannot read"):
        kit_inverter.kit_tables(tmp_path / "missing.lib")


def test_cut_liberty_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    text = kit_liberty().read_text()
    path = tmp_path / "cut.lib"
    path.write_text(text[:text.index('cell ("sky130_fd_sc_hd__inv_1")') + 2000])
    with pytest.raises(kit_inverter.Unjudged, match="is never closed"):
        kit_inverter.kit_tables(path)


# DELAYS AND ERRORS

@pytest.fixture
def tables(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return kit_inverter.kit_tables(kit_liberty())


def test_errors_carry_their_sign(tables):
    found = kit_inverter.errors(tables, kit_inverter.delays(log(0.9, tables)))
    assert all(value == pytest.approx(-10, abs=1e-3) for values in found.values() for value in values)
    found = kit_inverter.errors(tables, kit_inverter.delays(log(1.1, tables)))
    assert all(value == pytest.approx(10, abs=1e-3) for values in found.values() for value in values)


def test_rise_and_fall_are_not_exchanged(tables):
    text = log(1.0, tables)
    swapped = text.replace("rise_", "tmp_").replace("fall_", "rise_").replace("tmp_", "fall_")
    found = kit_inverter.errors(tables, kit_inverter.delays(swapped))
    assert max(abs(value) for values in found.values() for value in values) > 10


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace(kit_inverter.DONE, ""), "ends before"),
    (lambda text: text.replace("fall_3_3 ", "fall_3_9 "), "missing: fall_3_3"),
    (lambda text: text + "rise_1_1 = 1e-10\n", "rise_1_1 printed twice"),
    (lambda text: text.replace("rise_2_2             =  ", "rise_2_2 = fast "), "no number"),
    (lambda text: "Error: unknown subckt: x1_1\n" + text, "unknown subckt"),
    (lambda text: "doAnalyses: TRAN:  Timestep too small\n" + text, "Timestep too small"),
])
def test_broken_logs_fail(tables, change, words):
    with pytest.raises(kit_inverter.Unjudged, match=words):
        kit_inverter.delays(change(log(1.0, tables)))


# THE COMMAND

def command(tmp_path, environment):
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                          env={key: value for key, value in (os.environ | environment).items() if value is not None})


def test_missing_environment_fails(tmp_path):
    done = command(tmp_path, {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": None})
    assert done.returncode == 2 and "must be set" in done.stderr


def test_netlist_without_the_inverter_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt nokit_inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    done = command(tmp_path, {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.sp"),
                              "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "tt_025C_1v80",
                              "SIGNOFF_VDD": "1.8"})
    assert done.returncode == 1 and "holds no subcircuit" in done.stderr
    assert "median_error_pct" not in done.stdout


def test_ngspice_failure_fails(tmp_path):
    # A header that names no device models leaves the inverter's transistors undefined
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=1.8\n")
    done = command(tmp_path, {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                              "SIGNOFF_NETLIST": str(KIT / "spice" / "sky130_fd_sc_hd.spice"),
                              "SIGNOFF_CORNER": "tt_025C_1v80", "SIGNOFF_VDD": "1.8"})
    assert done.returncode == 1, done.stdout + done.stderr
    assert "median_error_pct" not in done.stdout


def test_shipped_inverter_lies_near_the_kits_typical_tables(tmp_path):
    # The kit's tt tables are an independent second figure for the simulated delays, close enough at the median to
    # show a factor of 2, a lost unit prefix or exchanged edges
    header = tmp_path / "header.sp"
    header.write_text(f".lib {KIT.parent.parent / 'libs.tech' / 'combined' / 'sky130.lib.spice'} tt\n"
                      ".temp 25\n.param vdd=1.8\n")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = command(tmp_path, {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                              "SIGNOFF_NETLIST": str(KIT / "spice" / "sky130_fd_sc_hd.spice"),
                              "SIGNOFF_CORNER": "tt_025C_1v80", "SIGNOFF_VDD": "1.8"})
    assert done.returncode == 0, done.stdout + done.stderr
    found = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert set(found) == {"rise_median_error_pct", "fall_median_error_pct", "median_error_pct"}
    assert all(abs(float(value)) < 25 for value in found.values()), found
