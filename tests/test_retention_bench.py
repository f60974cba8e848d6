import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from aglet.characterise import corners, ngspice

ROOT = Path(__file__).resolve().parent.parent
# The tt section of the kit's model library alone, which ngspice loads in a fraction of the time of .lib
MODELS = ngspice.models(corners.corner("tt_025C_1v80"))
sys.path.insert(0, str(ROOT / "benches"))
import retention  # noqa: E402

DECK = ROOT / "benches" / "retention_tspcff_1.sp"
SCRIPT = ROOT / "benches" / "retention.py"
SYNTHETIC = ROOT / "tests" / "cases" / "retention_synthetic_run.txt"
NETLIST = ROOT / "build" / "extracted" / "aglet_tspcff_1.spice"
VDD = 1.8
TEMP = 125


# POST-PROCESSING ON SYNTHETIC LOGS

def post(folder, text):
    """The bench's post on a log, as signoff runs it: (exit code, figures, output)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(text)
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    return done.returncode, figures, done.stdout + done.stderr


def refused(folder, text):
    code, figures, output = post(folder, text)
    assert code != 0, output
    assert "kept" not in figures and "safe_us" not in figures, output
    return output


def base():
    return SYNTHETIC.read_text()


def with_fields(text, number, case, **fields):
    """The log with fields of one retention trial line changed."""
    pattern = re.compile(rf"^trial retention {number} {case} .*$", re.M)
    line = pattern.search(text)
    assert line, (number, case)
    changed = line[0]
    for name, value in fields.items():
        changed, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", changed)
        assert count == 1, name
    return text.replace(line[0], changed)


def with_trials(text, case, lines):
    """The log with every retention trial of one case replaced by these lines, before the end marker."""
    text = re.sub(rf"^trial retention \d+ {case} .*\n", "", text, flags=re.M)
    return text.replace(retention.DONE, "\n".join(lines) + "\n" + retention.DONE)


def test_synthetic_run_is_kept(tmp_path):
    code, figures, output = post(tmp_path, base())
    assert code == 0, output
    assert figures["kept"] == 1
    assert figures["safe_us"] == 48.69
    assert figures["safe_us_low_q0_held"] == 273.83
    assert figures["safe_us_low_q1_held"] == retention.CAP_US
    assert "worst case: high_q1_changed, held 48.69 us and failed at 74.98 us" in output


def test_log_read_from_an_argument_gives_the_same(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(SYNTHETIC)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout == post(tmp_path, base())[2]


@pytest.mark.parametrize("field, value, kept", [("q", 0.199, 1), ("q", 0.201, 0), ("next", 0.199, 1),
                                                ("next", 0.201, 0), ("y", 0.001, 1), ("y", -0.001, 0)])
def test_one_step_past_each_limit_at_1_us(tmp_path, field, value, kept):
    text = with_fields(base(), 1, "high_q0_changed", **{field: value, "ok": kept})
    if not kept:
        text = with_fields(text, 2, "high_q0_changed", stall_us=0.5)
    code, figures, output = post(tmp_path, text)
    assert code == 0, output
    assert figures["kept"] == kept
    assert figures["safe_us"] == (48.69 if kept else 0.5)


def test_stall_failing_at_0_99_us_is_not_kept(tmp_path):
    trials = ["trial retention 1 low_q1_held stall_us=1 q=0.00142 next=0 x=- y=- qn=-0.01 ok=0",
              "trial retention 2 low_q1_held stall_us=0.5 q=0.00142 next=0 x=- y=- qn=0.2 ok=1",
              "trial retention 3 low_q1_held stall_us=0.98 q=0.00142 next=0 x=- y=- qn=0.001 ok=1",
              "trial retention 4 low_q1_held stall_us=0.99 q=0.00142 next=0 x=- y=- qn=-0.001 ok=0"]
    code, figures, output = post(tmp_path, with_trials(base(), "low_q1_held", trials))
    assert code == 0, output
    assert figures["kept"] == 0
    assert figures["safe_us"] == 0.98
    assert "failed at 1 us: low_q1_held" in output


def test_stall_failing_at_1_01_us_is_kept(tmp_path):
    trials = ["trial retention 1 low_q1_held stall_us=1 q=0.00142 next=0 x=- y=- qn=0.001 ok=1",
              "trial retention 2 low_q1_held stall_us=1000 q=1 next=0 x=- y=- qn=-0.4 ok=0",
              "trial retention 3 low_q1_held stall_us=1.01 q=0.00142 next=0 x=- y=- qn=-0.001 ok=0"]
    code, figures, output = post(tmp_path, with_trials(base(), "low_q1_held", trials))
    assert code == 0, output
    assert figures["kept"] == 1
    assert figures["safe_us"] == 1
    assert "worst case: low_q1_held, held 1 us and failed at 1.01 us" in output


def test_least_interval_in_both_orders(tmp_path):
    code, figures, output = post(tmp_path / "first", base())
    assert code == 0, output
    assert (figures["safe_us"], figures["safe_us_low_q0_held"]) == (48.69, 273.83)
    assert "worst case: high_q1_changed" in output

    trials = ["trial retention 1 low_q0_held stall_us=1 q=0.00078 next=0 x=- y=- qn=0.46376 ok=1",
              "trial retention 2 low_q0_held stall_us=1000 q=0.99785 next=6E-05 x=- y=- qn=-0.23556 ok=0",
              "trial retention 3 low_q0_held stall_us=31.62 q=0.00078 next=0 x=- y=- qn=0.01 ok=1",
              "trial retention 4 low_q0_held stall_us=40 q=0.00078 next=0 x=- y=- qn=-0.01 ok=0"]
    code, figures, output = post(tmp_path / "second", with_trials(base(), "low_q0_held", trials))
    assert code == 0, output
    assert (figures["safe_us"], figures["safe_us_high_q1_changed"]) == (31.62, 48.69)
    assert "worst case: low_q0_held" in output


def test_every_case_at_the_cap(tmp_path):
    text = base()
    for case in ("high_q1_changed", "low_q0_held"):
        text = with_fields(text, 2, case, q=0.001, **{node: 0.1 for node in retention.CASES[case]}, ok=1)
        text = re.sub(rf"^trial retention [3-9] {case} .*\n", "", text, flags=re.M)
    code, figures, output = post(tmp_path, text)
    assert code == 0, output
    assert figures["safe_us"] == retention.CAP_US
    assert "every case held to the cap of 1000 us, so safe_us is the cap" in output


def test_setup_limit_is_the_least_pass_in_any_order(tmp_path):
    lines = re.findall(r"^trial setup .*\n", base(), re.M)
    text = re.sub(r"^trial setup .*\n", "", base(), flags=re.M)
    text = text.replace("setup_rise_ps", "".join(reversed(lines)) + "setup_rise_ps", 1)
    assert retention.judge(text).setup_ps == {"rise": 250, "fall": 250}


# PUSH-OUT RULE

def test_push_out_of_9_9_percent_passes_and_10_1_percent_fails():
    assert not retention.pushed_out(109.9, 100.0)
    assert retention.pushed_out(110.1, 100.0)
    trial = retention.SetupTrial(3, "rise", 250.0, 109.9, 0.0, 0.0, True)
    assert retention.capture_passes(trial, 100.0)
    assert not retention.capture_passes(dataclasses.replace(trial, delay_ps=110.1), 100.0)


def test_push_out_in_the_log(tmp_path):
    line = "trial setup 3 rise tsu_ps=250 delay_ps=151 before=0.0099 after=0 ok=1"
    assert line in base()
    inside = base().replace(line, line.replace("delay_ps=151", "delay_ps=164.85"))  # reference 150 ps
    assert retention.judge(inside).setup_ps["rise"] == 250

    outside = base().replace(line, line.replace("delay_ps=151", "delay_ps=165.15").replace("ok=1", "ok=0"))
    outside = outside.replace("setup_rise_ps = 250", "setup_rise_ps = 500")
    assert retention.judge(outside).setup_ps["rise"] == 500

    output = refused(tmp_path, base().replace(line, line.replace("delay_ps=151", "delay_ps=165.15")))
    assert "disagree on D rise step 3" in output


# INPUTS THAT MUST BE REFUSED

def test_missing_case_fails(tmp_path):
    text = re.sub(r"^trial retention \d+ low_q1_setup .*\n", "", base(), flags=re.M)
    assert "no trial of low_q1_setup" in refused(tmp_path, text)


def test_truncated_log_fails(tmp_path):
    text = base()
    cut = text.index("trial retention 2 high_q1_held") + 30
    assert "unparsed line" in refused(tmp_path / "mid_line", text[:cut])
    assert "ends before" in refused(tmp_path / "whole_lines", text[:text.index("trial retention 3")])


def test_non_converged_run_fails(tmp_path):
    stuck = ('doAnalyses: TRAN:  Timestep too small; time = 3.16228e-05, timestep = 1.25e-19: '
             'trouble with node "xhigh_q1_changed.y"\ntran simulation(s) aborted\n')
    text = base().replace("trial retention 4 high_q1_changed", stuck + "trial retention 4 high_q1_changed")
    assert "Timestep too small" in refused(tmp_path, text)


def test_garbled_line_fails(tmp_path):
    text = base().replace("trial retention 3 high_q1_changed stall_us=31.62 q=0.00491",
                          "trial retention 3 high_q1_changed stall_us=31.62 q=0.0o491")
    assert "unparsed line" in refused(tmp_path, text)


def test_failed_window_measure_fails(tmp_path):
    text = base().replace("trial retention 5 low_q0_held",
                          " meas tran found max v(q_low_q0_held) from=1.2e-08 to=0.00042171 failed!\n"
                          "trial retention 5 low_q0_held")
    assert "failed!" in refused(tmp_path, text)


def test_deck_error_fails(tmp_path):
    text = base().replace("setup_rise_ps = 250", "Error: the setup search is not bracketed\nsetup_rise_ps = 250")
    assert "not bracketed" in refused(tmp_path, text)


def test_verdict_that_disagrees_with_the_figures_fails(tmp_path):
    text = with_fields(base(), 1, "high_q0_changed", q=0.201)
    assert "disagree on high_q0_changed at 1.0 us" in refused(tmp_path, text)


def test_node_judged_that_does_not_float_fails(tmp_path):
    text = with_fields(base(), 1, "low_q1_held", x=0.3)
    assert "must judge exactly qn" in refused(tmp_path, text)


def test_missing_log_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert "kept" not in done.stdout and "run.log" in done.stderr


# THE WHOLE DECK ON THE EXTRACTED CELL

def run_deck(folder, text):
    """An ngspice run of a deck on the extracted cell at tt and 125 C, as signoff would make it: the output."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing: run make views and "
                    "signoff extract signoff/aglet.toml aglet_tspcff_1 before the tests")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    title, rest = text.split("\n", 1)
    (folder / "deck.sp").write_text(f"{title}\n{MODELS}\n.temp {TEMP}\n.include {NETLIST}\n{rest}")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    assert done.returncode == 0, output[-3000:]
    return output


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    output = run_deck(tmp_path_factory.mktemp("retention_tt"), DECK.read_text())
    return output, retention.judge(output)


