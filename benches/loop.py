"""Loop bench: the model bench's block measurements, a settling run on stand-ins fitted to them with the
controller in d_cosim, then the whole transistor deck over a step of the loop error, compared with the
model."""

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from itadel import bench, fit, measure, model, spice
import line  # noqa: E402
import loop_full  # noqa: E402
import model_bench  # noqa: E402

FRAME_CYCLES = loop_full.FRAME_CYCLES
DECISION_FRAMES = loop_full.DECISION_FRAMES
STANDINS = {"rx": "rx_beh", "div8": "div8_beh", "coarse": "coarse_tab", "fine": "fine_tab",
            "drv": "drv_beh", "tree": "tree_beh", "pd": "pd_beh"}
START_COARSE_STEPS = 2
STEP_FINE_CODES = 5
CORRECTIONS = 2
LEAST_CYCLES = 56
RELEASE = 0.7e-9
BURST = 6


def frame_time(period, frames):
    return frames * FRAME_CYCLES * period


def write_params(folder, period, stop, tmax):
    # a sixth fast clk_hk edge raises lor while rst_n still holds the loop, so the lor that the
    # compressed register writes always cause never restarts a decision once tracking runs
    (folder / "loop_params.spice").write_text(
        f".param tref={period:.6g}\n.param tstop={stop:.6g}\n.param trelease={RELEASE:.6g}\n"
        f".param tmax={tmax}\n" + loop_full.housekeeping_clock(stop, burst=BURST))


def build_controller(folder, coarse, fine, ratio):
    bench.build_vvp([bench.ROOT / "tb" / "cosim_ctrl.v", bench.ROOT / "rtl" / "itadel_ctrl.sv"],
                    folder / "cosim_ctrl.vvp", "cosim_ctrl",
                    [f"cosim_ctrl.PRESET_COARSE={coarse}", f"cosim_ctrl.PRESET_FINE={fine}",
                     f"cosim_ctrl.PRESET_RATIO={ratio}", "cosim_ctrl.START_TRACK=1"])


def stage_standins(folder, corner, values):
    """loop.sp with every block a stand-in: the coarse and fine lines follow the measured table."""
    folder = Path(folder).resolve()
    deck = spice.stage(bench.ROOT / "benches" / "loop.sp", folder, corner)
    (folder / "standins.spice").write_text(fit.table_standins(values))
    (folder / "core.spice").write_text(bench.core_netlist(STANDINS))
    cells = (folder / "cells.spice").read_text()
    cells += f'.include "{bench.ROOT / "spice" / "behavioural.spice"}"\n'
    cells += f'.include "{folder / "standins.spice"}"\n.include "{folder / "core.spice"}"\n'
    (folder / "cells.spice").write_text(cells)
    return deck


def start_codes(params, period_ps):
    """Codes two coarse steps above the lock codes, or below them at the top of the line."""
    coarse, fine = model.lock_codes(params, period_ps)
    above = coarse + START_COARSE_STEPS
    start = above if above <= 47 else coarse - START_COARSE_STEPS
    return (coarse, fine), (start, fine)


def preset_ratio(params):
    """The least coarse step over the largest fine step, so that no handover moves the path the wrong way."""
    steps = np.diff(params.coarse_ps)
    fine_steps = np.diff(params.fine_ps)
    return int(np.clip(np.floor(steps.min() / fine_steps.max()), 3, 24))


def settle(folder, corner, values, params, period):
    """Stand-in settling run from two coarse steps off lock until lock has held three decisions."""
    period_ps = period * 1e12
    lock, start = start_codes(params, period_ps)
    ratio = preset_ratio(params)
    distance = abs(params.path_ps(*start) - params.path_ps(*lock)) / np.mean(np.diff(params.fine_ps))
    decisions = int(np.ceil(distance)) + 12
    stop = RELEASE + frame_time(period, 6 + DECISION_FRAMES * decisions)
    deck = stage_standins(folder, corner, values)
    write_params(folder, period, stop, "2p")
    build_controller(folder, start[0], start[1], ratio)
    spice.run(deck, folder, timeout=3600)
    vdd = float(spice.corners()[corner]["vdd"])
    figures, trace = loop_full.analyse(spice.read_wrdata(folder / "loop.txt"), vdd, period)
    figures.update({"start_coarse": start[0], "start_fine": start[1], "start_ratio": ratio,
                    "start_distance_fine": distance, "model_lock_coarse": lock[0], "model_lock_fine": lock[1]})
    return figures, trace


