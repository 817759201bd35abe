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
# a correction's path change is read on the last two feedback edges of its frame, within eight cycles of
# its start; the half cycle covers the quarter period by which the divider's own run may place the frame
STEP_TAIL_CYCLES = FRAME_CYCLES + 0.5
START_FRAMES = 60
# decisions run past the lock that the model predicts; lock must hold three of them
SETTLE_MARGIN_DECISIONS = 6
SETTLE_OFFSETS_PS = (-1.0, 0.0, 1.0)
STANDIN_STEPS = ("0.5p", "0.4p")
CALIBRATION_FRAMES = 5
FIT_TOLERANCE_PS = 0.3
# register reset, the clk_hk burst that writes the presets, then the loop's reset. Six fast edges write
# OVERRIDE, RATIO and CONTROL and raise lor while rst_n still holds the loop, so that lor, caused by the
# compressed writes, clears the reads only at the loop's first frame. The transistor step writes no ratio
# (no handover is crossed), and its four edges leave lor low.
REGISTER_RELEASE = 40e-12
BURST = 6
STEP_BURST = 4
RELEASE = REGISTER_RELEASE + (BURST + 1) * loop_full.BURST_PERIOD


def children_cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def frame_time(period, frames):
    return frames * FRAME_CYCLES * period


def write_params(folder, period, stop, tmax, burst=BURST):
    (folder / "loop_params.spice").write_text(
        f".param tref={period:.6g}\n.param tstop={stop:.6g}\n.param trelease={RELEASE:.6g}\n"
        f".param treg={REGISTER_RELEASE:.6g}\n.param tmax={tmax}\n"
        + loop_full.housekeeping_clock(stop, burst=burst, start=REGISTER_RELEASE))


def model_clocks(startup=(), burst=BURST):
    """This bench's start as the model sees it."""
    return loop_full.model_clocks(RELEASE, REGISTER_RELEASE, burst, REGISTER_RELEASE, startup)


def build_controller(folder, coarse, fine, ratio=None):
    """The product controller behind the register-writing wrapper; without a ratio RATIO is not written
    and keeps its reset value."""
    parameters = [f"cosim_ctrl.PRESET_COARSE={coarse}", f"cosim_ctrl.PRESET_FINE={fine}", "cosim_ctrl.START_TRACK=1"]
    parameters += [f"cosim_ctrl.PRESET_RATIO={ratio}"] if ratio else ["cosim_ctrl.WRITE_RATIO=0"]
    bench.build_vvp([bench.ROOT / "tb" / "cosim_ctrl.v", bench.ROOT / "rtl" / "itadel_ctrl.sv"],
                    folder / "cosim_ctrl.vvp", "cosim_ctrl", parameters)


def stage_standins(folder, corner, values, shift_ps=0.0):
    """loop.sp with every block a stand-in: the coarse and fine lines follow the measured table."""
    folder = Path(folder).resolve()
    deck = spice.stage(bench.ROOT / "benches" / "loop.sp", folder, corner)
    (folder / "standins.spice").write_text(fit.table_standins(values, shift_ps))
    (folder / "core.spice").write_text(bench.core_netlist(STANDINS))
    cells = (folder / "cells.spice").read_text()
    cells += f'.include "{bench.ROOT / "spice" / "behavioural.spice"}"\n'
    cells += f'.include "{folder / "standins.spice"}"\n.include "{folder / "core.spice"}"\n'
    (folder / "cells.spice").write_text(cells)
    return deck


def lock_codes(params, period_ps):
    """Codes whose path is nearest one period with the fine code inside the tracking range."""
    best = None
    for coarse in range(model.COARSE_CODES):
        for fine in range(model.HANDOVER_LOW, model.HANDOVER_HIGH + 1):
            error = abs(params.path_ps(coarse, fine) - period_ps)
            if best is None or error < best[0]:
                best = (error, coarse, fine)
    return best[1], best[2]


