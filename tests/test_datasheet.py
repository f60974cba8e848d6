import json
import re
import shutil
import subprocess
from pathlib import Path

import gdstk
import pytest

from aglet import datasheet
from aglet.cells import aglet_tspcff_1
from aglet.datasheet import DatasheetError, Run, Sources

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUN = CASES / "datasheet_run"
REVISION = ("abc1234", False)


@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    return folder


def edit_report(folder, change):
    path = folder / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


def sheet(folder, cell="aglet_tspcff_1", **paths):
    return datasheet.write_sheet(cell, Sources(root=ROOT, **paths), Run(folder, ROOT), REVISION)


def remove_lines(path, pattern):
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not re.search(pattern, line)))


# WRITING

def test_sheet_of_the_flip_flop(run_folder):
    text = sheet(run_folder)
    assert "| area (um2) | 15.00 | 20.02 |" in text
    assert "| tt_025C_1v80 | 0 | 15.00 | 50.00 | 20.00 | 0.3000 |" in text
    assert "| ss_100C_1v60 | 1 | 24.00 | 72.00 | 36.00 | 0.3333 |" in text
    assert "| tt_025C_1v80 | 22.00 | 8.000 | 8.500 |" in text
    assert "| tt_025C_1v80, 125 C | yes | 50.00 | high_q1_changed (CLK high, Q at 1, D changed after the edge) |" in text
    assert "| ss_100C_1v60, 125 C | yes | 200.0 | low_q0_held (CLK low, Q at 0, D held) |" in text
    assert "| ss_100C_1v60 | 0.01500 |" in text
    assert "Every pfet is sky130_fd_pr__pfet_01v8_hvt." in text
    assert "at commit abc1234, which ended OPEN" in text
    assert "Pulse at the latch gate" not in text


def test_timing_from_both_libraries(run_folder):
    text = sheet(run_folder)
    row = next(line for line in text.splitlines() if line.startswith("| CLK to Q, Q rising |"))
    assert row == "| CLK to Q, Q rising | 96.52 | 269.2 | 162.0 | 565.7 |"


def test_sheet_of_the_pulsed_latch(run_folder):
    text = sheet(run_folder, "aglet_plat_1")
    assert "| 0.01 | 300.0 | 1.500 |" in text
    assert "| 1.0 | 320.0 | 1.600 |" in text
    assert "at ss_100C_1v60 against the latch's minimum transparent time (200.0 ps)" in text
    assert "| ss_100C_1v60 | 500.0 |" in text
    assert "Retention" not in text


def test_uncommitted_changes_are_named(run_folder):
    text = datasheet.write_sheet("aglet_tspcff_1", Sources(root=ROOT), Run(run_folder, ROOT), ("abc1234", True))
    assert "at commit abc1234 with uncommitted changes" in text


# REFUSED RUNS

@pytest.mark.parametrize("verdict", ["PARTIAL", "FAIL", None])
def test_a_run_that_is_not_whole_fails(run_folder, verdict):
    edit_report(run_folder, lambda report: report.update(verdict=verdict))
    with pytest.raises(DatasheetError, match=f"verdict is {verdict}"):
        Run(run_folder, ROOT)


def test_missing_report_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no report"):
        Run(tmp_path, ROOT)


def test_garbled_report_fails(run_folder):
    (run_folder / "report.json").write_text('{"verdict": "OPEN", ')
    with pytest.raises(DatasheetError, match="not JSON"):
        Run(run_folder, ROOT)


def test_missing_spec_section_fails(run_folder):
    edit_report(run_folder, lambda report: report["checks"].pop("spec"))
    with pytest.raises(DatasheetError, match="no spec check"):
        Run(run_folder, ROOT)


def test_missing_area_figure_fails(run_folder):
    edit_report(run_folder, lambda report: report["figures"].pop("aglet_tspcff_1.area_um2"))
    with pytest.raises(DatasheetError, match="no figure aglet_tspcff_1.area_um2"):
        sheet(run_folder)


def test_missing_values_fail(run_folder):
    (run_folder / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="no spec values"):
        Run(run_folder, ROOT)


def test_garbled_value_fails(run_folder):
    path = run_folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace("22.0,fJ", "twenty,fJ"))
    with pytest.raises(DatasheetError, match="'twenty' is not a number"):
        Run(run_folder, ROOT)


def test_missing_bench_figure_fails(run_folder):
    remove_lines(run_folder / "spec" / "values.csv", r"^energy_tspcff_1_a05,ss_100C_1v60")
    with pytest.raises(DatasheetError, match="no value of bench figure energy_tspcff_1_a05 at ss_100C_1v60"):
        sheet(run_folder)


