import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from aglet.characterise import corners, ngspice

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pulse  # noqa: E402

BENCH = ROOT / "benches" / "pulse.py"
LIBERTY = ROOT / "lib" / "aglet__ss_100C_1v60.lib"
SCHEMATIC = ROOT / "cells" / "aglet_plat_1.cdl"
FAULT = ROOT / "tests" / "faults" / "plat_1_short_delay.patch"


def cell_text(text, name):
    start = text.index(f'cell ("{name}")')
    depth, position = 0, text.index("{", start)
    for position in range(position, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[start:position + 1]


def stand_in(tmp_path, change=lambda text: text):
    """Our ss Liberty with a copy of aglet_tspcff_1 named aglet_plat_1, whose hold tables are 50 ps later on D's
    rise and 20 ps on its fall and whose minimum CLK-high pulse widths are 0.2, 0.5 and 1.66667 ns, passed
    through change."""
    text = LIBERTY.read_text()
    if 'cell ("aglet_plat_1")' in text:
        text = text.replace(cell_text(text, "aglet_plat_1"), "")
    copy = cell_text(text, "aglet_tspcff_1").replace("aglet_tspcff_1", "aglet_plat_1")
    hold = re.search(r'timing \(\) \{(?:(?!timing \(\)).)*?timing_type : "hold_rising";', copy, re.S).group(0)
    later = hold
    for kind, shift in (("rise_constraint", 0.05), ("fall_constraint", 0.02)):
        body = re.search(rf"{kind} \(\"constraint_3x3\"\) \{{.*?\}}", later, re.S).group(0)
        rows = re.search(r"values\((.*?)\);", body, re.S).group(1)
        moved = re.sub(r"-?\d+\.\d+(?:e-?\d+)?", lambda m: f"{float(m.group(0)) + shift:.10g}", rows)
        later = later.replace(body, body.replace(rows, moved))
    copy = copy.replace(hold, later)
    pulse_table = re.search(r'rise_constraint \("pulse_3"\) \{.*?\}', copy, re.S).group(0)
    copy = copy.replace(pulse_table, re.sub(r'values\("[^"]*"\)', 'values("0.2, 0.5, 1.66667")', pulse_table))
    text = text.replace(cell_text(text, "aglet_tspcff_1"), cell_text(text, "aglet_tspcff_1") + "\n    " + copy)
    path = tmp_path / "stand_in.lib"
    path.write_text(change(text))
    return path


# LIBERTY

def test_liberty_figures_of_the_stand_in(tmp_path):
    found = pulse.liberty_figures(stand_in(tmp_path), "aglet_plat_1", "aglet_tspcff_1")
    assert found["max_transition"] == 1.0
    assert found["min_high"] == pytest.approx(0.2)
    penalty, edge, clock, data = pulse.hold_penalty(found["holds"], "aglet_plat_1", "aglet_tspcff_1")
    assert (round(penalty, 6), edge) == (50.0, "rise")


def test_hold_penalty_names_the_worse_edge_in_both_orders():
    flat = ([0.01, 0.3], [0.01, 0.3], [[0.0, 0.0], [0.0, 0.0]])
    for rise, fall, edge in ((0.03, 0.01, "rise"), (0.01, 0.03, "fall")):
        holds = {"cell": {"rise": ([0.01, 0.3], [0.01, 0.3], [[rise, 0.9], [0.9, 0.9]]),
                          "fall": ([0.01, 0.3], [0.01, 0.3], [[fall, 0.9], [0.9, 0.9]])},
                 "reference": {"rise": flat, "fall": flat}}
        penalty, worst, clock, data = pulse.hold_penalty(holds, "cell", "reference")
        assert (round(penalty, 6), worst, clock, data) == (30.0, edge, 0.01, 0.01)


def test_hold_penalty_may_be_negative():
    early = ([0.01], [0.01], [[-0.02]])
    late = ([0.01], [0.01], [[0.01]])
    holds = {"cell": {"rise": early, "fall": early}, "reference": {"rise": late, "fall": late}}
    assert round(pulse.hold_penalty(holds, "cell", "reference")[0], 6) == -30.0


def test_hold_tables_on_other_indices_fail():
    holds = {"cell": {"rise": ([0.01], [0.01], [[0.0]]), "fall": ([0.01], [0.01], [[0.0]])},
             "reference": {"rise": ([0.02], [0.01], [[0.0]]), "fall": ([0.01], [0.01], [[0.0]])}}
    with pytest.raises(pulse.Unjudged, match="different slews"):
        pulse.hold_penalty(holds, "cell", "reference")


def in_plat(change):
    """A change made to the stand-in's aglet_plat_1 group alone."""
    def changed(text):
        own = cell_text(text, "aglet_plat_1")
        return text.replace(own, change(own))
    return changed


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace('cell ("aglet_plat_1")', 'cell ("aglet_other_1")'), "no cell aglet_plat_1"),
    (in_plat(lambda text: text.replace("max_transition : 1.0;", "", 1)), "no max_transition"),
    (in_plat(lambda text: text.replace('"0.2, 0.5, 1.66667"', '"0.2, 0.5, one"')), "not a number"),
    (in_plat(lambda text: text.replace('"0.2, 0.5, 1.66667"', '"0.2, 0.5"')), "do not fit"),
    (in_plat(lambda text: text.replace('"hold_rising"', '"hold_falling"')), "no D/hold_rising"),
    (lambda text: text.rstrip().removesuffix("}"), "ends inside"),
])
def test_garbled_liberty_fails(tmp_path, change, words):
    with pytest.raises(pulse.Unjudged, match=words):
        pulse.liberty_figures(stand_in(tmp_path, change), "aglet_plat_1", "aglet_tspcff_1")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(pulse.Unjudged, match="cannot read"):
        pulse.liberty_figures(tmp_path / "none.lib", "aglet_plat_1", "aglet_tspcff_1")


