"""Characterise cells at corners: python -m aglet.characterise [--corners "A B"] CELL..."""

import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells, corners, flop, ngspice

DECKS = {"leakage": flop.leakage_deck, "delay": flop.delay_deck, "constraint": flop.constraint_deck}
LONGEST_FIRST = ("constraint", "delay", "leakage")


def plan(root, names, corner_names):
    """[(cell, corner, deck kind, run folder, deck text)]; a missing netlist or an unknown name raises."""
    jobs = []
    for name in names:
        setup = cells.cell(name)
        netlist = root / "build" / "extracted" / f"{name}.spice"
        if not netlist.is_file():
            raise FileNotFoundError(f"no extracted netlist {netlist}; run signoff extract first")
        for corner in map(corners.corner, corner_names):
            header = ngspice.header(corner, netlist)
            for kind, make in DECKS.items():
                folder = root / "build" / "characterise" / name / corner.name / kind
                jobs.append((name, corner, kind, folder, make(corner, netlist, setup, header)))
    return jobs


def assemble(name, corner, netlist, found):
    """The results.json of one cell and corner from the values of its three decks."""
    setup = cells.cell(name)
    leakage = flop.leakage_results(found["leakage"], corner, setup)
    timing = flop.delay_results(found["delay"], corner, setup, flop.running_leakage(found["leakage"]))
    constraints = flop.constraint_results(found["constraint"], setup)
    return {
        "cell": name,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "netlist": str(netlist),
        "processes": len(DECKS),
        "index": {"clock_slew": list(setup.clock_slews), "load": list(setup.loads),
                  "constraint_slew": list(setup.constraint_slews)},
        "max_transition": dict(setup.max_transition),
        "max_capacitance": {"Q": setup.loads[-1]},
        "capacitance": timing["capacitance"],
        "delay": timing["delay"],
        "setup": constraints["setup"],
        "hold": constraints["hold"],
        "min_pulse_width": constraints["min_pulse_width"],
        "energy": timing["energy"],
        "leakage": leakage,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corners", default=" ".join(corners.CORNERS), help="corner names, space-separated")
    parser.add_argument("--root", default=".")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    root = Path(args.root)
    began = time.monotonic()

    try:
        jobs = plan(root, args.cells, args.corners.split())
    except (KeyError, FileNotFoundError, ngspice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # RUN
    # The longest decks go first, so that the pool ends together
    def timed(folder, deck):
        start = time.monotonic()
        return ngspice.run(folder, deck), time.monotonic() - start

    order = sorted(jobs, key=lambda job: LONGEST_FIRST.index(job[2]))
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {(name, corner.name, kind): pool.submit(timed, folder, deck) for name, corner, kind, folder, deck in order}
    found, failed = {}, []
    for key, future in futures.items():
        try:
            text, seconds = future.result()
            found[key] = ngspice.values(text)
            print(f"{'/'.join(key)}: {seconds:.0f} s")
        except (ngspice.SimulationError, OSError) as error:
            failed.append(f"{'/'.join(key)}: {error}")
    if failed:
        print("error: " + "\nerror: ".join(failed), file=sys.stderr)
        return 1

    # RESULTS
    for name in args.cells:
        for corner in map(corners.corner, args.corners.split()):
            netlist = Path("build") / "extracted" / f"{name}.spice"
            try:
                results = assemble(name, corner, netlist, {kind: found[name, corner.name, kind] for kind in DECKS})
            except ngspice.SimulationError as error:
                print(f"error: {name}/{corner.name}: {error}", file=sys.stderr)
                return 1
            path = root / "build" / "characterise" / name / corner.name / "results.json"
            path.write_text(json.dumps(results, indent=1) + "\n")
            print(f"characterised {name} at {corner.name}")
    print(f"{len(jobs)} ngspice processes, {args.jobs} at a time, {time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