def test_a_value_the_report_does_not_hold_fails(run_folder):
    edit_report(run_folder, lambda report: report["figures"].update({"spec.energy_tspcff_1_a0": 99.0}))
    with pytest.raises(DatasheetError, match="report's energy_tspcff_1_a0 of 99.0"):
        sheet(run_folder)


def test_missing_held_figure_fails(run_folder):
    remove_lines(run_folder / "spec" / "energy_tspcff_1" / "ss_100C_1v60" / "run.log", r"^d1_fj")
    with pytest.raises(DatasheetError, match="energy_tspcff_1 at ss_100C_1v60: missing: d1_fj"):
        sheet(run_folder)


def test_held_figure_printed_twice_fails(run_folder):
    path = run_folder / "spec" / "energy_tspcff_1" / "tt_025C_1v80" / "run.log"
    path.write_text(path.read_text() + "d0_fj = 1.0\n")
    with pytest.raises(DatasheetError, match="d0_fj printed twice"):
        sheet(run_folder)


def test_held_figures_at_another_supply_fail(run_folder):
    path = run_folder / "spec" / "energy_tspcff_1" / "ss_100C_1v60" / "run.log"
    path.write_text(path.read_text().replace("1.600000e+00", "1.800000e+00"))
    with pytest.raises(DatasheetError, match="ran at 1.8 V, not the corner's 1.6 V"):
        sheet(run_folder)


def test_missing_bench_log_fails(run_folder):
    shutil.rmtree(run_folder / "spec" / "retention_tspcff_1" / "ss_100C_1v60_temp_125")
    with pytest.raises(DatasheetError, match="0 folders of bench retention_tspcff_1 at ss_100C_1v60"):
        sheet(run_folder)


def test_worst_case_against_interval(run_folder):
    path = run_folder / "spec" / "retention_tspcff_1" / "tt_025C_1v80_temp_125" / "post.log"
    path.write_text(path.read_text().replace("held 50 us", "held 300 us"))
    with pytest.raises(DatasheetError, match="worst case does not match safe_us"):
        sheet(run_folder)


def test_unknown_retention_case_fails(run_folder):
    path = run_folder / "spec" / "retention_tspcff_1" / "tt_025C_1v80_temp_125" / "post.log"
    path.write_text(path.read_text().replace("worst case: high_q1_changed", "worst case: high_q1_drifted"))
    with pytest.raises(DatasheetError, match="unknown retention case high_q1_drifted"):
        sheet(run_folder)


def test_pulse_ratio_without_its_slew_fails(run_folder):
    path = run_folder / "spec" / "pulse_plat_1" / "ss_100C_1v60" / "command.log"
    path.write_text(path.read_text().replace("  (at a 1.0 ns CLK slew)\n", ""))
    with pytest.raises(DatasheetError, match="ratio = 1.6 has no note"):
        sheet(run_folder, "aglet_plat_1")


def test_changed_input_fails(run_folder, tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "x.cdl").write_text("* changed\n")
    edit_report(run_folder, lambda report: report.update(inputs={"cells/x.cdl": "0" * 64}))
    with pytest.raises(DatasheetError, match="cells/x.cdl has changed since the run read it"):
        Run(run_folder, tmp_path)
    edit_report(run_folder, lambda report: report.update(inputs={"cells/y.cdl": "0" * 64}))
    with pytest.raises(DatasheetError, match="the run read cells/y.cdl, which is no longer there"):
        Run(run_folder, tmp_path)
    edit_report(run_folder, lambda report: report.update(inputs={}))
    with pytest.raises(DatasheetError, match="lists no inputs"):
        Run(run_folder, tmp_path)


def test_cell_missing_from_liberty_fails(run_folder, tmp_path):
    for corner in ("tt_025C_1v80", "ss_100C_1v60"):
        text = (ROOT / "lib" / f"aglet__{corner}.lib").read_text()
        (tmp_path / f"{corner}.lib").write_text(text.replace('cell ("aglet_tspcff_1")', 'cell ("aglet_other_1")'))
    with pytest.raises(DatasheetError, match="has no cell aglet_tspcff_1"):
        sheet(run_folder, liberty=str(tmp_path / "{corner}.lib"))


def test_table_point_missing_fails(run_folder, monkeypatch):
    monkeypatch.setitem(datasheet.AXES, "related_pin_transition", 0.02)
    with pytest.raises(DatasheetError, match="has no point 0.02"):
        sheet(run_folder)