def step_codes(coarse, fine):
    """The settled codes with the fine code moved by several steps, inside the tracking range."""
    step = STEP_FINE_CODES if fine + STEP_FINE_CODES <= model.HANDOVER_HIGH - 1 else -STEP_FINE_CODES
    if not model.HANDOVER_LOW < fine + step < model.HANDOVER_HIGH:
        raise bench.BenchError(f"no step of {STEP_FINE_CODES} fine codes from {fine} stays inside tracking")
    return coarse, fine + step, step


def code_changes(time, coarse, fine, after):
    """Times after a given time at which the codes change, with the codes they change to."""
    moved = np.nonzero((np.diff(coarse) != 0) | (np.diff(fine) != 0))[0] + 1
    moved = moved[time[moved] > after]
    # the controller's bits settle within a few ps of each other; keep the last code of each burst
    changes = []
    for index in moved:
        if changes and time[index] - changes[-1][0] < 20e-12:
            changes[-1] = (changes[-1][0], int(coarse[index]), int(fine[index]))
        else:
            changes.append((float(time[index]), int(coarse[index]), int(fine[index])))
    return changes


def frame_mean(edges, errors, frames, index, period):
    """Mean error of the leaf edges launched in frame index, skipping the edges that straddle its start."""
    start, stop = frames[index] + 2 * period, frames[index + 1]
    inside = (edges > start) & (edges <= stop)
    if np.count_nonzero(inside) < 4:
        raise bench.BenchError(f"frame {index} holds {np.count_nonzero(inside)} leaf edges")
    return float(errors[inside].mean())


def analyse_step(wave, vdd, period, start, step):
    """Frames of eight, a decision every three frames and two corrections against the step, with the
    latency in frames and the path change of each correction."""
    level = vdd / 2
    time = wave["time"]
    frames = measure.crossings(time, wave["v(ckdiv)"], level, "rise")
    frames = frames[frames > RELEASE]
    if frames.size < 3:
        raise bench.BenchError("fewer than three frames after reset release")
    lengths = np.diff(frames) / period
    if np.any(np.abs(lengths - FRAME_CYCLES) > 0.1):
        raise bench.BenchError(f"frames of {np.round(lengths, 2).tolist()} reference cycles, not eight")
    coarse = measure.bits_to_code([wave[f"v(c{i})"] for i in range(6)], level)
    fine = measure.bits_to_code([wave[f"v(f{i})"] for i in range(5)], level)
    changes = code_changes(time, coarse, fine, frames[0])
    if len(changes) < CORRECTIONS:
        raise bench.BenchError(f"{len(changes)} code changes after release, {CORRECTIONS} needed")
    edges, errors = measure.phase_errors(time, wave["v(xcore.rxin_ref)"], wave["v(xcore.rxin_fb)"], level)
    sign = -int(np.sign(step))
    indices, moves = [], []
    previous = start
    for when, new_coarse, new_fine in changes[:CORRECTIONS]:
        if new_coarse != previous[0] or new_fine - previous[1] != sign:
            raise bench.BenchError(f"a correction from {previous} to {(new_coarse, new_fine)}, "
                                   f"not one fine step of sign {sign:+d}")
        index = int(np.searchsorted(frames, when)) - 1
        if index < 1 or index + 2 >= frames.size:
            raise bench.BenchError(f"the correction at {when * 1e9:.2f} ns has no whole frame on each side")
        moves.append(frame_mean(edges, errors, frames, index + 1, period)
                     - frame_mean(edges, errors, frames, index - 1, period))
        indices.append(index)
        previous = (new_coarse, new_fine)
    gaps = np.diff(indices)
    if np.any(gaps != DECISION_FRAMES):
        raise bench.BenchError(f"corrections {gaps.tolist()} frames apart, not {DECISION_FRAMES}")
    return {"latency_frames": indices[0], "moves_ps": [m * 1e12 for m in moves],
            "codes": [(c, f) for _, c, f in changes[:CORRECTIONS]], "frames": frames.size,
            "cycles": (time[-1] - RELEASE) / period}


