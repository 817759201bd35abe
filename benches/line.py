"""Line bench: path from the reference receiver input to the leaf over codes, on the block deck's path
deck with the fine code loaded between pulses."""

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from itadel import bench, blocks, measure, spice

# coarse codes rise along the run, so that the turn only moves outwards
CODES = [(0, 31), (0, 0), (1, 0), (12, 0), (13, 0), (46, 0), (47, 0), (47, 31)]
COARSE_PAIRS = [(0, 1), (12, 13), (46, 47)]
FINE_AT = [0, 47]
NODES = ["rxin_ref", "ck_path", "gated", "coarse_out", "fine_out", "trunk", "leaf"]
BLOCK_NAMES = ["rx", "gate", "coarse0", "fine0", "drv", "tree"]


def max_step(corner):
    """At ff and -40 C a 2 ps step loses a coarse select node (singular matrix), so the step is 1 ps there.
    The path deck takes the same step."""
    return "1p" if spice.corners()[corner]["process"] == "ff" else "2p"


def line_step(corner):
    """The step of the whole core over frames. At ff trap still fails at 2 ps, and 1.5 ps runs it through
    at two thirds of the cost of 1 ps."""
    return "1.5p" if spice.corners()[corner]["process"] == "ff" else "2p"


def code_words(codes, search=True):
    return [(int(search) << 11) | (c << 5) | f for c, f in codes]


def run_frames(folder, corner, words, period, behavioural=(), params=None, fit=None,
               stop=None, step=None, options=(), probes=()):
    """Run benches/line.sp with one code word a frame; return its waveforms and the corner's supply.
    The run ends 1.5 frames after the last word unless stop (s) is given. probes are vectors written
    beside the deck's own."""
    folder = Path(folder)
    deck = bench.stage(bench.ROOT / "benches" / "line.sp", folder, corner, behavioural, params, fit=fit)
    if probes:
        text = deck.read_text()
        if text.count("wrdata line.txt ") != 1:
            raise bench.BenchError("benches/line.sp has no single wrdata line to add probes to")
        deck.write_text(text.replace("wrdata line.txt ", "wrdata line.txt " + " ".join(probes) + " ", 1))
    (folder / "codes.hex").write_text("".join(f"{w:03x}\n" for w in words + [words[-1]] * 4))
    if stop is None:
        stop = (len(words) + 1.5) * 8 * period
    lines = [f".param tref={period:.6g}", f".param tstop={stop:.6g}", f".param tmax={step or max_step(corner)}"]
    lines += [f".option {option}" for option in options]
    (folder / "frames.spice").write_text("\n".join(lines) + "\n")
    bench.build_vvp([bench.ROOT / "benches" / "code_sequence.v"], folder / "code_sequence.vvp",
                    "code_sequence")
    spice.run(deck, folder, timeout=3 * 3600)
    vdd = spice.supply(corner)
    return spice.read_wrdata(folder / "line.txt"), vdd


def frame_paths(wave, level, frames_wanted, first=0):
    """Path delay and launch time of each frame's gated pulse, keyed by frame index, from frame first on."""
    time = wave["time"]
    frames = measure.crossings(time, wave["v(ckdiv)"], level, "rise")
    launches = measure.crossings(time, wave["v(xcore.rxin_ref)"], level, "rise")
    gated = measure.crossings(time, wave["v(xcore.gated)"], level, "rise")
    leaf = measure.crossings(time, wave["v(leaf)"], level, "rise")
    paths = {}
    for edge in gated:
        index = int(np.count_nonzero(frames < edge))
        if index >= frames_wanted or index < first:
            continue
        before = launches[launches < edge]
        after = leaf[leaf > edge]
        if before.size == 0 or after.size == 0:
            continue
        if index in paths:
            raise bench.BenchError(f"two gated pulses in frame {index}")
        paths[index] = (after[0] - before[-1], before[-1])
    return paths


def simulate(folder, corner, params=None, step=None):
    folder = Path(folder)
    timing = blocks.pace(corner)
    sequence = blocks.path_sequence(CODES)
    try:
        plan = blocks.path_plan([c for c, _ in sequence], timing, [f for _, f in sequence])
    except blocks.BlocksError as error:
        raise bench.BenchError(str(error)) from None
    deck = spice.stage(bench.ROOT / "benches" / "blocks_path.sp", folder, corner, params, cells=blocks.PATH_CELLS)
    (folder / "plan.spice").write_text(blocks.path_sources(plan, timing, step or max_step(corner)))
    spice.run(deck, folder, timeout=3600)
    return spice.read_wrdata(folder / "blocks_path.txt"), plan