def test_pfet_01v8_needs_its_record(run_folder, tmp_path, monkeypatch):
    text = (ROOT / "cells" / "aglet_tspcff_1.cdl").read_text()
    (tmp_path / "lvt.cdl").write_text(text.replace("Xp_out Q qn VPWR VPB sky130_fd_pr__pfet_01v8_hvt",
                                                   "Xp_out Q qn VPWR VPB sky130_fd_pr__pfet_01v8"))
    with pytest.raises(DatasheetError, match=r"uses sky130_fd_pr__pfet_01v8 \(Xp_out\)"):
        sheet(run_folder, schematic=str(tmp_path / "lvt.cdl"))
    monkeypatch.setattr(aglet_tspcff_1, "PFET_01V8", "It saves 1 fJ a cycle (a stand-in record).", raising=False)
    text = sheet(run_folder, schematic=str(tmp_path / "lvt.cdl"))
    assert "Xp_out are sky130_fd_pr__pfet_01v8. It saves 1 fJ a cycle (a stand-in record)." in text
    assert "Every pfet" not in text


def test_pending_rows_of_the_cell(tmp_path):
    (tmp_path / "pending").write_text("# rows\nplan:miss:aglet_tspcff_1/leak  it leaks\n"
                                      "plan:miss:aglet_tspcff_10/leak  another cell\naglet:spec:retention_tspcff_1  x\n")
    rows = datasheet.pending_rows(Sources(root=tmp_path, pending="pending"), "aglet_tspcff_1")
    assert rows == [("plan:miss:aglet_tspcff_1/leak", "it leaks")]


# COMPARISON

COMMITTED = "# cell\n\n| figure | value |\n|---|---|\n| energy | {value} |\n\nFrom the run at commit abc1234, which ended OPEN.\n"


@pytest.mark.parametrize("value, passes", [("100.9", True), ("101.1", False), ("99.10", True), ("98.90", False)])
def test_one_percent_both_ways(value, passes):
    problems = datasheet.compare(COMMITTED.format(value=value), COMMITTED.format(value="100.0"), "sheet")
    assert (problems == []) == passes
    if not passes:
        assert f"{value} is more than 1% from the run's 100.0" in problems[0]


def test_other_commit_passes_and_uncommitted_changes_fail():
    regenerated = COMMITTED.format(value="1.0").replace("abc1234", "def5678")
    assert datasheet.compare(COMMITTED.format(value="1.0"), regenerated, "sheet") == []
    dirty = COMMITTED.format(value="1.0").replace("abc1234", "abc1234 with uncommitted changes")
    assert "uncommitted changes" in datasheet.compare(dirty, regenerated, "sheet")[0]


def test_changed_text_fails():
    regenerated = COMMITTED.format(value="1.0").replace("energy", "leakage")
    assert "text differs" in datasheet.compare(COMMITTED.format(value="1.0"), regenerated, "sheet")[0]
    assert "lines" in datasheet.compare(COMMITTED.format(value="1.0"), regenerated + "\nmore\n", "sheet")[0]


def test_zero_against_a_figure_fails():
    assert datasheet.compare(COMMITTED.format(value="0"), COMMITTED.format(value="0.001"), "sheet")
    assert datasheet.compare(COMMITTED.format(value="0.001"), COMMITTED.format(value="0"), "sheet")


def test_names_are_not_figures():
    line = "| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | high_q1_changed | R1 | 116c8db |"
    assert datasheet.NUMBER.findall(line) == []
    assert datasheet.NUMBER.findall("| -35.94 | 1.5e-3 | 12 |") == ["-35.94", "1.5e-3", "12"]


def make_sheets(folder, names, text="x 1.0\n"):
    folder.mkdir(exist_ok=True)
    for name in names:
        (folder / f"{name}.md").write_text(text)
        for picture in ("layout", "capture"):
            (folder / f"{name}_{picture}.png").write_bytes(b"png")


def test_check_of_the_committed_sheets(tmp_path):
    built, committed = tmp_path / "built", tmp_path / "committed"
    make_sheets(built, ["aglet_a_1", "aglet_b_1"])
    make_sheets(committed, ["aglet_a_1", "aglet_b_1"])
    assert datasheet.check(["aglet_a_1", "aglet_b_1"], built, committed) == []

    (committed / "aglet_b_1.md").unlink()
    assert datasheet.check(["aglet_a_1", "aglet_b_1"], built, committed) == [
        f"aglet_b_1 has no datasheet {committed / 'aglet_b_1.md'}"]

    make_sheets(committed, ["aglet_b_1", "aglet_old_1"])
    assert "aglet_old_1, which is not a drawn cell" in datasheet.check(["aglet_a_1", "aglet_b_1"], built, committed)[0]

    (committed / "aglet_old_1.md").unlink()
    (committed / "aglet_a_1_capture.png").unlink()
    (committed / "aglet_b_1_layout.png").write_bytes(b"0" * (datasheet.PICTURE_LIMIT + 1))
    problems = datasheet.check(["aglet_a_1", "aglet_b_1"], built, committed)
    assert problems[0] == f"aglet_a_1 has no picture {committed / 'aglet_a_1_capture.png'}"
    assert "over 150000" in problems[1]


