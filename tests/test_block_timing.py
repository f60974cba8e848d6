import pytest

from block import timing

CASES = timing.ROOT / "tests" / "cases"
GOOD = """\
Startpoint: first (rising edge-triggered flip-flop clocked by clk)
figure setup_slack 1.25
figure hold_slack 0.31
figure shift_gate_setup_slack 1.5
figure word_gate_setup_slack 1.6
figure period 2
figure slew_violations 0
figure capacitance_violations 0
"""


def run_pair(tmp_path, period=2.0, sdc=None):
    return timing.run("tt_025C_1v80", CASES / "timing_pair.v", CASES / "timing_pair.spef",
                      sdc or CASES / "timing_pair.sdc", tmp_path)


# READER
def test_figures_of_a_good_log():
    found = timing.figures(GOOD)
    assert found == {"setup_slack": 1.25, "hold_slack": 0.31, "shift_gate_setup_slack": 1.5,
                     "word_gate_setup_slack": 1.6, "period": 2.0, "slew_violations": 0.0,
                     "capacitance_violations": 0.0}


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("figure hold_slack 0.31\n", ""), "missing: hold_slack"),
    (lambda text: text.replace("0.31", "0.3.1"), "unparsed line"),
    (lambda text: text.replace("1.5\n", "inf\n"), "unparsed line"),
    (lambda text: text.replace("figure period 2", "figure period"), "unparsed line"),
    (lambda text: text + "figure setup_slack 1.0\n", "printed twice"),
    (lambda text: text + "figure slack 1.0\n", "unknown figure"),
    (lambda text: "Error: deser.sdc line 4, get_cells shift_bit* not found.\n" + text, "sta reported"),
    (lambda text: "Warning: deser.spef line 9, net middle not found.\n" + text, "sta reported"),
    (lambda text: "", "missing"),
])
def test_broken_log_is_refused(edit, message):
    with pytest.raises(timing.Unjudged, match=message):
        timing.figures(edit(GOOD))


# JUDGE
def test_slack_just_under_zero_fails():
    found = timing.figures(GOOD)
    assert timing.faults(found, 2.0) == []
    for name in timing.SLACKS:
        assert timing.faults({**found, name: 0.0}, 2.0) == []
        assert timing.faults({**found, name: -0.001}, 2.0) == [f"{name} -0.001 ns"]


@pytest.mark.parametrize("name, text", [("slew_violations", "1 slew violations"),
                                        ("capacitance_violations", "1 capacitance violations")])
def test_one_limit_violation_fails(name, text):
    found = timing.figures(GOOD)
    assert timing.faults({**found, name: 1.0}, 2.0) == [text]


def test_another_period_fails():
    found = timing.figures(GOOD)
    assert timing.faults({**found, "period": 2.0001}, 2.0) == ["clock period 2.0001 ns, not 2 ns"]


@pytest.mark.parametrize("failing", ["tt_025C_1v80", "ss_100C_1v60"])
def test_one_failing_corner_fails_the_run(tmp_path, monkeypatch, failing, capsys):
    good = timing.figures(GOOD)
    results = {corner: dict(good) for corner in timing.CORNERS}
    results[failing]["hold_slack"] = -0.02
    monkeypatch.setattr(timing, "run", lambda corner, *args: results[corner])
    assert timing.main(["--period", "2", "--out", str(tmp_path)]) == 1
    assert f"{failing}: hold_slack -0.020 ns" in capsys.readouterr().err
    assert "| -0.020 |" in (tmp_path / "timing.md").read_text()


def test_a_corner_that_cannot_run_fails(tmp_path, monkeypatch, capsys):
    def run(corner, *args):
        if corner == "ss_100C_1v60":
            raise timing.Unjudged("sta exited with 1")
        return timing.figures(GOOD)
    monkeypatch.setattr(timing, "run", run)
    assert timing.main(["--period", "2", "--out", str(tmp_path)]) == 1
    assert "ss_100C_1v60: sta exited with 1" in capsys.readouterr().err


# RUNS
def test_sta_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(timing.Unjudged, match="sta is not on PATH"):
        run_pair(tmp_path)


def test_missing_parasitics_fail(tmp_path):
    with pytest.raises(timing.Unjudged, match="missing: .*nothing.spef"):
        timing.run("tt_025C_1v80", CASES / "timing_pair.v", tmp_path / "nothing.spef",
                   CASES / "timing_pair.sdc", tmp_path)


def test_pair_against_hand_calculation(tmp_path):
    # Kit tt Liberty, sky130_fd_sc_hd__dfxtp_1 at CLK slew 0.01 ns (first row of each table).
    # Hold, first to second: Q rise into D (0.001678 pF) is 0.2759120 + 0.17304 * 0.0153769 = 0.27857 ns
    # with a slew of 0.0298911 + 0.17304 * 0.0176173 = 0.03294 ns, and hold_rising's rise_constraint at that
    # D slew is -0.0285176 + 0.04682 * -0.1031412 = -0.03335 ns, so the slack is 0.31192 ns.
    # Setup, second to the port q: Q rise into two GATE pins (2 * 0.001778 pF) is
    # 0.2912889 + 0.021816 * 0.0367103 = 0.29209 ns, and 2.0 - 0.5 - 0.29209 = 1.20791 ns.
    found = run_pair(tmp_path)
    assert found["hold_slack"] == pytest.approx(0.31192, rel=0.01)
    assert timing.faults(found, 2.0) == []
    assert found["setup_slack"] == pytest.approx(1.20791, rel=0.01)
    assert (tmp_path / "deser.sdf").read_text().startswith("(DELAYFILE")


def test_short_period_fails(tmp_path):
    sdc = tmp_path / "short.sdc"
    sdc.write_text((CASES / "timing_pair.sdc").read_text().replace("-period 2.0", "-period 0.6"))
    found = run_pair(tmp_path, sdc=sdc)
    assert found["period"] == pytest.approx(0.6)
    assert "setup_slack" in " ".join(timing.faults(found, 0.6))


def test_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "garbled.v"
    netlist.write_text((CASES / "timing_pair.v").read_text().replace("endmodule", ""))
    with pytest.raises(timing.Unjudged):
        timing.run("tt_025C_1v80", netlist, CASES / "timing_pair.spef", CASES / "timing_pair.sdc", tmp_path)