def tracked_settle(params, period_ps, coarse, fine, ratio, frames=START_FRAMES, offset_ps=0.0):
    """The model started in tracking at the given codes with the bench's clocks, noiseless: None if it
    searches again or does not lock within the frames, else the frame of lock, the settled codes and the
    handovers crossed."""
    loop = model.Loop(params, period_ps, model.Preset(coarse=coarse, fine=fine, ratio_even=ratio,
                                                      start_track=True, ratio_written=True),
                      start_cycle=3, path_offset_ps=offset_ps, **model_clocks((RELEASE / 2,)))
    handovers = 0
    last = (coarse, fine)
    while loop.frame < frames:
        edge = loop.advance()
        if loop.divided.div_run and loop.divided.search:
            return None
        codes = (loop.divided.coarse, loop.divided.fine)
        if codes[0] != last[0]:
            handovers += 1
        last = codes
        if edge.lock_seen:
            return {"lock_frame": loop.frame, "codes": codes, "handovers": handovers}
    return None


def start_codes(params, period_ps):
    """The start for a settle that crosses a handover: a coarse code two or three from the lock codes,
    the farthest in path from which the model settles in tracking, with the greatest preset ratio up to
    the least coarse step over the largest fine step that has such a start. Eight decisions one way
    restart the search, so a start two coarse steps away in path would end in a search, not a handover."""
    lock = lock_codes(params, period_ps)
    for ratio in range(preset_ratio(params), model.RATIO_LEAST - 1, -1):
        found = _farthest_start(params, period_ps, lock, ratio)
        if found:
            return lock, found[0], found[1], ratio
    raise bench.BenchError(f"no start two coarse codes from lock at {lock} settles in tracking in the model")


def _farthest_start(params, period_ps, lock, ratio):
    best = None
    for coarse in (lock[0] - 3, lock[0] - 2, lock[0] + 2, lock[0] + 3):
        if not 0 <= coarse <= model.COARSE_MAX:
            continue
        for fine in range(model.FINE_CODES):
            # the stand-ins follow the table to about a picosecond, so the start must work either side
            runs = [tracked_settle(params, period_ps, coarse, fine, ratio, offset_ps=offset)
                    for offset in SETTLE_OFFSETS_PS]
            if any(run is None or run["handovers"] == 0 for run in runs):
                continue
            settled = max(runs, key=lambda run: run["lock_frame"])
            if abs(coarse - settled["codes"][0]) < START_COARSE_STEPS:
                continue
            distance = abs(params.path_ps(coarse, fine) - params.path_ps(*settled["codes"]))
            if best is None or distance > best[0]:
                best = (distance, (coarse, fine), settled)
    return best[1:] if best else None


def preset_ratio(params):
    """The least coarse step over the largest fine step, so that no handover moves the path the wrong way."""
    steps = np.diff(params.coarse_ps)
    fine_steps = np.diff(params.fine_ps)
    return int(np.clip(np.floor(steps.min() / fine_steps.max()), 3, 24))


def run_standins(folder, corner, values, period, stop, codes, ratio, shift_ps=0.0):
    deck = stage_standins(folder, corner, values, shift_ps)
    build_controller(folder, codes[0], codes[1], ratio)
    # the detector stand-in's bridge samples at time steps, so a fine step keeps its threshold sharp
    for step in STANDIN_STEPS:
        write_params(folder, period, stop, step)
        try:
            spice.run(deck, folder, timeout=3600)
        except spice.SimulationError:
            if step == STANDIN_STEPS[-1] or not stopped_on_step(Path(folder) / "loop.log"):
                raise
            # an event of the stand-ins can fall on a source breakpoint and stop trap at one step
            # (design review C21), so the run is made again at the next step
            print(f"stand-in run stopped with a time step too small at {step}, run again", flush=True)
            continue
        return spice.read_wrdata(folder / "loop.txt")


def stopped_on_step(log):
    return log.is_file() and "timestep too small" in log.read_text().lower()


