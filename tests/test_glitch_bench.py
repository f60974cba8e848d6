import re
import shutil
import subprocess
from pathlib import Path

import pytest

from aglet.characterise import corners, ngspice

ROOT = Path(__file__).resolve().parent.parent
# The tt section of the kit's model library alone, which ngspice loads in a fraction of the time of .lib
MODELS = ngspice.models(corners.corner("tt_025C_1v80"))
DECK = ROOT / "benches" / "glitch_tspcff_1.sp"
CYCLE = ROOT / "benches" / "glitch_cycle.inc"
FAULT = ROOT / "tests" / "faults" / "glitch_clock_at_qn.patch"


def run(folder, schematic, body, cycle=CYCLE.read_text()):
    """The bench on a schematic at tt, 25 C, as signoff would run it on a netlist: (exit code, output)."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    title, rest = body.split("\n", 1)
    rest = rest.replace(".include benches/glitch_cycle.inc", f".include {folder / 'cycle.inc'}")
    (folder / "cycle.inc").write_text(cycle)
    (folder / "deck.sp").write_text(f"{title}\n{MODELS}\n.temp 25\n.include {schematic}\n{rest}")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def q_peak(output):
    found = re.findall(r"^q_peak\s*=\s*(\S+)", output, re.M)
    assert len(found) == 1, output[-2000:]
    return float(found[0])


def worst_window(output):
    windows = {name: float(value) for name, value in re.findall(r"^x_(q[01]_\w+)\s*=\s*(\S+)", output, re.M)}
    assert len(windows) == 10, output[-2000:]
    assert q_peak(output) == pytest.approx(max(windows.values()), rel=1e-5)
    return max(windows, key=windows.get)


def test_clean_cell_stays_under_the_bound(tmp_path):
    code, output = run(tmp_path, ROOT / "cells" / "aglet_tspcff_1.cdl", DECK.read_text())
    assert code == 0, output[-2000:]
    assert q_peak(output) < 0.2
    assert worst_window(output).startswith("q1_")  # the greatest comes from a late window


def test_pulsed_latch_stays_under_the_bound(tmp_path):
    deck = ROOT / "benches" / "glitch_plat_1.sp"
    code, output = run(tmp_path, ROOT / "cells" / "aglet_plat_1.cdl", deck.read_text())
    assert code == 0, output[-2000:]
    assert q_peak(output) < 0.2
    worst_window(output)


def test_clock_nfet_at_qn_pulses_q(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "cells", copy / "cells")
    subprocess.run(["patch", "-s", "-p1", "-i", str(FAULT)], cwd=copy, check=True)
    code, output = run(tmp_path / "run", copy / "cells" / "aglet_tspcff_1.cdl", DECK.read_text())
    assert code == 0, output[-2000:]
    assert q_peak(output) > 0.5
    assert worst_window(output).startswith("q0_")  # and here from an early one


def test_run_cut_short_fails(tmp_path):
    cycle = CYCLE.read_text().replace("tran 10p 50n 0 20p", "tran 10p 30n 0 20p")
    assert cycle != CYCLE.read_text()
    code, output = run(tmp_path, ROOT / "cells" / "aglet_tspcff_1.cdl", DECK.read_text(), cycle)
    assert code != 0
    assert "Error: the run ended before the last window" in output
    assert not re.search(r"^q_peak\s*=", output, re.M)
