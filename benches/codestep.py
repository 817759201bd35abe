"""Code-step bench: the narrowest pulse at the driver and the leaf across code changes at 4.0 GHz."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from itadel import bench, measure, spice

RATIO = 12
WARMUP = 2


def tracking_sequence(coarse_codes):
    """Fine steps and handovers in both directions around each coarse code."""
    codes = []
    for c in coarse_codes:
        codes += [(c, 29), (c, 30), (c, 31), (c + 1, 31 - RATIO), (c + 1, 30 - RATIO), (c + 1, 31 - RATIO)]
        codes += [(c + 1, 1), (c + 1, 0), (c, RATIO), (c, RATIO - 1), (c, RATIO)]
    return codes


def search_sequence():
    """Trial codes of a coarse search, both lengthening and shortening, then a fine search."""
    return [(32, 16), (16, 16), (24, 16), (20, 16), (8, 16), (12, 16), (8, 16), (12, 16),
            (10, 16), (11, 16), (11, 8), (11, 12), (11, 10), (11, 11), (47, 31), (0, 0), (47, 31)]


def pulse_figures(wave, level, period, frames_from, frames_to, search):
    """Narrowest high and low pulse (as % of the period) and extra pulses, in frames frames_from to frames_to."""
    time = wave["time"]
    start = measure.crossings(time, wave["v(ckdiv)"], level, "rise")
    if start.size <= frames_to:
        raise bench.BenchError("too few frames to judge")
    t0, t1 = start[frames_from], start[frames_to]
    result = {}
    for node, name in (("v(xcore.trunk)", "driver"), ("v(leaf)", "leaf")):
        rises = measure.crossings(time, wave[node], level, "rise")
        falls = measure.crossings(time, wave[node], level, "fall")
        highs = [(r, falls[falls > r][0] - r) for r in rises if t0 < r < t1 and np.any(falls > r)]
        lows = [(f, rises[rises > f][0] - f) for f in falls if t0 < f < t1 and np.any(rises > f)]
        if not highs:
            raise bench.BenchError(f"no complete pulse at {name}")
        widths = [w for _, w in highs] if search else [w for _, w in highs + lows]
        result[f"{name}_min_pulse_pct"] = 100 * min(widths) / period
        if search:
            frames = start[frames_from:frames_to + 1]
            per_frame = np.histogram([r for r, _ in highs], bins=np.append(frames, np.inf))[0]
            result[f"{name}_extra_pulses"] = float(np.sum(np.maximum(per_frame[:-1] - 1, 0)))
    return result


def run(folder, corner, codes, search, period):
    from benches.line import code_words, run_frames
    words = code_words([codes[0]] * WARMUP + codes, search)
    wave, vdd = run_frames(folder, corner, words, period)
    return pulse_figures(wave, vdd / 2, period, WARMUP, len(words), search)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=bench.corner())
    parser.add_argument("--period", type=float, default=250e-12)
    parser.add_argument("--coarse", default="6,12", help="coarse codes whose handovers are run")
    parser.add_argument("--run", default=None)
    parser.add_argument("--only", choices=["tracking", "search"], default=None,
                        help="run one of the two sequences, for a recorded run split over two cores")
    args = parser.parse_args(argv)
    base = Path(args.run) if args.run else bench.run_folder("codestep", args.corner)

    if args.only != "search":
        tracking = run(base / "tracking", args.corner,
                       tracking_sequence([int(c) for c in args.coarse.split(",")]), False, args.period)
        for name, value in sorted(tracking.items()):
            bench.emit(f"tracking_{name}", value)
    if args.only != "tracking":
        searching = run(base / "search", args.corner, search_sequence(), True, args.period)
        for name, value in sorted(searching.items()):
            bench.emit(f"search_{name}", value)
    if args.only:
        return
    extra = searching["driver_extra_pulses"] + searching["leaf_extra_pulses"]
    narrowest = min(tracking["driver_min_pulse_pct"], tracking["leaf_min_pulse_pct"],
                    searching["driver_min_pulse_pct"], searching["leaf_min_pulse_pct"])
    bench.emit("min_pulse_pct", 0.0 if extra else narrowest)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, spice.SimulationError, measure.MeasurementError) as error:
        bench.fail(str(error))
