import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

Q_LIMIT = 0.2  # wrong-way excursion of Q, share of VDD
PUSH_LIMIT = 1.1  # CLK to Q at the setup limit over its value with D settled
KEPT_US = 1.0
CAP_US = 1000.0
NODES = ("x", "y", "qn")

# Floating nodes of each case during the stall, and the level (0 or 1) that each must keep
CASES = {
    "high_q0_held": {"x": 1},
    "high_q0_changed": {"y": 0},
    "high_q0_setup": {"x": 1},
    "high_q1_held": {"y": 1},
    "high_q1_changed": {"x": 0, "y": 1},
    "high_q1_setup": {"y": 1},
    "low_q0_held": {"qn": 1},
    "low_q0_changed": {"qn": 1},
    "low_q0_setup": {"qn": 1},
    "low_q1_held": {"qn": 0},
    "low_q1_changed": {"qn": 0},
    "low_q1_setup": {"qn": 0},
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LEVEL = rf"({NUMBER}|-)"
SETUP_LINE = re.compile(
    rf"trial (?:reference|setup (\d+)) (rise|fall) tsu_ps=({NUMBER}) delay_ps=({NUMBER}) "
    rf"before=({NUMBER}) after=({NUMBER}) ok=([01])")
RETENTION_LINE = re.compile(
    rf"trial retention (\d+) (\w+) stall_us=({NUMBER}) q=({NUMBER}) next=({NUMBER}) "
    rf"x={LEVEL} y={LEVEL} qn={LEVEL} ok=([01])")
LIMIT_LINE = re.compile(rf"setup_(rise|fall)_ps = ({NUMBER})")
DONE = "retention search done"

# The setup search expects su_t to find no Q edge when D comes too late.
EXPECTED_MISS = re.compile(r"\s*(Error: measure\s+su_t\b|\.?meas\w*\s+tran\s+su_t\b.*failed!)", re.I)
TROUBLE = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|failed!|Timestep too small|simulation\(s\) aborted|"
    r"iteration limit reached|singular matrix|Warning from checkvalid|no such vector|"
    r"Warning: (upper|lower) limit|IC on non-existent node")


class Unjudged(Exception):
    pass


@dataclass
class SetupTrial:
    step: int | None  # None for the reference
    direction: str
    tsu_ps: float
    delay_ps: float
    before: float
    after: float
    ok: bool


@dataclass
class RetentionTrial:
    number: int
    case: str
    stall_us: float
    q: float
    next: float
    margins: dict
    ok: bool


@dataclass
class CaseResult:
    case: str
    safe_us: float
    fails_us: float | None
    kept: bool
    at_kept: RetentionTrial
    trials: list


@dataclass
class Verdict:
    kept: bool
    safe_us: float
    worst: CaseResult
    cases: list = field(default_factory=list)
    setup_ps: dict = field(default_factory=dict)


def pushed_out(delay_ps, reference_ps):
    return delay_ps > PUSH_LIMIT * reference_ps


def capture_passes(trial, reference_ps):
    return trial.delay_ps > 0 and not pushed_out(trial.delay_ps, reference_ps) and trial.after <= Q_LIMIT


def holds(trial):
    return trial.q <= Q_LIMIT and trial.next <= Q_LIMIT and all(margin > 0 for margin in trial.margins.values())


def read(text):
    """The deck's trial lines, setup limits and completion, after refusing any sign of a broken run."""
    references, setups, trials, limits, done = {}, [], [], {}, False
    for line in text.splitlines():
        line = line.strip()
        if TROUBLE.search(line) and not EXPECTED_MISS.match(line):
            raise Unjudged(f"ngspice reported: {line}")
        if line.startswith("trial "):
            if match := SETUP_LINE.fullmatch(line):
                step, direction, tsu, delay, before, after, ok = match.groups()
                trial = SetupTrial(None if step is None else int(step), direction, float(tsu), float(delay),
                                   float(before), float(after), ok == "1")
                if trial.step is None:
                    if direction in references:
                        raise Unjudged(f"two references for D {direction}")
                    references[direction] = trial
                else:
                    setups.append(trial)
            elif match := RETENTION_LINE.fullmatch(line):
                number, case, stall, q, after, *levels, ok = match.groups()
                if case not in CASES:
                    raise Unjudged(f"unknown case in: {line}")
                margins = {node: float(level) for node, level in zip(NODES, levels) if level != "-"}
                if set(margins) != set(CASES[case]):
                    raise Unjudged(f"{case} must judge exactly {', '.join(CASES[case])}: {line}")
                trials.append(RetentionTrial(int(number), case, float(stall), float(q), float(after), margins, ok == "1"))
            else:
                raise Unjudged(f"unparsed line: {line}")
        elif match := LIMIT_LINE.fullmatch(line):
            if match[1] in limits:
                raise Unjudged(f"setup_{match[1]}_ps printed twice")
            limits[match[1]] = float(match[2])
        elif line == DONE:
            done = True
    if not done:
        raise Unjudged(f"the log ends before '{DONE}'")
    return references, setups, trials, limits


