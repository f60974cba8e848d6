"""Icarus run of the deserialiser against the reference model, on the RTL or on a netlist with an optional SDF."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "block")]

import model  # noqa: E402
from aglet.cells import CELLS  # noqa: E402

SEED = 9
FRAMES = 240  # least frame pulses; seed 9 then gives 269, of which 227 complete frames
TESTBENCH = ROOT / "block" / "tb" / "deser_tb.v"
RTL = [ROOT / "block" / "deser.v"]
OWN_CELLS = [ROOT / "verilog" / f"{name}.v" for name in CELLS]
ERROR = re.compile(r"^.*\b(?:error|fatal)\b.*$", re.M | re.I)
SUMMARY = re.compile(r"^deser_tb: cycles (\d+) frames (\d+) words (\d+) mismatches (\d+)$", re.M)
MISMATCH = re.compile(r"^deser_tb: (cycle \d+.*)$", re.M)


class RunError(Exception):
    pass


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RunError("PDK_ROOT is not set")
    folder = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    files = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in files:
        if not path.is_file():
            raise RunError(f"no kit model {path}")
    return files


def compile_bench(out, sources, gate_level=False, sdf=None, period_ns=None):
    """iverilog of the testbench with the DUT sources; returns the vvp file."""
    if not shutil.which("iverilog"):
        raise RunError("iverilog is not on PATH")
    for path in sources:
        if not Path(path).is_file():
            raise RunError(f"no source {path}")
    command = ["iverilog", "-g2012", "-s", "deser_tb", "-o", str(out / "deser_tb.vvp")]
    if sdf:
        # OpenSTA writes each delay as (min::max) with no typical value, and Icarus reads the typical one
        # unless told otherwise, so the run takes the maximum.
        if not Path(sdf).is_file():
            raise RunError(f"no SDF file {sdf}")
        command += ["-gspecify", "-ginterconnect", "-Tmax", f"-DSDF_FILE=\"{Path(sdf).resolve()}\""]
    else:
        command += ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
    if gate_level:
        command.append("-DGATE_LEVEL")
    if period_ns is not None:
        command.append(f"-DPERIOD_NS={period_ns}")
    command += [str(path) for path in [*kit_models(), *OWN_CELLS, *sources, TESTBENCH]]
    done = subprocess.run(command, cwd=out, capture_output=True, text=True)
    (out / "iverilog.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise RunError(f"iverilog failed ({out / 'iverilog.log'}): {(done.stdout + done.stderr).strip()[-400:]}")
    return out / "deser_tb.vvp"


def simulate(out, program, vectors, plusargs=()):
    """vvp run; returns its whole output, also kept in sim.log."""
    if not shutil.which("vvp"):
        raise RunError("vvp is not on PATH")
    done = subprocess.run(["vvp", "-n", str(program), f"+vectors={Path(vectors).resolve()}", *plusargs], cwd=out,
                          capture_output=True, text=True)
    output = done.stdout + done.stderr
    (out / "sim.log").write_text(output)
    if done.returncode != 0:
        raise RunError(f"vvp exited with {done.returncode} ({out / 'sim.log'}): {output.strip()[-400:]}")
    return output


def judge(output, counts):
    """The testbench's summary against the model's counts; returns the summary figures."""
    errors = ERROR.findall(output)
    if errors:
        raise RunError(f"{len(errors)} error lines in the simulation output, the first: {errors[0].strip()}")
    found = SUMMARY.findall(output)
    if len(found) != 1:
        raise RunError(f"{len(found)} summary lines in the simulation output, expected 1")
    cycles, frames, words, mismatches = map(int, found[0])
    summary = {"cycles": cycles, "frames": frames, "words": words, "mismatches": mismatches}
    if mismatches:
        first = MISMATCH.search(output)
        raise RunError(f"{mismatches} mismatches against the model"
                       + (f", the first: {first.group(1)}" if first else ""))
    for key in ("cycles", "frames", "words"):
        if summary[key] != counts[key]:
            raise RunError(f"the testbench counted {summary[key]} {key}, the model {counts[key]}")
    return summary


def run(out, vectors=None, netlist=None, sdf=None, seed=SEED, frames=FRAMES, period_ns=None, settle_ns=None):
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    if vectors is None:
        vectors = out / "vectors.txt"
        model.write_vectors(vectors, model.stream(seed, frames).rows, seed, frames)
    try:
        counts, _ = model.read_vectors(vectors)
    except model.VectorError as error:
        raise RunError(str(error)) from error
    sources = [Path(path).resolve() for path in netlist] if netlist else RTL
    program = compile_bench(out, sources, bool(netlist), sdf, period_ns)
    plusargs = [] if settle_ns is None else [f"+settle_ns={settle_ns}"]
    return judge(simulate(out, program, vectors, plusargs), counts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/block/rtl")
    parser.add_argument("--vectors", help="a vector file to use in place of one from the seed")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--frames", type=int, default=FRAMES)
    parser.add_argument("--netlist", nargs="+", help="netlist files of module deser, in place of the RTL")
    parser.add_argument("--sdf", help="SDF file for the netlist")
    parser.add_argument("--period", type=float, help="clock period in ns (the testbench's default is 10)")
    parser.add_argument("--settle", type=float, help="first compare point in ns after the edge (default 4)")
    args = parser.parse_args(argv)
    if args.sdf and not args.netlist:
        parser.error("--sdf needs --netlist")

    kind = "gate-level" if args.netlist else "RTL"
    try:
        summary = run(args.out, args.vectors, args.netlist, args.sdf, args.seed, args.frames, args.period,
                      args.settle)
    except RunError as error:
        print(f"deser {kind} run: FAIL, {error}")
        return 1
    print("deser {} run: pass, cycles {cycles} frames {frames} words {words} mismatches {mismatches}".format(
        kind, **summary))
    return 0


if __name__ == "__main__":
    sys.exit(main())