def pulse_edges(wave, level, plan):
    """Rising edge of every pulse at every node of the path, one row a pulse in launch order. Pulses share
    the line but never overtake, since the codes rise, so the k-th edge at each node is pulse k's."""
    time = wave["time"]
    count = len(plan.launches)
    rows = []
    for node in NODES:
        if node not in wave:
            raise bench.BenchError(f"{node} was not written")
        edges = measure.crossings(time, wave[node], level, "rise")
        edges = edges[edges > plan.launches[0]]
        if edges.size != count:
            raise bench.BenchError(f"{edges.size} rising edges at {node} for {count} pulses")
        rows.append(edges)
    table = np.array(rows).T
    if np.any(np.diff(table, axis=1) <= 0):
        raise bench.BenchError("a pulse reached a node of the path before the node ahead of it")
    return table


def check_fine_loads(wave, level, plan):
    """The fine output must stay low while each fine upd is high, or the register loads on the line's own
    edges instead of at the fall of upd."""
    time = wave["time"]
    for start, width in plan.fine_upds:
        inside = (time >= start) & (time <= start + width + blocks.EDGE)
        if not np.any(inside):
            raise bench.BenchError(f"no points in the fine upd at {start * 1e12:.1f} ps")
        if np.max(wave["fine_out"][inside]) > level:
            raise bench.BenchError(f"the fine output was high during the fine upd at {start * 1e12:.1f} ps")


def measured_paths(table, plan):
    """Path and launch time of the last pulse at each code, with every block's delay along it."""
    paths = {}
    for row, code in zip(table, zip(plan.codes, plan.fines)):
        paths[code] = (row[-1] - row[0], row[0], np.diff(row))
    return paths


def figures(paths):
    missing = [code for code in CODES if code not in paths]
    if missing:
        raise bench.BenchError(f"no path measured for codes {missing}")
    delay = {code: paths[code][0] for code in CODES}
    steps = [delay[(b, 0)] - delay[(a, 0)] for a, b in COARSE_PAIRS]
    ranges = [delay[(c, 31)] - delay[(c, 0)] for c in FINE_AT]
    if min(steps) <= 0:
        raise bench.BenchError(f"coarse steps not monotonic: {[f'{s*1e12:.2f}' for s in steps]} ps")
    if min(ranges) <= 0:
        raise bench.BenchError(f"fine range not positive: {[f'{r*1e12:.2f}' for r in ranges]} ps, "
                               "so a fine code did not load")
    return {
        "path_min_ps": delay[(0, 0)] * 1e12,
        "path_max_ps": delay[(47, 31)] * 1e12,
        "span_ps": (delay[(47, 31)] - delay[(0, 0)]) * 1e12,
        "coarse_step_max_ps": max(steps) * 1e12,
        "coarse_step_min_ps": min(steps) * 1e12,
        "coarse_step_mean_ps": (delay[(47, 0)] - delay[(0, 0)]) / 47 * 1e12,
        "fine_step_ps": float(np.mean(ranges)) / 31 * 1e12,
        "fine_range_min_ps": min(ranges) * 1e12,
        "fine_cover_ratio": min(ranges) / max(steps),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=bench.corner())
    parser.add_argument("--run", default=None, help="run folder, when not under signoff")
    parser.add_argument("--wirescale", default=None, help="wire load multiplier over the corner's own")
    parser.add_argument("--step", default=None, help="maximum time step over the corner's own")
    args = parser.parse_args(argv)

    folder = Path(args.run) if args.run else bench.run_folder("line", args.corner)
    params = {"wirescale": args.wirescale} if args.wirescale else None
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wave, plan = simulate(folder, args.corner, params, args.step)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    vdd = spice.supply(args.corner)

    table = pulse_edges(wave, vdd / 2, plan)
    check_fine_loads(wave, vdd / 2, plan)
    try:
        margin = blocks.check_selects(wave, plan, vdd)
    except blocks.BlocksError as error:
        raise bench.BenchError(str(error)) from None
    paths = measured_paths(table, plan)
    for name, value in figures(paths).items():
        bench.emit(name, value)
    for name, value in zip(BLOCK_NAMES, paths[(0, 0)][2]):
        bench.emit(f"{name}_ps", value * 1e12)
    for code in CODES:
        bench.emit(f"path_{code[0]}_{code[1]}_ps", paths[code][0] * 1e12, 6)
    bench.emit("select_margin", margin)
    bench.emit("cpu_s", (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime))


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, spice.SimulationError, measure.MeasurementError) as error:
        bench.fail(str(error))