def test_commit_and_its_changes(tmp_path):
    def git(*words):
        subprocess.run(["git", *words], cwd=tmp_path, check=True, capture_output=True)

    git("init", "-q")
    (tmp_path / "doc" / "cells").mkdir(parents=True)
    (tmp_path / "a.txt").write_text("a\n")
    (tmp_path / "doc" / "cells" / "x.md").write_text("x\n")
    git("add", ".")
    git("-c", "user.name=test", "-c", "user.email=test@localhost", "commit", "-q", "-m", "first")
    head, dirty = datasheet.commit(tmp_path)
    assert re.fullmatch(r"[0-9a-f]{7}", head) and not dirty
    (tmp_path / "doc" / "cells" / "x.md").write_text("y\n")
    assert not datasheet.commit(tmp_path)[1]
    (tmp_path / "a.txt").write_text("b\n")
    assert datasheet.commit(tmp_path)[1]


def test_stamp_of_the_run(tmp_path):
    stamp = tmp_path / "build" / "commit.txt"
    datasheet.write_stamp(stamp, ROOT)
    head, dirty = datasheet.read_stamp(stamp)
    assert (head, dirty) == datasheet.commit(ROOT)
    stamp.write_text("abc1234\nuncommitted changes\n")
    assert datasheet.read_stamp(stamp) == ("abc1234", True)
    for text in ("", "main\n", "abc1234\nchanged\n"):
        stamp.write_text(text)
        with pytest.raises(DatasheetError, match="expected a commit"):
            datasheet.read_stamp(stamp)
    with pytest.raises(DatasheetError, match="run make first"):
        datasheet.read_stamp(tmp_path / "none.txt")


def test_no_git_checkout_fails(tmp_path):
    with pytest.raises(DatasheetError, match="cannot name the run's commit"):
        datasheet.commit(tmp_path)


# PICTURES

def test_capture_of_the_schematic(tmp_path):
    out = tmp_path / "capture.png"
    datasheet.capture_picture("aglet_tspcff_1", ROOT / "cells" / "aglet_tspcff_1.cdl", ("x", "y", "qn"),
                              tmp_path / "run", out)
    assert 0 < out.stat().st_size < datasheet.PICTURE_LIMIT
    datasheet.label(out, "Generated by a test")
    data = out.read_bytes()
    assert data[37:41] == b"tEXt" and b"Software\0Generated by a test" in data
    with pytest.raises(DatasheetError, match="not a PNG"):
        datasheet.label(tmp_path / "run" / "deck.sp", "x")


def test_capture_that_never_captures_fails(tmp_path):
    netlist = tmp_path / "stuck.spice"
    netlist.write_text(".subckt aglet_tspcff_1 CLK D VGND VNB VPB VPWR Q\nrq Q VGND 1k\n.ends\n")
    with pytest.raises(DatasheetError, match="not from 0 to 1"):
        datasheet.capture_picture("aglet_tspcff_1", netlist, (), tmp_path / "run", tmp_path / "capture.png")


def test_capture_of_a_missing_node_fails(tmp_path):
    with pytest.raises(DatasheetError, match="capture run of aglet_tspcff_1"):
        datasheet.capture_picture("aglet_tspcff_1", ROOT / "cells" / "aglet_tspcff_1.cdl", ("nowhere",),
                                  tmp_path / "run", tmp_path / "capture.png")


def test_layout_picture(tmp_path):
    library = gdstk.Library()
    cell = library.new_cell("box")
    cell.add(gdstk.rectangle((0, 0), (2, 1), layer=68, datatype=20))
    library.write_gds(tmp_path / "box.gds")
    datasheet.layout_picture(tmp_path / "box.gds", tmp_path / "box.png")
    assert (tmp_path / "box.png").read_bytes().startswith(b"\x89PNG")
    with pytest.raises(DatasheetError, match="no .*missing.gds"):
        datasheet.layout_picture(tmp_path / "missing.gds", tmp_path / "missing.png")


def test_garbled_waveforms_fail(tmp_path):
    data = tmp_path / "capture.txt"
    data.write_text("1e-9 0.0 1e-9 nan?\n")
    with pytest.raises(DatasheetError, match="cannot read the capture run's waveforms"):
        datasheet.plot("aglet_tspcff_1", data, ["CLK", "D"], datasheet.CORNERS["tt_025C_1v80"], tmp_path / "x.png")
    data.write_text("1e-9 0.0\n")
    with pytest.raises(DatasheetError, match="expected 2 pairs"):
        datasheet.plot("aglet_tspcff_1", data, ["CLK", "D"], datasheet.CORNERS["tt_025C_1v80"], tmp_path / "x.png")
