"""Short transistor run started in lock: the divider's count and the sign of the detector's correction."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from itadel import bench, measure, spice

CYCLES = 24


def frame_figures(wave, level, settle):
    """Reference cycles in each whole frame after power-up, and the held sample at each ckdiv rising edge."""
    time = wave["time"]
    frames = measure.crossings(time, wave["v(ckdiv)"], level, "rise")
    frames = frames[frames > settle]
    if frames.size < 2:
        raise bench.BenchError("fewer than two ckdiv edges, so no whole frame")
    edges = measure.crossings(time, wave["v(xcore.rxin_ref)"], level, "rise")
    counts = [int(np.count_nonzero((edges >= a) & (edges < b))) for a, b in zip(frames[:-1], frames[1:])]
    samples = [float(np.interp(t, time, wave["v(q)"]) > level) for t in frames[1:]]
    return counts, samples


def run(folder, corner, coarse, fine, ratio, period):
    from benches.loop import housekeeping_clock
    folder.mkdir(parents=True, exist_ok=True)
    deck = bench.stage(bench.ROOT / "benches" / "loop.sp", folder, corner)
    (folder / "loop_params.spice").write_text(
        f".param tref={period:.6g}\n.param tstop={CYCLES * period:.6g}\n.param trelease=1n\n.param tmax=2p\n"
        + housekeeping_clock(CYCLES * period))
    bench.build_vvp([bench.ROOT / "tb" / "cosim_ctrl.v", bench.ROOT / "rtl" / "itadel_ctrl.sv"],
                    folder / "cosim_ctrl.vvp", "cosim_ctrl",
                    [f"cosim_ctrl.PRESET_COARSE={coarse}", f"cosim_ctrl.PRESET_FINE={fine}",
                     f"cosim_ctrl.PRESET_RATIO={ratio}"])
    spice.run(deck, folder, timeout=2 * 3600)
    vdd = float(spice.corners()[corner]["vdd"])
    return frame_figures(spice.read_wrdata(folder / "loop.txt"), vdd / 2, 2 * period)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=bench.corner())
    parser.add_argument("--lock", required=True, help="coarse,fine at lock, from a settled loop run")
    parser.add_argument("--ratio", type=int, default=9, help="step ratio written with the preset")
    parser.add_argument("--offset", type=int, default=3, help="fine steps either side of lock")
    parser.add_argument("--period", type=float, default=250e-12)
    parser.add_argument("--run", default=None)
    args = parser.parse_args(argv)
    coarse, fine = (int(v) for v in args.lock.split(","))
    base = Path(args.run) if args.run else bench.run_folder("lockstep", args.corner)

    for name, code in (("long", fine + args.offset), ("short", fine - args.offset)):
        counts, samples = run(base / name, args.corner, coarse, code, args.ratio, args.period)
        bench.emit(f"{name}_cycles_per_frame", min(counts))
        bench.emit(f"{name}_cycles_per_frame_max", max(counts))
        bench.emit(f"{name}_last_sample", samples[-1])


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, spice.SimulationError, measure.MeasurementError) as error:
        bench.fail(str(error))
