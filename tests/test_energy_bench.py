import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import energy  # noqa: E402

DECK = ROOT / "benches" / "energy_tspcff_1.sp"
KIT_DECK = ROOT / "benches" / "energy_dfxtp_1.sp"
CYCLE = ROOT / "benches" / "energy_cycle.inc"
SCRIPT = ROOT / "benches" / "energy.py"
STANDINS = ROOT / "tests" / "cases" / "energy_standins.spice"
SYNTHETIC = ROOT / "tests" / "cases" / "energy_synthetic_run.txt"
VDD = 1.8
ACTIVITIES = ("a0_fj", "a05_fj", "a1_fj")
CLOCK = ("clk_a0_fj", "clk_a05_fj", "clk_a1_fj")


def cv2_fj(farads, volts=VDD):
    return farads * volts**2 * 1e15


def spiceinit(folder):
    """The start-up file that signoff writes: one thread, and the project's root on the source path."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        f"set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")


def printed(output):
    """{name: value} of the deck's energy figures, each printed exactly once."""
    found = re.findall(r"^(\w+_fj) = (\S+)$", output, re.M)
    names = [name for name, _ in found]
    assert len(names) == len(set(names)), output[-2000:]
    return {name: float(value) for name, value in found}


# THE DECK ON IDEAL STAND-INS

def run(folder, params, body=None):
    """The deck of aglet_tspcff_1 with ideal stand-ins for its cells and no device models: (exit code, figures, output)."""
    spiceinit(folder)
    title, rest = (body or DECK.read_text()).split("\n", 1)
    (folder / "deck.sp").write_text(f"{title}\n.include {STANDINS}\n.param {params}\n{rest}")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    return done.returncode, printed(output), output


def test_capacitor_on_clk_gives_cv2_from_rising_edges(tmp_path):
    code, figures, output = run(tmp_path, "c_clk=10f")
    assert code == 0, output[-2000:]
    for name in ACTIVITIES + CLOCK:
        assert figures[name] == pytest.approx(cv2_fj(10e-15), rel=0.05), name


def test_switched_capacitor_gives_cv2_from_vpwr(tmp_path):
    code, figures, output = run(tmp_path, "c_switched=10f")
    assert code == 0, output[-2000:]
    for name in ACTIVITIES:
        assert figures[name] == pytest.approx(cv2_fj(10e-15), rel=0.05), name
    for name in CLOCK:
        assert abs(figures[name]) < 0.01 * cv2_fj(10e-15), name


@pytest.mark.parametrize("extra", ["c_d1", "c_d0"])
def test_activity_0_is_the_mean_of_d_at_0_and_1(tmp_path, extra):
    code, figures, output = run(tmp_path, f"c_clk=5f {extra}=10f")
    assert code == 0, output[-2000:]
    heavy, light = ("d1_fj", "d0_fj") if extra == "c_d1" else ("d0_fj", "d1_fj")
    assert figures[heavy] == pytest.approx(cv2_fj(15e-15), rel=0.05)
    assert figures[light] == pytest.approx(cv2_fj(5e-15), rel=0.05)
    assert figures["a0_fj"] == pytest.approx((figures["d0_fj"] + figures["d1_fj"]) / 2, rel=1e-5)
    assert figures["a0_fj"] == pytest.approx(cv2_fj(10e-15), rel=0.05)


def with_cycle(folder, deck, old, new):
    """The deck's text, including a copy of the shared part with one change."""
    text = CYCLE.read_text()
    assert old in text
    (folder / "changed.inc").write_text(text.replace(old, new))
    return deck.read_text().replace(".include benches/energy_cycle.inc", f".include {folder / 'changed.inc'}")


def test_run_cut_short_fails(tmp_path):
    body = with_cycle(tmp_path, DECK, "tran 5p 110n 0 10p", "tran 5p 100n 0 10p")
    code, figures, output = run(tmp_path / "run", "c_clk=10f", body)
    assert code != 0
    assert "Error: the run ended before the end of the window" in output
    assert not figures


def test_charge_measure_that_finds_nothing_fails(tmp_path):
    body = with_cycle(tmp_path, DECK, "integ ipwr_a1 from", "integ ipwr_none from")
    code, figures, output = run(tmp_path / "run", "c_clk=10f", body)
    assert code != 0
    assert "Error: a charge measure found nothing" in output
    assert not figures


# THE SCRIPT OF THE KIT CELL, ON TWO STAND-IN NETLISTS

def script(folder, shipped_params, extracted_params, vdd=VDD, deck=KIT_DECK, shipped=None):
    """benches/energy.py as signoff runs it: (exit code, stdout, stdout and stderr)."""
    spiceinit(folder / "init")
    (folder / "header.spice").write_text(f".temp 25\n.param vdd={vdd}\n")
    (folder / "shipped.spice").write_text(f".include {STANDINS}\n.param {shipped_params}\n")
    (folder / "cells.spice").write_text(f".include {STANDINS}\n.param {extracted_params}\n")
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                                "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_VDD": str(vdd),
                                "SPICE_USERINIT_DIR": str(folder / "init")}
    done = subprocess.run([sys.executable, str(SCRIPT), str(deck), str(shipped or folder / "shipped.spice")],
                          cwd=ROOT, capture_output=True, text=True, env=environment)
    return done.returncode, done.stdout, done.stdout + done.stderr


