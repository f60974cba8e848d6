import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import power  # noqa: E402
from energy import Unjudged  # noqa: E402

SCRIPT = ROOT / "benches" / "power.py"
DECK = ROOT / "benches" / "energy_tspcff_1.sp"
CYCLE = ROOT / "benches" / "energy_cycle.inc"
CASES = ROOT / "tests" / "cases"
STANDINS = CASES / "energy_standins.spice"
OWN = CASES / "power_standin.lib"
KIT = CASES / "power_standin_kit.lib"
CELL = "aglet_tspcff_1"
VDD = 1.8
LABELS = ("a0", "a05", "a1")


def tools():
    for tool in ("sta", "ngspice"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH")


def printed(stdout):
    """{name: value} of the figure lines, each printed exactly once."""
    found = re.findall(r"^(\w+) = (\S+)$", stdout, re.M)
    names = [name for name, _ in found]
    assert len(names) == len(set(names)), stdout
    return {name: float(value) for name, value in found}


# HAND CALCULATION
# Energy per 10 ns cycle in fJ of the made-up flop at data activity A and 1.8 V, from tables in pJ:
#   CLK pin  2 edges x mean(rise 0.012, fall 0.022) at 0.03 ns                        = 34
#   D pin    A x (0.5 x mean(0.001, 0.003) when !CLK + 0.5 x mean(0.004, 0.008) when CLK) = 4 A
#   Q pin    A x mean(rise 0.034, fall 0.009) at 0.003 pF                             = 21.5 A
#   Q net    A x 0.5 x 0.003 pF x V^2                                                 = 4.86 A
#   CLK net  2 edges x 0.5 x 0.002 pF x V^2                                           = 6.48
# so 40.48 + 30.36 A in all. A pin's capacitance is the greater of its rise and fall figures.
# Leakage is the mean of 4 nW when CLK and 8 nW when !CLK, over 10 ns. The stand-in kit library
# also holds a flop of the same name, ten times as costly on CLK, which must never be read.

def hand(activity):
    return 34 + 6.48 + activity * (4 + 21.5 + 4.86)


def test_openstas_energy_is_the_hand_calculation(tmp_path):
    tools()
    figures, read = power.liberty_figures(OWN, CELL, KIT, VDD, 25, tmp_path)
    assert read == [OWN, tmp_path / "kit_cells.lib"]
    for label, activity in power.ACTIVITIES:
        assert figures[label]["dynamic"] == pytest.approx(hand(activity), rel=0.005), label
        assert figures[label]["clock"] == pytest.approx(6.48, rel=0.005), label
        assert figures[label]["leakage"] == pytest.approx(0.06, rel=0.005), label


def test_a_liberty_holding_the_kit_cells_is_read_alone(tmp_path):
    # The stand-in kit's flop: 2 edges x mean(0.12, 0.22) on the CLK pin, and 0.02 pF x V^2 on its net
    tools()
    figures, read = power.liberty_figures(KIT, CELL, tmp_path / "absent.lib", VDD, 25, tmp_path)
    assert figures["a0"]["dynamic"] == pytest.approx(340 + 64.8, rel=0.005)
    assert read == [KIT]


# COMPARISON

def bench(value=100.0, clock=10.0):
    return {f"{prefix}{label}_fj": clock if prefix else value for label in LABELS for prefix in ("", "clk_")}


def estimates(dynamics, clock=10.0):
    return {label: {"dynamic": dynamic, "clock": clock, "leakage": 5.0} for label, dynamic in zip(LABELS, dynamics)}


@pytest.mark.parametrize("ratio, past", [(1.0501, True), (1.0499, False), (0.9499, True), (0.9501, False)])
def test_error_just_past_and_just_under_five_percent(ratio, past):
    figures = printed("\n".join(power.comparison(bench(), estimates([100 * ratio] * 3))))
    assert figures["worst_error_pct"] >= 0
    assert (figures["worst_error_pct"] > 5) == past
    assert figures["worst_error_pct"] == pytest.approx(abs(ratio - 1) * 100, rel=1e-4)


@pytest.mark.parametrize("dynamics", [(101, 94, 102), (94, 101, 102), (101, 102, 94), (106, 99, 97)])
def test_worst_error_is_the_greatest(dynamics):
    figures = printed("\n".join(power.comparison(bench(), estimates(dynamics), "kit_")))
    errors = [abs(dynamic - 100) for dynamic in dynamics]
    assert [figures[f"kit_error_{label}_pct"] for label in LABELS] == pytest.approx(errors)
    assert figures["kit_worst_error_pct"] == pytest.approx(max(errors))
    assert figures["kit_sta_leakage_a0_fj"] == 5.0


def test_clock_part_of_zero_fails():
    with pytest.raises(Unjudged):
        power.comparison(bench(clock=0.0), estimates([100] * 3))


# READING OPENSTA'S REPORT

@pytest.fixture(scope="module")
def log(tmp_path_factory):
    """OpenSTA's log of the stand-in run, which the reading tests then break."""
    tools()
    folder = tmp_path_factory.mktemp("report")
    power.liberty_figures(OWN, CELL, KIT, VDD, 25, folder)
    return (folder / "sta.log").read_text()


@pytest.fixture
def base(log):
    return lambda: log


def test_report_is_read(base):
    found = power.report(base(), "power_standin")
    assert found["a05"]["flop"] == (4.675e-06, 2.43e-07, 6e-09)
    assert found["a1"]["clock_buffer"] == (0.0, 6.48e-07, 0.0)
    assert power.energies(found)["a1"]["dynamic"] == pytest.approx(hand(1.0))


FLOP_A0 = " 3.400000e-06 0.000000e+00 6.000000e-09 3.406000e-06 flop\n"
BUFFER_A1 = " 0.000000e+00 6.480000e-07 0.000000e+00 6.480000e-07 clock_buffer\npower"


@pytest.mark.parametrize("old, new", [
    (FLOP_A0, ""),                                                            # missing row
    (BUFFER_A1, "power"),
    (FLOP_A0, FLOP_A0 * 2),                                                   # repeated row
    (FLOP_A0, FLOP_A0.replace("3.400000e-06", "3.4000.00e-06")),              # garbled number
    (FLOP_A0, FLOP_A0.replace("3.400000e-06", "nan")),
    (FLOP_A0, FLOP_A0.replace("3.406000e-06", "3.506000e-06")),               # columns off their total
    (FLOP_A0, FLOP_A0.replace(" flop", " load")),                             # another instance
    (FLOP_A0, FLOP_A0.replace(" flop", " flop extra")),
    ("activity a05\n", "activity a0\n"),                                      # repeated activity
    ("activity a1\n", "activity a2\n"),
    ("     Internal", "    Intern"),                                         # heading
    (FLOP_A0, FLOP_A0 + "Warning 1212: cell.lib line 3, unknown attribute\n"),
    (FLOP_A0, FLOP_A0 + "Error: run.tcl, 9 invalid command name\n"),
    ("power bench done\n", ""),                                               # log cut short
    ("linked power_standin", "linked power_standin_kit"),                     # the cell linked elsewhere
])
def test_broken_report_fails(base, old, new):
    assert old in base()
    with pytest.raises(Unjudged):
        power.report(base().replace(old, new), "power_standin")


def test_activity_of_zero_energy_fails(base):
    zero = " 0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00"
    text = base().replace(FLOP_A0, f"{zero} flop\n")
    text = text.replace(" 0.000000e+00 6.480000e-07 0.000000e+00 6.480000e-07 clock_buffer\nactivity a05",
                        f"{zero} clock_buffer\nactivity a05")
    with pytest.raises(Unjudged):
        power.energies(power.report(text, "power_standin"))


# THE SCRIPT, ON STAND-IN CELLS AND LIBERTY

def script(folder, arguments=(), environment=None, deck=DECK, liberty=OWN):
    """benches/power.py as signoff runs it: (exit code, stdout, stdout and stderr)."""
    tools()
    (folder / "init").mkdir(parents=True, exist_ok=True)
    (folder / "init" / ".spiceinit").write_text(
        f"set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    (folder / "header.spice").write_text(f".temp 25\n.param vdd={VDD}\n")
    (folder / "cells.spice").write_text(f".include {STANDINS}\n.param c_clk=10f\n")
    signoff = {"SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_HEADER": str(folder / "header.spice"),
               "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_CORNER": "tt_025C_1v80",
               "SIGNOFF_VDD": str(VDD), "SIGNOFF_TEMP": "25", "SPICE_USERINIT_DIR": str(folder / "init")}
    environment = {**os.environ, **signoff, **(environment or {})}
    environment = {name: value for name, value in environment.items() if value is not None}
    done = subprocess.run([sys.executable, str(SCRIPT), str(deck), CELL, str(liberty), "--kit", str(KIT),
                           *arguments], cwd=ROOT, capture_output=True, text=True, env=environment)
    return done.returncode, done.stdout, done.stdout + done.stderr


def test_script_prints_each_figure_once(tmp_path):
    code, stdout, output = script(tmp_path, ["--beside", f"kit={KIT}"])
    assert code == 0, output
    figures = printed(stdout)
    for label, activity in power.ACTIVITIES:
        assert figures[f"{label}_fj"] == pytest.approx(32.4, rel=0.05)                # 10 fF on CLK
        assert figures[f"sta_{label}_fj"] == pytest.approx(hand(activity), rel=1e-5)
        assert figures[f"error_{label}_pct"] == pytest.approx(
            abs(figures[f"sta_{label}_fj"] / figures[f"{label}_fj"] - 1) * 100, rel=1e-4)
        assert figures[f"kit_sta_{label}_fj"] > 5 * figures[f"sta_{label}_fj"]
    assert figures["worst_error_pct"] == max(figures[f"error_{label}_pct"] for label in LABELS)
    assert f"OpenSTA with {OWN} and {tmp_path / 'run' / 'sta_own' / 'kit_cells.lib'}, run in" in stdout
    assert f"OpenSTA with {KIT}, run in {tmp_path / 'run' / 'sta_kit'}" in stdout


def cut_short(folder):
    text = CYCLE.read_text()
    (folder / "cycle.inc").write_text(text.replace("tran 5p 110n 0 10p", "tran 5p 100n 0 10p"))
    deck = folder / "deck.sp"
    deck.write_text(DECK.read_text().replace(".include benches/energy_cycle.inc", f".include {folder / 'cycle.inc'}"))
    return deck


def only_on_path(folder, tool):
    (folder / "bin").mkdir()
    (folder / "bin" / tool).symlink_to(shutil.which(tool))
    return {"PATH": str(folder / "bin")}


FAILURES = {
    "no_sta": "sta is not on PATH",
    "no_ngspice": "ngspice did not start",
    "no_liberty": "no Liberty file at",
    "no_kit": "no Liberty file at",
    "other_corner": "not the corner's 1.6 V",
    "cut_short": "ngspice exited with 1",
    **{f"no_{name.lower()}": f"'SIGNOFF_{name}'" for name in power.ENVIRONMENT},
}


@pytest.mark.parametrize("case", FAILURES)
def test_script_fails(tmp_path, case):
    environment, deck, liberty, arguments = {}, DECK, OWN, []
    if case == "no_sta":
        environment = only_on_path(tmp_path, "ngspice")
    elif case == "no_ngspice":
        environment = only_on_path(tmp_path, "sta")
    elif case == "no_liberty":
        liberty = tmp_path / "absent__{corner}.lib"
    elif case == "no_kit":
        environment, arguments = {"PDK_ROOT": str(tmp_path)}, ["--kit", "$PDK_ROOT/{corner}.lib"]
    elif case == "other_corner":
        environment = {"SIGNOFF_VDD": "1.6"}
    elif case == "cut_short":
        deck = cut_short(tmp_path)
    else:
        environment = {f"SIGNOFF_{case[3:].upper()}": None}
    code, stdout, output = script(tmp_path, arguments, environment, deck, liberty)
    assert code != 0, output
    assert "_pct = " not in stdout, output
    assert FAILURES[case] in output
