"""Receiver branch loads: delay from the receiver input to both branches with div8, the rxload dummy, the
dummy with div8's next stages, or no load on the path branch."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from itadel import bench, blocks, measure, spice

DECK = bench.ROOT / "studies" / "branch_load.sp"
CELLS = ["rx", "div8", "tree", "rxload"]
LOADS = ("div8", "rxload", "followers", "bare")
BRANCHES = ("path", "det")
# the supply ramp and div8's first frames are over by then
SETTLED = 1.2e-9


def branch_delays(wave, level, after=SETTLED):
    """Mean delay from rxin to each branch of each copy, rising and falling, as {(branch, load, edge): s}."""
    if "time" not in wave or "v(rxin)" not in wave:
        raise bench.BenchError("the waveforms hold no time or rxin")
    result = {}
    for branch in BRANCHES:
        for load in LOADS:
            key = f"v({branch}_{load})"
            if key not in wave:
                raise bench.BenchError(f"no waveform of {branch}_{load}")
            for edge in ("rise", "fall"):
                values = measure.delays(wave["time"], wave["v(rxin)"], wave[key], level, edge, after)
                if values.size < 4:
                    raise bench.BenchError(f"{branch}_{load}: only {values.size} {edge} edges after warm-up")
                result[(branch, load, edge)] = float(values.mean())
    return result


def against_div8(delays):
    """Each load's delay less div8's on the same branch and edge, and for each load and branch the one of
    the two edges that is further from div8."""
    differences, worst = {}, {}
    for (branch, load, edge), value in delays.items():
        if load == "div8":
            continue
        difference = value - delays[(branch, "div8", edge)]
        differences[(branch, load, edge)] = difference
        previous = worst.get((branch, load))
        if previous is None or abs(difference) > abs(previous):
            worst[(branch, load)] = difference
    return differences, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=bench.corner())
    parser.add_argument("--run", default=None, help="run folder (default build/runs/branch_load_CORNER)")
    parser.add_argument("--wirescale", type=float, default=None, help="wire load scale over the corner's own")
    args = parser.parse_args(argv)
    folder = Path(args.run) if args.run else bench.run_folder("branch_load", args.corner)
    params = {} if args.wirescale is None else {"wirescale": f"{args.wirescale:g}"}
    deck = spice.stage(DECK, folder, args.corner, params, (), CELLS)
    cpu = blocks.run_deck(deck, folder)
    wave = spice.read_wrdata(folder / "branch_load.txt")
    delays = branch_delays(wave, spice.supply(args.corner) / 2)
    differences, worst = against_div8(delays)
    for (branch, load, edge), value in delays.items():
        bench.emit(f"{branch}_{load}_{edge}_ps", value * 1e12)
    for (branch, load, edge), value in differences.items():
        bench.emit(f"{branch}_{load}_less_div8_{edge}_ps", value * 1e12, 3)
    for (branch, load), value in worst.items():
        bench.emit(f"{branch}_{load}_worst_ps", value * 1e12, 3)
    bench.emit("cpu_s", cpu)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, spice.SimulationError, measure.MeasurementError) as error:
        bench.fail(str(error))