@pytest.mark.parametrize("shipped_farads, extracted_farads", [(10e-15, 20e-15), (20e-15, 10e-15)])
def test_each_figure_names_its_netlist(tmp_path, shipped_farads, extracted_farads):
    code, stdout, output = script(tmp_path, f"c_clk={shipped_farads}", f"c_clk={extracted_farads}")
    assert code == 0, output[-2000:]
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}
    for name in ACTIVITIES:
        assert figures[name] == pytest.approx(cv2_fj(shipped_farads), rel=0.05), name
        assert figures["extracted_" + name] == pytest.approx(cv2_fj(extracted_farads), rel=0.05), name
    shipped_at = stdout.index(f"shipped netlist {tmp_path / 'shipped.spice'}")
    extracted_at = stdout.index(f"extracted netlist {tmp_path / 'cells.spice'}")
    assert shipped_at < stdout.index("\na0_fj = ") < extracted_at < stdout.index("\nextracted_a0_fj = ")


def test_script_runs_at_the_corner_supply(tmp_path):
    code, stdout, output = script(tmp_path, "c_switched=10f", "c_clk=10f", vdd=1.6)
    assert code == 0, output[-2000:]
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}
    assert figures["a0_fj"] == pytest.approx(cv2_fj(10e-15, 1.6), rel=0.05)
    assert figures["extracted_a1_fj"] == pytest.approx(cv2_fj(10e-15, 1.6), rel=0.05)


def test_script_fails_on_a_run_cut_short(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(with_cycle(tmp_path, KIT_DECK, "tran 5p 110n 0 10p", "tran 5p 100n 0 10p"))
    code, stdout, output = script(tmp_path, "c_clk=10f", "c_clk=10f", deck=deck)
    assert code != 0
    assert "_fj" not in stdout, output


def test_script_fails_without_the_shipped_netlist(tmp_path):
    code, stdout, output = script(tmp_path, "c_clk=10f", "c_clk=10f", shipped=tmp_path / "absent.spice")
    assert code != 0
    assert "no netlist at" in output
    assert "_fj" not in stdout


# READING A LOG

def base():
    return SYNTHETIC.read_text()


def test_synthetic_log_is_read():
    figures = energy.figures(base(), 1.6)
    assert figures["a0_fj"] == 16.473152
    assert figures["d0_fj"] == 16.465392 and figures["d1_fj"] == 16.480912
    assert set(figures) == set(energy.FIGURES)


@pytest.mark.parametrize("change", [
    ("a05_fj = 2.6468222000e+01\n", ""),                                    # missing figure
    ("a1_fj = 3.6420376000e+01", "a1_fj = 3.64203.76000e+01"),              # garbled number
    ("a1_fj = 3.6420376000e+01", "a1_fj = nan"),
    ("a1_fj = 3.6420376000e+01", "a1_fj = 3.6420376000e+01 fJ"),
    ("clk_a1_fj = 3.3080160000e+00\n", "clk_a1_fj = 3.3080160000e+00\nclk_a1_fj = 3.3080160000e+00\n"),
    ("energy bench done\n", ""),                                             # log cut before the end
    ("vsup                =  1.600000e+00\n", ""),
    ("No. of Data Rows", "doAnalyses: TRAN:  Timestep too small; time = 1.25e-08\nNo. of Data Rows"),
    ("d0_fj =", "Error: measure  qpwr_d0  integ : no such vector\nd0_fj ="),
    ("a0_fj = 1.6473152000e+01", "a0_fj = 0.000000e+00"),                    # a zero
    ("d1_fj = 1.6480912000e+01", "d1_fj = -1.6480912000e+01"),
])
def test_broken_log_fails(change):
    old, new = change
    assert old in base()
    with pytest.raises(energy.Unjudged):
        energy.figures(base().replace(old, new), 1.6)


@pytest.mark.parametrize("vsup, passes", [(1.6 * (1 + 0.9e-3), True), (1.6 * (1 + 1.1e-3), False),
                                          (1.6 * (1 - 0.9e-3), True), (1.6 * (1 - 1.1e-3), False)])
def test_supply_just_inside_and_past_the_tolerance(vsup, passes):
    text = base().replace("vsup                =  1.600000e+00", f"vsup = {vsup:.9e}")
    if passes:
        assert energy.figures(text, 1.6)["a0_fj"] == 16.473152
    else:
        with pytest.raises(energy.Unjudged):
            energy.figures(text, 1.6)


def test_least_positive_figure_passes():
    figures = energy.figures(base().replace("d1_fj = 1.6480912000e+01", "d1_fj = 1.0e-6"), 1.6)
    assert figures["d1_fj"] == 1.0e-6