def fit_standins(folder, corner, values, params, period, codes, ratio):
    """The stand-ins' path at the start codes against the table's, from the frames before the first
    decision, and the tree stand-in moved by the difference so that the bridges' own delays cancel."""
    period_ps = period * 1e12
    stop = RELEASE + frame_time(period, CALIBRATION_FRAMES)
    shift = 0.0
    for _ in range(2):
        wave = run_standins(folder, corner, values, period, stop, codes, ratio, shift)
        vdd = spice.supply(corner)
        edges, errors = measure.phase_errors(wave["time"], wave["v(xcore.rxin_ref)"], wave["v(xcore.rxin_fb)"],
                                             vdd / 2)
        seen = window_mean(edges, errors, RELEASE + 2e-9, stop, 8) * 1e12
        difference = seen - (params.path_ps(*codes) - period_ps)
        shift -= difference
    if abs(difference) > FIT_TOLERANCE_PS:
        raise bench.BenchError(f"the stand-ins miss the table by {difference:.2f} ps after fitting")
    return shift


def settle(folder, corner, values, params, period):
    """Stand-in settling run from a start two coarse codes off lock until lock has held three decisions."""
    period_ps = period * 1e12
    lock, start, predicted, ratio = start_codes(params, period_ps)
    shift = fit_standins(Path(folder) / "fit", corner, values, params, period, start, ratio)
    stop = RELEASE + frame_time(period, predicted["lock_frame"] + 2 + DECISION_FRAMES * SETTLE_MARGIN_DECISIONS)
    wave = run_standins(folder, corner, values, period, stop, start, ratio, shift)
    vdd = spice.supply(corner)
    figures, trace = loop_full.analyse(wave, vdd, period)
    coarse = trace[3]
    running = trace[2] > RELEASE
    check_one_search_frame(trace[2], wave["v(search)"] > vdd / 2, period)
    if np.unique(coarse[running]).size < 2:
        raise bench.BenchError("the stand-in settle crossed no handover")
    figures.update({"start_coarse": start[0], "start_fine": start[1], "start_ratio": ratio,
                    "start_distance_ps": abs(params.path_ps(*start) - period_ps),
                    "model_lock_frame": predicted["lock_frame"], "standin_shift_ps": shift,
                    "handovers": int(np.count_nonzero(np.diff(coarse[running]) != 0))})
    return figures, trace


def check_one_search_frame(time, searching, period):
    """The controller runs its first frame after start-up in search, so that every select loads the preset
    (design review C40): after the release search may be high once, for one frame that starts within the
    first two frames, and never again."""
    after = searching & (time > RELEASE)
    rises = np.flatnonzero(after[1:] & ~after[:-1]) + 1
    falls = np.flatnonzero(~after[1:] & after[:-1]) + 1
    if after[-1]:
        raise bench.BenchError("the stand-in settle ended in search")
    if rises.size > 1:
        raise bench.BenchError("the stand-in settle searched again")
    if rises.size == 1:
        began, ended = time[rises[0]], time[falls[-1]]
        if began - RELEASE > frame_time(period, 2):
            raise bench.BenchError("the stand-in settle searched again")
        if ended - began > frame_time(period, 1) + period:
            raise bench.BenchError(f"search stayed high for {(ended - began) * 1e9:.3f} ns, more than the one "
                                   "start-up frame")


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


def window_mean(edges, errors, start, stop, least):
    inside = (edges > start) & (edges <= stop)
    if np.count_nonzero(inside) < least:
        raise bench.BenchError(f"{np.count_nonzero(inside)} leaf edges between {start * 1e9:.3f} and "
                               f"{stop * 1e9:.3f} ns, {least} needed")
    return float(errors[inside].mean())