# NETLIST

def test_chain_counts_the_stages(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt x CLK\nX1 tap0 CLK a b p\nX2 mid1 tap0 a b p\nX3 tap1__a_1_2 mid1 a b p\nX4 tap1 m a b p\n")
    assert pulse.chain(netlist) == 1
    netlist.write_text("* tap2 is named in a comment only\n.subckt x CLK\nX1 tap0 CLK a b p\nX2 m tap0 a b p\n")
    assert pulse.chain(netlist) == 0
    netlist.write_text(".subckt x CLK\nX1 tap0 CLK a b p\nX4 tap2 m a b p\n")
    with pytest.raises(pulse.Unjudged, match="not tap0 to tapN"):
        pulse.chain(netlist)
    netlist.write_text(".subckt x CLK\nX1 tap1 CLK a b p\n")
    with pytest.raises(pulse.Unjudged, match="not tap0 to tapN"):
        pulse.chain(netlist)


def test_ports_follow_the_subckt_line(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".SUBCKT aglet_plat_1 CLK D VGND VNB\n+ VPB VPWR Q\n.ENDS\n")
    order = pulse.ports(netlist, "aglet_plat_1")
    assert pulse.instance("aglet_plat_1", order) == "X1 clk d vgnd vgnd vpwr vpwr q aglet_plat_1"
    with pytest.raises(pulse.Unjudged, match="no .subckt"):
        pulse.ports(netlist, "aglet_plat4_1")
    with pytest.raises(pulse.Unjudged, match="D0"):
        pulse.instance("aglet_plat4_1", ["CLK", "D0", "Q0"])


# FIGURES

def found_values(**changes):
    values = {"peak_sharp": 1.6, "peak_slow": 1.6, "width_sharp": 180e-12, "width_slow": 190e-12,
              "widest_passed_sharp": 1, "one_sharp": 120e-12, "zero_sharp": 110e-12, "clock_sharp": 0.118}
    for tag in ("sharp", "slow"):
        width = values[f"width_{tag}"]
        values |= {f"stage_tap0_{tag}": -5e-12, f"stage_1_{tag}": 80e-12, f"nand_off_{tag}": 95e-12 + (width - 180e-12),
                   f"driver_off_{tag}": 40e-12, f"nand_on_{tag}": 20e-12, f"driver_on_{tag}": 10e-12}
    return values | changes


def test_ratio_at_both_slews():
    lines = pulse.figures(found_values(), {"sharp": 0.01, "slow": 1.0}, 1, 1.6)
    ratios = [value for name, value, _ in lines if name == "ratio"]
    assert ratios == pytest.approx([1.5, 190 / 120])
    sums = {name: value for name, value, _ in lines if name.startswith("stage_sum")}
    assert sums == pytest.approx({"stage_sum_sharp_ps": 180.0, "stage_sum_slow_ps": 190.0})


def test_pulse_under_half_supply_gives_ratio_zero():
    lines = pulse.figures(found_values(peak_slow=0.79), {"sharp": 0.01, "slow": 1.0}, 1, 1.6)
    assert [value for name, value, _ in lines if name == "ratio"] == pytest.approx([1.5, 0.0])
    lines = pulse.figures(found_values(peak_slow=0.81), {"sharp": 0.01, "slow": 1.0}, 1, 1.6)
    assert [value for name, value, _ in lines if name == "ratio"] == pytest.approx([1.5, 190 / 120])


def test_pulse_that_writes_nothing_gives_ratio_zero():
    lines = pulse.figures(found_values(widest_passed_sharp=0), {"sharp": 0.01, "slow": 1.0}, 1, 1.6)
    assert [value for name, value, _ in lines if name == "ratio"] == [0.0, 0.0]
    assert not [name for name, _, _ in lines if name == "tmin_ps"]


def test_minimum_is_the_wider_gate_pulse_in_both_orders():
    for one, zero in ((120e-12, 110e-12), (110e-12, 120e-12)):
        lines = pulse.figures(found_values(one_sharp=one, zero_sharp=zero), {"sharp": 0.01, "slow": 1.0}, 1, 1.6)
        assert [value for name, value, _ in lines if name == "tmin_ps"] == pytest.approx([120.0])


@pytest.mark.parametrize("name, value", [("width_sharp", pulse.SENTINEL), ("stage_1_slow", pulse.SENTINEL),
                                         ("one_sharp", pulse.SENTINEL), ("zero_sharp", 0.0)])
def test_measure_that_found_nothing_fails(name, value):
    with pytest.raises(pulse.Unjudged, match=name):
        pulse.figures(found_values(**{name: value}), {"sharp": 0.01, "slow": 1.0}, 1, 1.6)


def test_missing_value_fails():
    values = found_values()
    del values["nand_on_slow"]
    with pytest.raises(ngspice.SimulationError, match="nand_on_slow"):
        pulse.figures(values, {"sharp": 0.01, "slow": 1.0}, 1, 1.6)


def test_worst_error_in_both_orders():
    assert pulse.worst_error_pct([(110, 100), (80, 100)]) == pytest.approx(-20)
    assert pulse.worst_error_pct([(80, 100), (110, 100)]) == pytest.approx(-20)
    assert pulse.worst_error_pct([(116, 100), (90, 100)]) == pytest.approx(16)
    with pytest.raises(pulse.Unjudged):
        pulse.worst_error_pct([])


# WHOLE BENCH

def bench(tmp_path, netlist, liberty):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    corner = corners.corner("ss_100C_1v60")
    header = tmp_path / "header.sp"
    header.write_text(f"* ss models\n{ngspice.models(corner)}\n.temp {corner.temp}\n")
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header),
                                "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": corner.name,
                                "SIGNOFF_VDD": str(corner.vdd)}
    done = subprocess.run([sys.executable, str(BENCH), "aglet_plat_1", str(liberty)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def printed(output, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)$", output, re.M)]


def test_schematic_at_ss_within_the_row(tmp_path):
    code, output = bench(tmp_path, SCHEMATIC, stand_in(tmp_path))
    assert code == 0, output[-2000:]
    ratios = printed(output, "ratio")
    assert len(ratios) == 2 and all(1.25 <= ratio <= 2.0 for ratio in ratios), output
    assert abs(printed(output, "stage_sum_error_pct")[0]) < 1
    assert printed(output, "hold_penalty_ps") == pytest.approx([50.0])


def test_schematic_with_one_stage_fewer_fails_the_row(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "cells", copy / "cells")
    shutil.copytree(ROOT / "aglet", copy / "aglet")
    subprocess.run(["patch", "-s", "-p1", "-i", str(FAULT)], cwd=copy, check=True)
    code, output = bench(tmp_path, copy / "cells" / "aglet_plat_1.cdl", stand_in(tmp_path))
    assert code == 0, output[-2000:]
    assert "0 delay stage(s)" in output
    ratios = printed(output, "ratio")
    assert len(ratios) == 2 and all(ratio < 1.25 for ratio in ratios), output


def test_missing_environment_fails(tmp_path):
    done = subprocess.run([sys.executable, str(BENCH), "aglet_plat_1", str(LIBERTY)], cwd=ROOT,
                          env={"PATH": os.environ["PATH"]}, capture_output=True, text=True)
    assert done.returncode == 2
    assert "SIGNOFF_DIR" in done.stderr


def test_missing_netlist_fails(tmp_path):
    code, output = bench(tmp_path, tmp_path / "none.spice", stand_in(tmp_path))
    assert code == 1
    assert "none.spice" in output
