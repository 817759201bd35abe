"""Line bench: path from the reference receiver input to the leaf over codes, one gated pulse a frame."""

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from itadel import bench, measure, spice

# longest path first, so that every unit of a measured path carried the previous frame's pulse
CODES = [(47, 31), (47, 0), (46, 0), (13, 0), (12, 0), (1, 0), (0, 31), (0, 0)]
# frame 1's pulse runs before the first load, so frame 2 is the first to measure
WARMUP = [CODES[0]] * 2
PATH_MIN_LIMIT = 200e-12
COARSE_PAIRS = [(0, 1), (12, 13), (46, 47)]
FINE_AT = [0, 47]
NODES = ["v(xcore.rxin_ref)", "v(xcore.ck_path)", "v(xcore.gated)", "v(xcore.coarse_out)",
         "v(xcore.fine_out)", "v(xcore.trunk)", "v(leaf)"]
BLOCK_NAMES = ["rx", "gate", "coarse0", "fine0", "drv", "tree"]


def max_step(corner):
    """At ff and -40 C a 2 ps step loses a coarse select node (singular matrix), so the step is 1 ps there."""
    return "1p" if spice.corners()[corner]["process"] == "ff" else "2p"


def line_step(corner):
    """This bench's own step. At ff trap still fails at 2 ps, and 1.5 ps runs it through at two thirds
    of the cost of 1 ps."""
    return "1.5p" if spice.corners()[corner]["process"] == "ff" else "2p"


def code_words(codes, search=True):
    return [(int(search) << 11) | (c << 5) | f for c, f in codes]


def run_frames(folder, corner, words, period, behavioural=(), params=None, fit=None,
               stop=None, step=None, options=()):
    """Run benches/line.sp with one code word a frame; return its waveforms and the corner's supply.
    The run ends 1.5 frames after the last word unless stop (s) is given."""
    folder = Path(folder)
    deck = bench.stage(bench.ROOT / "benches" / "line.sp", folder, corner, behavioural, params, fit=fit)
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


def block_delays(wave, level, launch):
    """Rising-edge delay of each block along the path, for the pulse launched at a given time."""
    time = wave["time"]
    result = []
    previous = launch
    for node in NODES[1:]:
        edges = measure.crossings(time, wave[node], level, "rise")
        later = edges[edges > previous]
        if later.size == 0:
            raise bench.BenchError(f"no rising edge on {node} after {previous:.4g} s")
        result.append(later[0] - previous)
        previous = later[0]
    return result


def figures(paths):
    missing = [code for code in CODES if code not in paths]
    if missing:
        raise bench.BenchError(f"no path measured for codes {missing}")
    delay = {code: paths[code][0] for code in CODES}
    steps = [delay[(b, 0)] - delay[(a, 0)] for a, b in COARSE_PAIRS]
    ranges = [delay[(c, 31)] - delay[(c, 0)] for c in FINE_AT]
    if min(steps) <= 0:
        raise bench.BenchError(f"coarse steps not monotonic: {[f'{s*1e12:.2f}' for s in steps]} ps")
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


def stop_time(words, period):
    """End of the run, once the last frame's pulse, launched about five periods before that frame
    starts, has had the limit of the path at code (0,0) to reach the leaf."""
    return (8 * len(words) - 12.75) * period + PATH_MIN_LIMIT + 50e-12


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=bench.corner())
    parser.add_argument("--behavioural", default="", help="comma-separated blocks to run as stand-ins")
    parser.add_argument("--period", type=float, default=250e-12)
    parser.add_argument("--run", default=None, help="run folder, when not under signoff")
    parser.add_argument("--fit", default=None, help="figures for the stand-ins' delays")
    parser.add_argument("--wirescale", default=None, help="wire load multiplier over the corner's own")
    parser.add_argument("--step", default=None, help="maximum time step over the corner's own")
    parser.add_argument("--option", action="append", default=[], help="ngspice option over the corner's own")
    args = parser.parse_args(argv)
    behavioural = [b for b in args.behavioural.split(",") if b]

    folder = Path(args.run) if args.run else bench.run_folder("line", args.corner)
    params = {"wirescale": args.wirescale} if args.wirescale else None
    words = code_words(WARMUP + CODES)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wave, vdd = run_frames(folder, args.corner, words, args.period, behavioural, params, args.fit,
                           stop=stop_time(words, args.period), step=args.step or line_step(args.corner),
                           options=args.option)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    by_frame = frame_paths(wave, vdd / 2, len(words), len(WARMUP))
    paths = {code: by_frame[len(WARMUP) + i] for i, code in enumerate(CODES) if len(WARMUP) + i in by_frame}
    for name, value in figures(paths).items():
        bench.emit(name, value)
    for name, value in zip(BLOCK_NAMES, block_delays(wave, vdd / 2, paths[(0, 0)][1])):
        bench.emit(f"{name}_ps", value * 1e12)
    for code in CODES:
        bench.emit(f"path_{code[0]}_{code[1]}_ps", paths[code][0] * 1e12, 6)
    bench.emit("cpu_s", (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime))


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, spice.SimulationError, measure.MeasurementError) as error:
        bench.fail(str(error))