def correction_move(edges, errors, frames, index, period):
    """Path change of a correction made at the start of frame index: the leaf edges of the frame before,
    against the last two of this frame, which the new code reaches once its load is done."""
    before = window_mean(edges, errors, frames[index - 1] + 1.5 * period, frames[index] + 0.5 * period, 6)
    after = window_mean(edges, errors, frames[index] + 6.5 * period, frames[index] + 8.5 * period, 2)
    return after - before


def analyse_step(wave, vdd, period, start, step):
    """Frames of eight, a decision every three frames and two corrections against the step, with the
    latency in frames and the path change of each correction."""
    level = vdd / 2
    time = wave["time"]
    rises = measure.crossings(time, wave["v(ckdiv)"], level, "rise")
    startup, _ = loop_full.divider_start(wave, level, REGISTER_RELEASE, RELEASE)
    frames = rises[rises > RELEASE]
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
        if index < 1:
            raise bench.BenchError(f"the correction at {when * 1e9:.2f} ns has no whole frame before it")
        moves.append(correction_move(edges, errors, frames, index, period))
        indices.append(index)
        previous = (new_coarse, new_fine)
    gaps = np.diff(indices)
    if np.any(gaps != DECISION_FRAMES):
        raise bench.BenchError(f"corrections {gaps.tolist()} frames apart, not {DECISION_FRAMES}")
    return {"latency_frames": indices[0], "moves_ps": [m * 1e12 for m in moves], "first_frame": frames[0],
            "startup": startup,
            "codes": [(c, f) for _, c, f in changes[:CORRECTIONS]], "frames": frames.size,
            "cycles": (time[-1] - RELEASE) / period}


def step_error(transistors, predicted):
    """Largest relative difference, in percent, of the latency and of each correction's path change."""
    errors = [abs(transistors["latency_frames"] - predicted["latency_frames"]) / predicted["latency_frames"]]
    for seen, expected in zip(transistors["moves_ps"], predicted["moves_ps"]):
        errors.append(abs(seen - expected) / abs(expected))
    return 100 * max(errors)


def model_step(params, period, coarse, fine, cycle, startup=()):
    """The model from the same preset and the same start of clocks: latency and path change of the
    first corrections."""
    result = model.phase_step(params, period * 1e12, coarse, fine, None, frames=24, start_cycle=cycle,
                              **model_clocks(startup, STEP_BURST))
    if result.latency_frames is None or len(result.path_change_ps) < CORRECTIONS:
        raise bench.BenchError(f"the model makes fewer than {CORRECTIONS} corrections from {(coarse, fine)}")
    return {"latency_frames": result.latency_frames, "moves_ps": result.path_change_ps[:CORRECTIONS],
            "codes": result.codes[:CORRECTIONS]}


def divider_start(folder, corner, period, coarse, fine):
    """The divider's start-up rises and its first rise after the loop's release, from a deck of the
    reference receiver, div8 and the controller with the whole deck's sources and register writes."""
    folder = Path(folder).resolve()
    deck = spice.stage(bench.ROOT / "benches" / "divider_start.sp", folder, corner, cells=["rx", "div8", "tree"])
    # the small deck stalls on the source at the whole deck's step, and is cheap at a fine one
    # its first rise after the release comes within one frame
    write_params(folder, period, RELEASE + frame_time(period, 1.1), "1p", STEP_BURST)
    build_controller(folder, coarse, fine)
    spice.run(deck, folder)
    vdd = spice.supply(corner)
    return loop_full.divider_start(spice.read_wrdata(folder / "divider_start.txt"), vdd / 2, REGISTER_RELEASE,
                                   RELEASE)


def step_stop(first_frame, latency_frames, period):
    """End of the transistor step: the last correction's frame with its last two leaf edges, and at least
    LEAST_CYCLES after the release."""
    last_frame = latency_frames + DECISION_FRAMES * (CORRECTIONS - 1)
    return max(first_frame + (last_frame * FRAME_CYCLES + STEP_TAIL_CYCLES) * period, RELEASE + LEAST_CYCLES * period)