def step_error(transistors, predicted):
    """Largest relative difference, in percent, of the latency and of each correction's path change."""
    errors = [abs(transistors["latency_frames"] - predicted["latency_frames"]) / predicted["latency_frames"]]
    for seen, expected in zip(transistors["moves_ps"], predicted["moves_ps"]):
        errors.append(abs(seen - expected) / abs(expected))
    return 100 * max(errors)


def transistor_step(folder, corner, params, period, settled, ratio):
    """The whole transistor deck from the settled codes with the fine code stepped, for two corrections."""
    coarse, fine, step = step_codes(*settled)
    predicted = model.phase_step(params, period * 1e12, coarse, fine, ratio, ratio, CORRECTIONS)
    frames = predicted["latency_frames"] + DECISION_FRAMES * (CORRECTIONS - 1) + 2.5
    stop = max(RELEASE + frame_time(period, frames + 1), RELEASE + LEAST_CYCLES * period)
    folder = Path(folder).resolve()
    deck = bench.stage(bench.ROOT / "benches" / "loop.sp", folder, corner)
    write_params(folder, period, stop, line.max_step(corner))
    build_controller(folder, coarse, fine, ratio)
    spice.run(deck, folder, timeout=3 * 3600)
    vdd = float(spice.corners()[corner]["vdd"])
    seen = analyse_step(spice.read_wrdata(folder / "loop.txt"), vdd, period, (coarse, fine), step)
    return seen, predicted, (coarse, fine, step)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=bench.corner())
    parser.add_argument("--period", type=float, default=250e-12)
    parser.add_argument("--run", default=None, help="run folder, when not under signoff")
    parser.add_argument("--plot", default=None, help="lock plot of the stand-in settling run")
    args = parser.parse_args(argv)
    folder = Path(args.run) if args.run else bench.run_folder("loop", args.corner)
    folder.mkdir(parents=True, exist_ok=True)

    values = model_bench.measure_blocks(args.corner, folder / "blocks")
    params = model_bench.model_params(values)

    figures, trace = settle(folder / "settle", args.corner, values, params, args.period)
    print("lock_error_ps is from the stand-in settling run: every block a stand-in fitted to this corner's "
          "block measurements, the product controller in d_cosim", flush=True)
    for name in ("lock_error_ps", "lock_error_pp_ps", "lock_ns", "held_decisions", "final_coarse",
                 "final_fine", "start_coarse", "start_fine", "start_ratio", "start_distance_fine"):
        bench.emit(name, figures[name])

    settled = (int(figures["final_coarse"]), int(figures["final_fine"]))
    seen, predicted, (coarse, fine, step) = transistor_step(folder / "step", args.corner, params, args.period,
                                                            settled, int(figures["start_ratio"]))
    bench.emit("step_start_coarse", coarse)
    bench.emit("step_start_fine", fine)
    bench.emit("step_fine_codes", step)
    bench.emit("step_cycles", seen["cycles"])
    bench.emit("step_latency_frames", seen["latency_frames"])
    bench.emit("model_latency_frames", predicted["latency_frames"])
    for k, (moved, expected) in enumerate(zip(seen["moves_ps"], predicted["moves_ps"]), 1):
        bench.emit(f"step_move{k}_ps", moved)
        bench.emit(f"model_move{k}_ps", expected)
    bench.emit("step_error_pct", step_error(seen, predicted))
    bench.emit("cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)
    if args.plot:
        loop_full.plot(trace, args.period, args.plot,
                       f"settling on stand-ins at {1e-9 / args.period:.1f} GHz, {args.corner}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, spice.SimulationError, measure.MeasurementError, model.ModelError,
            fit.FitError) as error:
        bench.fail(str(error))