def setup_limit(direction, reference, trials, printed):
    """The least tsu that passed, checked against every trial's own verdict and the deck's printed limit."""
    if reference is None:
        raise Unjudged(f"no reference capture for D {direction}")
    if reference.before > Q_LIMIT or not reference.ok or reference.delay_ps <= 0 or reference.after > Q_LIMIT:
        raise Unjudged(f"the reference capture for D {direction} failed")
    passed, failed = [], []
    for trial in trials:
        if trial.before > Q_LIMIT:
            raise Unjudged(f"Q was not at the other value before the capture, D {direction} step {trial.step}")
        verdict = capture_passes(trial, reference.delay_ps)
        if verdict != trial.ok:
            raise Unjudged(f"the deck and this script disagree on D {direction} step {trial.step}")
        (passed if verdict else failed).append(trial.tsu_ps)
    if not passed or not failed:
        raise Unjudged(f"the setup search for D {direction} is not bracketed")
    if max(failed) >= min(passed):
        raise Unjudged(f"the setup search for D {direction} passed at {min(passed)} ps but failed at {max(failed)} ps")
    if printed is None or abs(printed - min(passed)) > 1e-9:
        raise Unjudged(f"the deck printed setup_{direction}_ps = {printed}, the search gives {min(passed)}")
    return min(passed)


def case_result(case, trials):
    if not trials:
        raise Unjudged(f"no trial of {case}")
    for trial in trials:
        if holds(trial) != trial.ok:
            raise Unjudged(f"the deck and this script disagree on {case} at {trial.stall_us} us")
    first = trials[0]
    if first.stall_us != KEPT_US:
        raise Unjudged(f"the first trial of {case} is at {first.stall_us} us, not {KEPT_US} us")
    passed = [trial.stall_us for trial in trials if holds(trial)]
    failed = [trial.stall_us for trial in trials if not holds(trial)]
    if passed and failed and max(passed) >= min(failed):
        raise Unjudged(f"{case} held at {max(passed)} us but failed at {min(failed)} us")
    if not failed and CAP_US not in passed:
        raise Unjudged(f"the search of {case} ended with no failure and without reaching the cap")
    return CaseResult(case, max(passed, default=0.0), min(failed, default=None), holds(first), first, trials)


def judge(text):
    references, setups, trials, limits = read(text)
    setup_ps = {direction: setup_limit(direction, references.get(direction),
                                       [trial for trial in setups if trial.direction == direction], limits.get(direction))
                for direction in ("rise", "fall")}
    results = [case_result(case, [trial for trial in trials if trial.case == case]) for case in CASES]
    worst = min(results, key=lambda result: result.safe_us)
    return Verdict(all(result.kept for result in results), worst.safe_us, worst, results, setup_ps)


def report(verdict):
    lines = []
    for result in verdict.cases:
        least = min(result.at_kept.margins.values())
        lines += [f"q_1us_{result.case} = {result.at_kept.q:g}", f"margin_1us_{result.case} = {least:g}",
                  f"safe_us_{result.case} = {result.safe_us:g}"]
    capped = [result.case for result in verdict.cases if result.fails_us is None]
    if len(capped) == len(verdict.cases):
        lines.append(f"every case held to the cap of {CAP_US:g} us, so safe_us is the cap")
    elif capped:
        lines.append(f"held to the cap of {CAP_US:g} us: {', '.join(capped)}")
    worst = verdict.worst
    if worst.fails_us is not None:
        lines.append(f"worst case: {worst.case}, held {worst.safe_us:g} us and failed at {worst.fails_us:g} us")
    failing = [result.case for result in verdict.cases if not result.kept]
    if failing:
        lines.append(f"failed at {KEPT_US:g} us: {', '.join(failing)}")
    lines += [f"kept = {int(verdict.kept)}", f"safe_us = {verdict.safe_us:g}"]
    return lines


def main(argv):
    if len(argv) > 1:
        log = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("retention: give the log, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        verdict = judge(log.read_text(errors="replace"))
    except (OSError, Unjudged) as error:
        print(f"retention: {log}: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(verdict)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