def transistor_step(folder, corner, params, period, settled):
    """The whole transistor deck from the settled codes with the fine code stepped, for two corrections.
    The divider's phase, from a short run of its own, gives the model's latency, and the run lasts until
    the last two leaf edges of the second correction's frame."""
    coarse, fine, step = step_codes(*settled)
    folder = Path(folder).resolve()
    startup, first = divider_start(folder / "divider", corner, period, coarse, fine)
    expected = model_step(params, period, coarse, fine, loop_full.start_cycle(first, RELEASE, period), startup)
    stop = step_stop(first, expected["latency_frames"], period)
    deck = bench.stage(bench.ROOT / "benches" / "loop.sp", folder, corner)
    write_params(folder, period, stop, line.line_step(corner), STEP_BURST)
    build_controller(folder, coarse, fine)
    spice.run(deck, folder, timeout=3 * 3600)
    vdd = spice.supply(corner)
    seen = analyse_step(spice.read_wrdata(folder / "loop.txt"), vdd, period, (coarse, fine), step)
    if abs(seen["first_frame"] - first) > 0.25 * period:
        raise bench.BenchError(f"the divider's first frame came at {seen['first_frame'] * 1e9:.3f} ns on the whole "
                               f"deck against {first * 1e9:.3f} ns in its own run")
    cycle = loop_full.start_cycle(seen["first_frame"], RELEASE, period)
    predicted = model_step(params, period, coarse, fine, cycle, seen["startup"])
    predicted["start_cycle"] = cycle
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

    spent = {}
    values = model_bench.measure_blocks(args.corner, folder / "blocks")
    params = model_bench.model_params(values)
    spent["blocks"] = children_cpu()

    figures, trace = settle(folder / "settle", args.corner, values, params, args.period)
    print("lock_error_ps is from the stand-in settling run: every block a stand-in fitted to this corner's "
          "block measurements, the product controller in d_cosim", flush=True)
    for name in ("lock_error_ps", "lock_error_pp_ps", "lock_ns", "held_decisions", "final_coarse",
                 "final_fine", "start_coarse", "start_fine", "start_ratio", "start_distance_ps", "handovers",
                 "model_lock_frame", "standin_shift_ps"):
        bench.emit(name, figures[name])
    spent["settle"] = children_cpu() - spent["blocks"]

    settled = (int(figures["final_coarse"]), int(figures["final_fine"]))
    seen, predicted, (coarse, fine, step) = transistor_step(folder / "step", args.corner, params, args.period,
                                                            settled)
    bench.emit("step_start_coarse", coarse)
    bench.emit("step_start_fine", fine)
    bench.emit("step_fine_codes", step)
    bench.emit("step_cycles", seen["cycles"])
    bench.emit("step_latency_frames", seen["latency_frames"])
    bench.emit("model_latency_frames", predicted["latency_frames"])
    bench.emit("model_start_cycle", predicted["start_cycle"])
    for k, (moved, expected) in enumerate(zip(seen["moves_ps"], predicted["moves_ps"]), 1):
        bench.emit(f"step_move{k}_ps", moved)
        bench.emit(f"model_move{k}_ps", expected)
    bench.emit("step_error_pct", step_error(seen, predicted))
    spent["step"] = children_cpu() - spent["blocks"] - spent["settle"]
    for part, seconds in spent.items():
        bench.emit(f"cpu_{part}_s", seconds)
    own = resource.getrusage(resource.RUSAGE_SELF)
    bench.emit("cpu_python_s", own.ru_utime + own.ru_stime)
    bench.emit("cpu_s", children_cpu())
    if args.plot:
        loop_full.plot(trace, args.period, args.plot,
                       f"settling on stand-ins at {1e-9 / args.period:.1f} GHz, {args.corner}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, spice.SimulationError, measure.MeasurementError, model.ModelError,
            fit.FitError, model_bench.blocks.BlocksError) as error:
        bench.fail(str(error))
