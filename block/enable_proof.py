"""SAT proof on the mapped netlist that the clock gates shift_gate and word_gate are never enabled together."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "block" / "enable_proof.tcl"
PROVED = "SAT proof finished - no model found: SUCCESS!"
FAILED = "SAT proof finished - model found: FAIL!"
ERROR = re.compile(r"\bERROR: (.*)$", re.M)
COUNT_BIT = re.compile(r"^\s*\\count_(\d)\.IQ\s+\S+\s+\S+\s+([01])\s*$", re.M)
FRAME = re.compile(r"^\s*\\frame\s+\S+\s+\S+\s+([01])\s*$", re.M)


class ProofError(Exception):
    pass


def verdict(log):
    """Reads the Yosys log of the proof; returns a one-line result, or raises ProofError with the reason."""
    errors = ERROR.findall(log)
    proved, failed = log.count(PROVED), log.count(FAILED)
    if failed:
        bits = dict(COUNT_BIT.findall(log))
        frame = FRAME.findall(log)
        where = ""
        if sorted(bits) == [str(index) for index in range(5)] and len(frame) == 1:
            count = sum(int(bits[str(index)]) << index for index in range(5))
            where = f" at count {count} with frame {frame[0]}"
        raise ProofError(f"both clock gates are enabled{where}")
    if errors:
        if "selection is empty" in errors[0] or "Assertion failed" in errors[0]:
            raise ProofError(f"a clock gate instance or its GATE net is missing ({errors[0].strip()})")
        raise ProofError(f"Yosys stopped: {errors[0].strip()}")
    if proved != 1:
        raise ProofError("the log holds no SAT result")
    return "shift_gate.GATE and word_gate.GATE are never 1 together"


def prove(netlist, log_path):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ProofError(f"no netlist {netlist}")
    if not shutil.which("yosys"):
        raise ProofError("yosys is not on PATH")
    if "PDK_ROOT" not in os.environ:
        raise ProofError("PDK_ROOT is not set")
    log_path = Path(log_path)
    log_path.parent.mkdir(parents=True, exist_ok=True)
    log_path.unlink(missing_ok=True)
    environment = dict(os.environ, DESER_NETLIST=str(netlist.resolve()))
    done = subprocess.run(["yosys", "-q", "-l", str(log_path.resolve()), "-c", str(SCRIPT)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    if not log_path.is_file():
        raise ProofError(f"no log {log_path} (yosys exited with {done.returncode})")
    log = log_path.read_text(errors="replace")
    result = verdict(log)
    if done.returncode != 0:
        raise ProofError(f"yosys exited with {done.returncode} after a passing proof")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/block/deser_synth.v")
    parser.add_argument("--log", help="Yosys log (default: enable_proof.log beside the netlist)")
    args = parser.parse_args(argv)
    log = args.log or Path(args.netlist).parent / "enable_proof.log"
    try:
        result = prove(args.netlist, log)
    except ProofError as error:
        print(f"enable proof: FAIL, {error}")
        return 1
    print(f"enable proof: pass, {result}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
