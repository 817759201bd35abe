"""Search bench: the held detector sample against a path swept from 0.1 to 7.5 periods."""

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from itadel import bench, measure, spice

DECK = bench.ROOT / "studies" / "search.sp"
CELLS = ["rx", "div8", "pd", "tree"]
TARGETS = [0.1, 0.5, 0.9, 0.97, 1.03, 1.1, 2.0, 4.0, 7.5]
SHORTEST_DELAY = 1e-12


def frame_samples(wave, level):
    """Path, held q and reference period for each frame that holds a gated pulse and its read-out.

    A frame runs from one ckdiv rise to the next, and frames that begin within eight periods of the
    start are skipped. Its path is taken from the reference edge that
    launched the gated pulse to the next feedback rise, both at the receiver inputs, and q is read
    at the ckdiv rise that ends the frame, where the controller reads it.
    """
    time = wave["time"]
    ref = measure.crossings(time, wave["v(rxin_ref)"], level, "rise")
    fb = measure.crossings(time, wave["v(rxin_fb)"], level, "rise")
    frames = measure.crossings(time, wave["v(ckdiv)"], level, "rise")
    gated = measure.crossings(time, wave["v(gated)"], level, "rise")
    if ref.size < 3 or frames.size < 2:
        raise measure.MeasurementError("too few reference or ckdiv edges for a frame")
    period = float(np.median(np.diff(ref)))
    result = []
    for begin, end in zip(frames[:-1], frames[1:]):
        # the first frame after power-up is not judged
        if begin < 8 * period:
            continue
        pulses = gated[(gated >= begin) & (gated < end)]
        if pulses.size != 1:
            raise measure.MeasurementError(f"{pulses.size} gated pulses in the frame at {begin:.4g} s")
        launch = ref[ref < pulses[0]]
        arrival = fb[fb > pulses[0]]
        if launch.size == 0 or arrival.size == 0:
            continue
        held = np.interp(end, time, wave["v(q)"]) > level
        result.append((arrival[0] - launch[-1], int(held)))
    if not result:
        raise measure.MeasurementError("no frame with both a launch and an arrival")
    return result, period


def wrong_samples(samples, period):
    """Held samples that disagree with the rule: 1 exactly when the path is below one period."""
    if not samples:
        raise measure.MeasurementError("no samples to judge")
    wrong = 0
    for path, held in samples:
        if held not in (0, 1) or not np.isfinite(path) or path <= 0:
            raise measure.MeasurementError(f"sample ({path}, {held}) is not a path and a bit")
        wrong += int(held != int(path < period))
    return wrong


def simulate(folder, corner, period, delay, frames):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    params = {"period": f"{period:.6g}", "delay": f"{delay:.6g}", "frames": f"{frames:.6g}"}
    deck = spice.stage(DECK, folder, corner, params, (), CELLS)
    spice.run(deck, folder, timeout=3600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return spice.read_wrdata(Path(folder) / "search.txt"), cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=bench.corner())
    parser.add_argument("--run", default=str(bench.ROOT / "build" / "runs" / "r11"))
    parser.add_argument("--period", type=float, default=250e-12)
    parser.add_argument("--frames", type=float, default=3.5)
    parser.add_argument("--targets", default=",".join(str(t) for t in TARGETS))
    args = parser.parse_args(argv)
    targets = [float(t) for t in args.targets.split(",") if t]
    folder = Path(args.run) / f"{args.corner}_{args.period * 1e12:.0f}ps"
    level = float(spice.corners()[args.corner]["vdd"]) / 2

    # path with the shortest stand-in delay, the rest of the sweep set from it
    wave, cpu = simulate(folder / "shortest", args.corner, args.period, SHORTEST_DELAY, args.frames)
    samples, period = frame_samples(wave, level)
    fixed = float(np.median([path for path, _ in samples])) - SHORTEST_DELAY
    bench.emit("fixed_path_ps", fixed * 1e12)
    bench.emit("shortest_cpu_s", cpu)

    wrong = 0
    for target in targets:
        delay = target * args.period - fixed
        if delay <= SHORTEST_DELAY:
            run_samples, run_cpu = samples, 0.0
        else:
            run_wave, run_cpu = simulate(folder / f"path{target:g}", args.corner, args.period, delay,
                                         args.frames)
            run_samples, _ = frame_samples(run_wave, level)
        run_wrong = wrong_samples(run_samples, period)
        wrong += run_wrong
        paths = " ".join(f"{path / period:.3f}" for path, _ in run_samples)
        bits = " ".join(str(held) for _, held in run_samples)
        print(f"target {target:g} periods: path {paths} periods, q {bits}, wrong {run_wrong}, "
              f"cpu {run_cpu:.1f} s", flush=True)
    bench.emit("period_ps", period * 1e12)
    bench.emit("search_wrong_samples", wrong)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, spice.SimulationError, measure.MeasurementError) as error:
        bench.fail(str(error))
