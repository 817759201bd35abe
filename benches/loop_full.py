"""Full transistor loop, a recorded run too long for sign-off: the analog core on transistors with the
controller in d_cosim, preset through its registers and started in tracking at least two coarse steps from
lock, or started with a search from reset."""

import argparse
import resource
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from itadel import bench, measure, spice

sys.path.insert(0, str(Path(__file__).resolve().parent))
import line  # noqa: E402

# preset coarse, fine and ratio at 4.0 GHz: starts two coarse codes from lock from which the model settles
# in tracking across two handovers (benches/loop.py start_codes on the tt, ss and ff tables of
# tests/cases/path_tables); a start two coarse steps away in path would end in a restarted search
PRESETS = {"tt": (8, 29, 8), "ss": (8, 1, 8), "ff": (18, 3, 8)}
FRAME_CYCLES = 8
RELEASE = 1e-9
REGISTER_RELEASE = 40e-12
BURST = 5
BURST_PERIOD = 100e-12
HK_PERIOD = 10e-9
HK_EDGE = 10e-12
DECISION_FRAMES = 3
HELD_DECISIONS = 3


def housekeeping_clock(stop, burst=BURST, burst_period=BURST_PERIOD, period=HK_PERIOD, edge=HK_EDGE, start=0.0):
    """clk_hk: a few fast edges for the register writes while rst_n holds the loop, then 100 MHz."""
    points = [(0.0, "0")]
    starts = [start + burst_period * (k + 1) for k in range(burst)]
    starts += [period * (k + 1) for k in range(int(stop / period))]
    widths = [burst_period / 2] * burst + [period / 2] * (len(starts) - burst)
    for start, width in zip(starts, widths):
        points += [(start, "0"), (start + edge, "{vdd}"), (start + width, "{vdd}"), (start + width + edge, "0")]
    body = " ".join(f"{t:.6g} {v}" for t, v in points)
    return f"vhk hk 0 pwl({body})\n"


def analyse(wave, vdd, period):
    level = vdd / 2
    time = wave["time"]
    locked = measure.held_since(time, wave["v(lock)"], level)
    if locked is None:
        raise bench.BenchError("the lock flag never rose, or it fell again before the end")
    decision = DECISION_FRAMES * FRAME_CYCLES * period
    held = (time[-1] - locked) / decision
    if held < HELD_DECISIONS:
        raise bench.BenchError(f"lock held for {held:.1f} decisions only, {HELD_DECISIONS} needed")
    edges, errors = measure.phase_errors(time, wave["v(xcore.rxin_ref)"], wave["v(xcore.rxin_fb)"], level)
    window = edges > locked
    if np.count_nonzero(window) < 8:
        raise bench.BenchError("too few feedback edges after lock")
    coarse = measure.bits_to_code([wave[f"v(c{i})"] for i in range(6)], level)
    fine = measure.bits_to_code([wave[f"v(f{i})"] for i in range(5)], level)
    frames = measure.crossings(time, wave["v(ckdiv)"], level, "rise")
    for flag in ("stuck", "lol"):
        if np.any(wave[f"v({flag})"][time > locked] > level):
            raise bench.BenchError(f"{flag} rose while the loop was locked")
    return {
        "lock_error_ps": float(errors[window].mean()) * 1e12,
        "frame_spur_ps": frame_spur(edges[window], errors[window], frames, period) * 1e12,
        "lock_error_pp_ps": float(np.ptp(errors[window])) * 1e12,
        "lock_ns": locked * 1e9,
        "held_decisions": held,
        "final_coarse": float(coarse[-1]),
        "final_fine": float(fine[-1]),
    }, (edges, errors, time, coarse, fine, locked)


def frame_spur(edges, errors, frame_starts, period):
    """Largest departure of the mean error at one cycle of the frame from the mean over all cycles."""
    edges = np.asarray(edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    frame_starts = np.asarray(frame_starts, dtype=float)
    if edges.size != errors.size:
        raise measure.MeasurementError("edges and errors differ in length")
    index = np.searchsorted(frame_starts, edges, side="right") - 1
    inside = index >= 0
    cycle = np.rint((edges[inside] - frame_starts[index[inside]]) / period).astype(int) % FRAME_CYCLES
    kept = errors[inside]
    if np.unique(cycle).size < FRAME_CYCLES:
        raise measure.MeasurementError("the edges do not cover every cycle of the frame")
    means = np.array([kept[cycle == c].mean() for c in range(FRAME_CYCLES)])
    return float(np.max(np.abs(means - kept.mean())))


def plot(trace, period, path, title, settle=2e-9):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    edges, errors, time, coarse, fine, locked = trace
    shown = edges > settle
    running = time > settle
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    top.plot(edges[shown] * 1e9, errors[shown] * 1e12, ".", markersize=2)
    top.axvline(locked * 1e9, color="k", linestyle="--", linewidth=0.8)
    top.set_ylabel("leaf less reference (ps)")
    top.set_title(title)
    top.grid(True, linewidth=0.3)
    bottom.step(time[running] * 1e9, fine[running], where="post", label="fine")
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, linewidth=0.3)
    other = bottom.twinx()
    other.step(time[running] * 1e9, coarse[running], where="post", color="tab:orange", label="coarse")
    other.set_ylabel("coarse code")
    figure.legend(loc="lower right", fontsize="small")
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def model_clocks(release, register_release, burst, start=0.0, startup=()):
    """A bench's start as the model sees it, in ps from the loop's release: the register reset, the clk_hk
    burst of housekeeping_clock, the phase of its 100 MHz edges, each at its mid-level crossing, and the
    divider's start-up ckdiv edges seen on the transistors before their first frame after the release."""
    to_model = lambda t: (t - release) * 1e12  # noqa: E731
    edges = [to_model(start + BURST_PERIOD * (k + 1) + HK_EDGE / 2) for k in range(burst)]
    return {"register_release_ps": to_model(register_release + 1e-12), "hk_edges_ps": edges,
            "hk_phase_ps": to_model(HK_PERIOD + HK_EDGE / 2), "div_edges_ps": [to_model(t) for t in startup]}


