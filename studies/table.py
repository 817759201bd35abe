"""Code-to-delay table: the path at every coarse code with fine 0, and at five fine codes on one coarse code."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from itadel import bench, measure, spice

WARMUP = 2
FINE_COARSE = 24
FINE_CODES = [8, 16, 24, 31]

# two halves that share coarse 24, so that each half fits one core in under an hour and the seam is checked
PARTS = {
    "low": [(c, 0) for c in range(0, FINE_COARSE + 1)],
    "high": [(c, 0) for c in range(FINE_COARSE, 48)] + [(FINE_COARSE, f) for f in FINE_CODES],
}


def measure_part(folder, corner, codes, period, params):
    from benches.line import code_words, frame_paths, run_frames
    words = code_words([codes[0]] * WARMUP + codes)
    wave, vdd = run_frames(folder, corner, words, period, params=params)
    by_frame = frame_paths(wave, vdd / 2, len(words), WARMUP)
    missing = [code for i, code in enumerate(codes) if WARMUP + i not in by_frame]
    if missing:
        raise bench.BenchError(f"no path measured for codes {missing}")
    return {code: by_frame[WARMUP + i][0] for i, code in enumerate(codes)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=bench.corner())
    parser.add_argument("--part", choices=sorted(PARTS), required=True)
    parser.add_argument("--period", type=float, default=250e-12)
    parser.add_argument("--wirescale", default=None, help="wire load multiplier over the corner's own")
    parser.add_argument("--run", default=None)
    args = parser.parse_args(argv)
    params = {"wirescale": args.wirescale} if args.wirescale else None
    suffix = f"_w{args.wirescale}" if args.wirescale else ""
    folder = Path(args.run) if args.run else bench.run_folder(f"table_{args.part}{suffix}", args.corner)
    paths = measure_part(folder, args.corner, PARTS[args.part], args.period, params)
    for (coarse, fine), delay in paths.items():
        print(f"path {coarse} {fine} = {delay * 1e12:.3f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, spice.SimulationError, measure.MeasurementError) as error:
        bench.fail(str(error))