def test_extracted_cell_keeps_its_state_at_tt(bench, tmp_path):
    output, verdict = bench
    code, figures, printed = post(tmp_path, output)
    assert code == 0, printed
    assert figures["kept"] == 1, printed
    assert figures["safe_us"] == verdict.safe_us >= retention.KEPT_US


# C dV / I ON THE WORST CASE

def wiring_capacitance(node):
    """The extracted capacitors on every piece of a net (NET and NET__*), in farads."""
    total = 0.0
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("C") and len(words) >= 4:
            if any(word == node or word.startswith(node + "__") for word in words[1:3]):
                total += float(words[3])
    return total


def grid_value(grid, axes, levels):
    """Multilinear interpolation of a current on the DC grid."""
    corners = []
    for axis, level in zip(axes, levels):
        step = axis[1] - axis[0]
        index = min(max(int((level - axis[0]) // step), 0), len(axis) - 2)
        corners.append((index, (level - axis[index]) / step))
    value = 0.0
    for bits in range(2 ** len(axes)):
        weight, key = 1.0, []
        for place, (index, fraction) in enumerate(corners):
            high = bits >> place & 1
            weight *= fraction if high else 1 - fraction
            key.append(index + high)
        value += weight * grid[tuple(key)]
    return value


def test_worst_case_agrees_with_c_dv_over_i(bench, tmp_path):
    """The worst case's safe stall against C dV / I, taken in steps because a second floating node moves I."""
    output, verdict = bench
    worst = verdict.worst
    assert worst.fails_us is not None, "every case held to the cap, so no failure is there to compare"
    case = worst.case
    stall, stored, mode = case.split("_")
    sides = retention.CASES[case]
    failed = next(trial for trial in worst.trials if trial.stall_us == worst.fails_us)
    node = min(failed.margins, key=failed.margins.get)
    others = [other for other in sides if other != node]
    q = int(stored[1])
    clk = VDD if stall == "high" else 0.0
    d = VDD * (1 - q if mode == "changed" else q)
    start_ns = 12 if stall == "high" else 22

    # the case's own instance gives the starting levels; a copy with CLK and D at their stall
    # levels and the floating nodes held gives the currents and capacitances
    own = [line for line in DECK.read_text().splitlines()
           if re.match(rf"(VCHA_|VCHB_|VD_|X|CQ_){case} ", line)]
    assert len(own) == 5, own
    if mode == "setup":
        tsu = verdict.setup_ps["rise" if q else "fall"] * 1e-3
        low, high = ("0", "{vdd}") if q else ("{vdd}", "0")
        own[2] = f"VD_{case} d_{case} 0 PWL(0 {low} {10 - tsu}n {low} {{{10 - tsu}n+ramp}} {high})"
    order = [node] + others
    # the failing node from just past VDD/2 to its rail, the others over their own half at a finer step,
    # since the off-current follows a gate level exponentially
    ranges = {name: (0.45, 1.1) if sides[name] else (-0.1, 0.55) for name in order}
    steps = {name: 0.02 if name == node else 0.01 for name in order}
    sweep = " ".join(f"vh_{name} {ranges[name][0] * VDD:.4f} {ranges[name][1] * VDD:.4f} {steps[name] * VDD:.4f}"
                     for name in order)
    lines = [f"C dV / I of {case}", ".param vdd=1.8", ".param ramp={0.1n/0.6}", "VPWR vpwr 0 {vdd}", "VGND vgnd 0 0",
             *own, f"VCLK_HOLD clk_hold 0 {clk}", f"VD_HOLD d_hold 0 {d}",
             "Xhold clk_hold d_hold vgnd vgnd vpwr vpwr q_hold aglet_tspcff_1", "CQ_HOLD q_hold vgnd 2f",
             *(f"VH_{name} xhold.{name} 0 DC 0 AC 0" for name in sides),
             ".control", *(f"let start_{name} = 0" for name in sides), "let level = 0",
             f"tran 10p {start_ns + 0.5}n",
             *(f"meas tran start_{name} find v(x{case}.{name}) at={start_ns}n" for name in sides),
             f"dc {sweep}",
             f"wrdata currents.txt {' '.join(f'i(vh_{name})' for name in order)} {' '.join(f'v(xhold.{name})' for name in order)}",
             f"let level = (start_{node} + {VDD / 2})/2", f"alter vh_{node} dc = $&level"]
    for name in others:
        lines += [f"let level = start_{name}", f"alter vh_{name} dc = $&level"]
    for name in sides:
        lines += [*(f"alter vh_{other} ac = {int(other == name)}" for other in sides),
                  "ac lin 1 1meg 1meg", f"let c_{name} = -imag(i(vh_{name}))/(2*pi*1e6)", f"print c_{name}"]
    lines += ["op", *(f"print i(vh_{name})" for name in sides), "quit 0", ".endc", ".end"]
    folder = tmp_path / "cdvi"
    text = run_deck(folder, "\n".join(lines) + "\n")

    def printed(name):
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
        assert len(found) == 1, (name, text[-3000:])
        return float(found[0])

    start = {name: printed(f"start_{name}") for name in sides}
    capacitance = {name: printed(f"c_{name}") for name in sides}

    # wrdata gives the scale before every column: currents of the nodes in order, then their levels
    rows = [line.split()[1::2] for line in (folder / "currents.txt").read_text().splitlines() if line.strip()]
    rows = [[float(word) for word in row] for row in rows]
    axes = [sorted({round(row[len(order) + place], 6) for row in rows}) for place in range(len(order))]
    assert len(rows) == math.prod(map(len, axes)), "the DC sweep is incomplete"
    grids = {name: {} for name in order}
    for row in rows:
        key = tuple(axis.index(round(row[len(order) + place], 6)) for place, axis in enumerate(axes))
        for place, name in enumerate(order):
            grids[name][key] = row[place]

    # step until the failing node reaches VDD/2; a step moves no node by more than 1 mV
    levels, seconds = dict(start), 0.0
    while (levels[node] - VDD / 2) * (1 if sides[node] else -1) > 0:
        rates = {name: grid_value(grids[name], axes, [levels[n] for n in order]) / capacitance[name] for name in order}
        step = 1e-3 / max(abs(rate) for rate in rates.values())
        for place, name in enumerate(order):
            levels[name] += rates[name] * step
            assert axes[place][0] <= levels[name] <= axes[place][-1], f"{name} left the DC grid at {levels[name]} V"
        seconds += step
        assert seconds < 100 * retention.CAP_US * 1e-6, f"{node} never reaches VDD/2"
    estimate_us = seconds * 1e6

    wire = wiring_capacitance(node)
    one_step = capacitance[node] * abs(start[node] - VDD / 2) / abs(printed(f"i(vh_{node})")) * 1e6
    message = (f"{case}: bench safe_us {worst.safe_us:g} us (fails at {worst.fails_us:g}), C dV / I {estimate_us:.3g} us. "
               f"C of {node} {capacitance[node] * 1e15:.3g} fF by AC at mid swing, of which {wire * 1e15:.3g} fF wiring "
               f"from the netlist; dV {abs(start[node] - VDD / 2):.3g} V from {start[node]:.3g} V to VDD/2; "
               f"{', '.join(f'{name} from {start[name]:.3g} to {levels[name]:.3g} V' for name in others) or 'no other floating node'}; "
               f"one step with I at mid swing and the others at their starting levels: {one_step:.3g} us")
    print(message)
    assert 0.5 <= worst.safe_us / estimate_us <= 2, message