def start_cycle(first_frame, release, period):
    """The model's divider phase nearest the first ckdiv rise after the release: frame 0 of the model
    rises (start_cycle - 1/3) periods after it."""
    return int(np.clip(round((first_frame - release) / period + 1 / 3), 1, FRAME_CYCLES))


def divider_start(wave, level, register_release, release):
    """The divider's start-up ckdiv rises between the two releases, and its first rise after the loop's."""
    rises = measure.crossings(wave["time"], wave["v(ckdiv)"], level, "rise")
    later = rises[rises > release]
    if later.size == 0:
        raise bench.BenchError("no ckdiv rise after the loop's release")
    return rises[(rises > register_release) & (rises < release)].tolist(), later[0]


def model_lock(args, coarse, fine, ratio, wave):
    """The model on a table from another run, with this run's preset, clocks and divider phase: its lock
    time and settled codes beside the transistors'."""
    from itadel import model

    try:
        params = model.params_from_figures(Path(args.table).read_text())
    except OSError as error:
        raise bench.BenchError(f"table for the model: {error}") from None
    vdd = float(spice.corners()[args.corner]["vdd"])
    startup, first = divider_start(wave, vdd / 2, REGISTER_RELEASE, RELEASE)
    cycle = start_cycle(first, RELEASE, args.period)
    clocks = model_clocks(RELEASE, REGISTER_RELEASE, BURST, startup=startup)
    release = RELEASE * 1e12
    preset = None if args.search else model.Preset(coarse=coarse, fine=fine, ratio_even=ratio, start_track=True,
                                                   ratio_written=True)
    loop = model.Loop(params, args.period * 1e12, preset=preset, start_cycle=cycle, **clocks)
    edges = loop.run_to_lock()
    if edges is None:
        raise bench.BenchError("the model does not lock from this preset")
    return {"model_lock_ns": (edges * args.period * 1e12 - args.period * 1e12 / 3 + release) / 1000,
            "model_coarse": loop.divided.coarse, "model_fine": loop.divided.fine, "model_start_cycle": cycle}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=bench.corner())
    parser.add_argument("--behavioural", default="", help="comma-separated blocks to run as stand-ins")
    parser.add_argument("--fit", default=None, help="line bench output for the stand-ins' delays")
    parser.add_argument("--period", type=float, default=250e-12)
    parser.add_argument("--stop", type=float, default=70e-9)
    parser.add_argument("--preset", default=None, help="coarse,fine,ratio to start from")
    parser.add_argument("--search", action="store_true", help="start with a search from reset, not the preset")
    parser.add_argument("--run", default=None, help="run folder, when not under signoff")
    parser.add_argument("--plot", default=None)
    parser.add_argument("--table", default=None, help="bench figures holding a code-to-delay table, for the "
                                                      "model's lock time from the same preset and clocks")
    args = parser.parse_args(argv)
    behavioural = [b for b in args.behavioural.split(",") if b]

    if args.preset:
        coarse, fine, ratio = (int(v) for v in args.preset.split(","))
    elif args.corner in PRESETS:
        coarse, fine, ratio = PRESETS[args.corner]
    else:
        raise bench.BenchError(f"the closed loop on transistors is not set up at {args.corner} yet: "
                               f"no preset codes for it")

    folder = Path(args.run) if args.run else bench.run_folder("loop", args.corner)
    deck = bench.stage(bench.ROOT / "benches" / "loop.sp", folder, args.corner, behavioural, fit=args.fit)
    (folder / "loop_params.spice").write_text(
        f".param tref={args.period:.6g}\n.param tstop={args.stop:.6g}\n"
        f".param trelease={RELEASE:.6g}\n.param treg={REGISTER_RELEASE:.6g}\n"
        f".param tmax={line.line_step(args.corner)}\n" + housekeeping_clock(args.stop))
    bench.build_vvp([bench.ROOT / "tb" / "cosim_ctrl.v", bench.ROOT / "rtl" / "itadel_ctrl.sv"],
                    folder / "cosim_ctrl.vvp", "cosim_ctrl",
                    [f"cosim_ctrl.PRESET_COARSE={coarse}", f"cosim_ctrl.PRESET_FINE={fine}",
                     f"cosim_ctrl.PRESET_RATIO={ratio}", f"cosim_ctrl.START_TRACK={0 if args.search else 1}"])
    started = clock.process_time()
    spice.run(deck, folder, timeout=8 * 3600)
    vdd = float(spice.corners()[args.corner]["vdd"])
    wave = spice.read_wrdata(folder / "loop.txt")
    figures, trace = analyse(wave, vdd, args.period)
    for name, value in figures.items():
        bench.emit(name, value)
    bench.emit("preset_coarse", coarse)
    bench.emit("preset_fine", fine)
    bench.emit("preset_ratio", ratio)
    bench.emit("cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)
    if args.table:
        for name, value in model_lock(args, coarse, fine, ratio, wave).items():
            bench.emit(name, value)
    if args.plot:
        kind = "behavioural " + ",".join(behavioural) if behavioural else "transistors"
        plot(trace, args.period, args.plot, f"lock at {1e-9 / args.period:.1f} GHz, {args.corner}, {kind}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, spice.SimulationError, measure.MeasurementError) as error:
        bench.fail(str(error))
